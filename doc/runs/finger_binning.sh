#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# finger_binning.sh    finger_binning.sp at three corners, wnflag off and on
# ----------------------------------------------------------------------------
set -euo pipefail
deck=$(dirname "$0")/finger_binning.sp
python=$(dirname "$0")/../../build/venv/bin/python
work=$(mktemp -d)
declare -A runs

for corner in tt sf fs; do
    for flag in 0 1; do
        mkdir "$work/$corner-$flag"
        sed -e "s/CORNER/$corner/" -e "s/WNFLAG/wnflag=$flag/" "$deck" > "$work/$corner-$flag/binning.sp"
        "$python" -m awagm.spice "$work/$corner-$flag/binning.sp" --values one_ua four_ua ratio \
            > "$work/$corner-$flag/values" &
        runs[$corner-$flag]=$!
    done
done

# A failed run prints its error and its row says so; its folder and log stay.
printf '%-6s %-7s %10s %10s %8s\n' corner wnflag one_ua four_ua ratio
failed=0
for corner in tt sf fs; do
    for flag in 0 1; do
        if ! wait "${runs[$corner-$flag]}"; then
            printf '%-6s %-7s %s\n' "$corner" "$flag" "run failed"
            failed=1
            continue
        fi
        values="$work/$corner-$flag/values"
        value() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$values"; }
        printf '%-6s %-7s %10.4f %10.4f %8.4f\n' "$corner" "$flag" "$(value one_ua)" "$(value four_ua)" "$(value ratio)"
    done
done
if [ "$failed" = 1 ]; then
    exit 1
fi
rm -rf "$work"
