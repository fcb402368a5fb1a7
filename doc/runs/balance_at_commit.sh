#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# balance_at_commit.sh    R_AB balance options on an earlier commit
# ----------------------------------------------------------------------------
# Run from the repository root after make design. Each option is one of
# balance_study.py's or as_is, the commit's own R_AB, and the commit's own
# tables are built first.
set -euo pipefail
root=$(pwd)
commit=$1
shift
options=${*:-as_is}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# The venv holds the root's package as an editable install, so each copy's
# package goes first on the path and awagm runs as a module.
tables="$work/tables"
mkdir -p "$tables/build"
git archive "$commit" | tar -xf - -C "$tables"
ln -s "$root/build/venv" "$tables/build/venv"
(cd "$tables" && PYTHONPATH="$tables" build/venv/bin/python -m awagm.cli tables \
    --limits signoff/sigmoid_neuron.limits.toml > "$work/tables.log" 2>&1) || { cat "$work/tables.log"; exit 1; }

# one copy of the commit an option, each run on one core
for option in $options; do
    copy="$work/$option"
    mkdir -p "$copy/build"
    git archive "$commit" | tar -xf - -C "$copy"
    ln -s "$root/build/venv" "$copy/build/venv"
    ln -s "$tables/build/tables" "$copy/build/tables"
    if [ "$option" != as_is ]; then
        build/venv/bin/python doc/runs/balance_study.py design "$option" "$copy/design/sigmoid_neuron.toml"
    fi

    (
        cd "$copy"
        export PYTHONPATH="$copy"
        status=0
        build/venv/bin/python -m awagm.cli size > "$work/$option.log" 2>&1 || status=$?
        if [ "$status" = 0 ]; then
            build/venv/bin/python -m awagm.cli netlist > /dev/null
            if [ "$option" != as_is ]; then
                build/venv/bin/python "$root/doc/runs/balance_study.py" netlist "$option" build/netlist/sigmoid_neuron.spice
            fi
            signoff sim signoff/sigmoid_neuron.toml dc --schematic --samples 0 -j 1 --out "$work/$option.sim" \
                >> "$work/$option.log" 2>&1 || status=$?
        fi
        echo "$status" > "$work/$option.status"
    ) &
done
wait

# bench figures and notes of each option
for option in $options; do
    echo "== $option at $commit, exit status $(cat "$work/$option.status")"
    grep "^dc " "$work/$option.log" || cat "$work/$option.log"
    grep -rh "awagm measure dc:" "$work/$option.sim" 2> /dev/null | sort -u || true
done

# R_AB at the lowest setting from each option's sizing
for option in $options; do
    PYTHONPATH="$work/$option" build/venv/bin/python - "$work/$option/build/design/sigmoid_neuron.json" "$option" \
        <<'PYTHON' || echo "$option: no sizing"
import json, sys
for name, corner in json.load(open(sys.argv[1]))["corners"].items():
    print(f"{sys.argv[2]:<14} {name:<8} R_AB at the lowest setting {corner['settings'][0]['r_ab'] / 1e3:6.1f} kOhm")
PYTHON
done

# each output fitted alone at ss_cold, every setting
for option in $options; do
    (cd "$work/$option" && PYTHONPATH="$work/$option" build/venv/bin/python "$root/doc/runs/stage_fits.py" \
        "$work/$option.sim"/spec/dc/ss_cold/dc_*.txt) || echo "$option: no dc files at ss_cold"
done
