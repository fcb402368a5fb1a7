#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# finger_binning.sh    finger_binning.sp at three corners, wnflag off and on
# ----------------------------------------------------------------------------
set -euo pipefail
deck=$(dirname "$0")/finger_binning.sp
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

for corner in tt sf fs; do
    for flag in 0 1; do
        sed -e "s/CORNER/$corner/" -e "s/WNFLAG/wnflag=$flag/" "$deck" > "$work/$corner-$flag.sp"
        ngspice -b "$work/$corner-$flag.sp" > "$work/$corner-$flag.log" 2>&1 &
    done
done
wait

printf '%-6s %-7s %10s %10s %8s\n' corner wnflag one_ua four_ua ratio
for corner in tt sf fs; do
    for flag in 0 1; do
        log="$work/$corner-$flag.log"
        value() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$log"; }
        printf '%-6s %-7s %10.4f %10.4f %8.4f\n' "$corner" "$flag" "$(value one_ua)" "$(value four_ua)" "$(value ratio)"
    done
done
