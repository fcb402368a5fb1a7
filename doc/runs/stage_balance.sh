#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# stage_balance.sh    stage_balance.sp at the five corners
# ----------------------------------------------------------------------------
# Run from the repository root after make design.
set -euo pipefail
root=$(pwd)
deck=$(dirname "$0")/stage_balance.sp
work=$(mktemp -d)
pids=()

# Each deck runs in its own folder, so its netlist include takes the root's path.
corners="tt:tt:27 ss_cold:ss:-40 ff_hot:ff:85 sf:sf:27 fs:fs:27"
for entry in $corners; do
    IFS=: read -r corner section temp <<< "$entry"
    mkdir "$work/$corner"
    sed -e "s/CORNER/$section/" -e "s/TEMP/$temp/" -e "s|^\.include build/|.include $root/build/|" \
        "$deck" > "$work/$corner/balance.sp"
    build/venv/bin/python -m awagm.spice "$work/$corner/balance.sp" \
        --values balance_mv offset_mv ratio_balance ratio_top > "$work/$corner/values" &
    pids+=($!)
done

# A failed run stops here and leaves its folder and log.
for pid in "${pids[@]}"; do
    wait "$pid"
done

printf '%-8s %12s %11s %14s %10s\n' corner balance_mv offset_mv ratio_balance ratio_top
for entry in $corners; do
    corner=${entry%%:*}
    values="$work/$corner/values"
    value() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$values"; }
    printf '%-8s %12.3f %11.3f %14.4f %10.4f\n' "$corner" "$(value balance_mv)" "$(value offset_mv)" \
        "$(value ratio_balance)" "$(value ratio_top)"
done
rm -rf "$work"
