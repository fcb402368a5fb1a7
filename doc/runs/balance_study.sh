#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# balance_study.sh    dc bench of the whole cell for R_AB balance options
# ----------------------------------------------------------------------------
# Run from the repository root after make design. Each option edits a copy
# of the design file with balance_study.py, sizes it, and runs the dc bench
# on the schematic at every corner.
set -euo pipefail
root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
options=${*:-n100_p4 n100_p3 n090_p3 n080_p3 n086_p3 n115_p4 n130_p4 n097_p4n n106_p4n n100_p3_split}

# One sim a copy, because a sim empties its run folder first.
for option in $options; do
    copy="$work/$option"
    mkdir -p "$copy/build"
    git ls-files | tar -cf - -T - | tar -xf - -C "$copy"
    ln -s "$root/build/venv" "$copy/build/venv"
    ln -s "$root/build/tables" "$copy/build/tables"
    build/venv/bin/python doc/runs/balance_study.py design "$option" "$copy/design/sigmoid_neuron.toml"
    (cd "$copy" && build/venv/bin/awagm size > "$work/$option.log" 2>&1 \
        && build/venv/bin/awagm netlist > /dev/null \
        && build/venv/bin/python "$root/doc/runs/balance_study.py" netlist "$option" build/netlist/sigmoid_neuron.spice \
        && signoff sim signoff/sigmoid_neuron.toml dc --schematic --samples 0 >> "$work/$option.log" 2>&1) &
done
wait

# figures of each option and corner
printf '%-14s %-8s %9s %9s %9s %7s %5s\n' option corner lowest nominal highest ratio step
for option in $options; do
    for corner in tt ss_cold ff_hot sf fs; do
        line=$(grep "^dc $corner:" "$work/$option.log" | sed "s/^dc $corner://" || echo "run failed")
        value() { echo "$line" | tr ',' '\n' | awk -F= -v name="$1" '$1 ~ "^ *"name"$" { print $2 }'; }
        printf '%-14s %-8s %9s %9s %9s %7s %5s\n' "$option" "$corner" "$(value derivative_error_pct_lowest)" \
            "$(value derivative_error_pct_nominal)" "$(value derivative_error_pct_highest)" \
            "$(value gain_ratio)" "$(value highest_step)"
    done
done

# flatness of R_AB at the lowest setting from each option's sizing
printf '\n%-14s %9s %9s\n' option falls rises
for option in $options; do
    build/venv/bin/python - "$work/$option/build/design/sigmoid_neuron.json" "$option" 2> /dev/null <<'PYTHON' || echo "$option: $(head -1 "$work/$option.log")"
import json, sys
corners = json.load(open(sys.argv[1]))["corners"].values()
falls = min(corner["flatness_lowest"]["below"] for corner in corners)
rises = max(corner["flatness_lowest"]["above"] for corner in corners)
print(f"{sys.argv[2]:<14} {falls:9.2f} {rises:9.2f}")
PYTHON
done
