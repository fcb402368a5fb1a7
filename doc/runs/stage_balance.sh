#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# stage_balance.sh    stage_balance.sp at the five corners
# ----------------------------------------------------------------------------
set -euo pipefail
deck=$(dirname "$0")/stage_balance.sp
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# corner   library section   temperature
corners="tt:tt:27 ss_cold:ss:-40 ff_hot:ff:85 sf:sf:27 fs:fs:27"
for entry in $corners; do
    IFS=: read -r corner section temp <<< "$entry"
    sed -e "s/CORNER/$section/" -e "s/TEMP/$temp/" "$deck" > "$work/$corner.sp"
    ngspice -b "$work/$corner.sp" > "$work/$corner.log" 2>&1 &
done
wait

printf '%-8s %12s %11s %14s %10s\n' corner balance_mv offset_mv ratio_balance ratio_top
for entry in $corners; do
    corner=${entry%%:*}
    log="$work/$corner.log"
    value() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$log"; }
    printf '%-8s %12.3f %11.3f %14.4f %10.4f\n' "$corner" "$(value balance_mv)" "$(value offset_mv)" \
        "$(value ratio_balance)" "$(value ratio_top)"
done
