#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# rab_study.sh    dc bench of the whole cell for R_AB options
# ----------------------------------------------------------------------------
# Run from the repository root after make design. Each option edits a copy
# of the design file with rab_study.py and runs the dc bench on the
# schematic at every corner, one corner a core.
set -euo pipefail
root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
options=${*:-vref08_vdd vref09_vdd vref08_well vref09_well}

# One sim a copy, because a sim empties its run folder first.
for option in $options; do
    copy="$work/$option"
    mkdir -p "$copy/build"
    git ls-files | tar -cf - -T - | tar -xf - -C "$copy"
    ln -s "$root/build/venv" "$copy/build/venv"
    ln -s "$root/build/tables" "$copy/build/tables"
    build/venv/bin/python doc/runs/rab_study.py "$option" "$copy/design/sigmoid_neuron.toml"
    (cd "$copy" && build/venv/bin/awagm netlist > /dev/null \
        && signoff sim signoff/sigmoid_neuron.toml dc --schematic --samples 0 > "$work/$option.log" 2>&1) &
done
wait

# figures of each option and corner
printf '%-12s %-8s %9s %9s %7s %9s %5s\n' option corner sigmoid derivative ratio midpoint step
for option in $options; do
    for corner in tt ss_cold ff_hot sf fs; do
        line=$(grep "^dc $corner:" "$work/$option.log" | sed "s/^dc $corner://" || echo "run failed")
        value() { echo "$line" | tr ',' '\n' | awk -F= -v name="$1" '$1 ~ "^ *"name"$" { print $2 }'; }
        printf '%-12s %-8s %9s %9s %7s %9s %5s\n' "$option" "$corner" "$(value sigmoid_error_pct)" \
            "$(value derivative_error_pct)" "$(value gain_ratio)" "$(value midpoint_shift_ua)" "$(value highest_step)"
    done
done
