#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# junction_bandwidth.sh    finger junctions by extraction, and bench figures
# ----------------------------------------------------------------------------
# Run from the repository root after make design, with one or more commits.
# Each commit is unpacked in a copy, sized, netlisted and laid out there.
# Magic extracts the flattened stage, and the noise and dc benches run on
# the schematic at ff_hot and ss_cold.
set -euo pipefail
root=$(pwd)

for commit in "$@"; do
    copy=$(mktemp -d)
    trap 'rm -rf "$copy"' EXIT
    git archive "$commit" | tar -xf - -C "$copy"
    mkdir -p "$copy/build"
    ln -s "$root/build/venv" "$copy/build/venv"
    ln -s "$root/build/tables" "$copy/build/tables"

    # Run the package as a module with the copy on the path, because the
    # venv's awagm script imports the package of the repository it was
    # installed from.
    cd "$copy"
    export PYTHONPATH=$copy
    awagm=(build/venv/bin/python -m awagm.cli --design design/sigmoid_neuron.toml)
    "${awagm[@]}" size --limits signoff/sigmoid_neuron.limits.toml > /dev/null
    "${awagm[@]}" netlist > /dev/null
    "${awagm[@]}" layout > /dev/null
    echo "commit $commit"

    # Flatten before Magic reads the layout, because it reads a PMOS subcell
    # without the n-well of the cell above as no device at all.
    mkdir -p build/extraction
    build/venv/bin/python - <<'PYTHON'
import klayout.db as db
layout = db.Layout()
layout.read("build/gds/sigmoid_stage.gds")
layout.top_cell().flatten(-1, True)
layout.write("build/extraction/sigmoid_stage.gds")
PYTHON
    cp "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" build/extraction/magicrc
    cat > build/extraction/extract.tcl <<'TCL'
gds read sigmoid_stage.gds
load sigmoid_stage
extract all
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh infinite
ext2spice -o sigmoid_stage.spice
quit -noprompt
TCL
    (cd build/extraction && magic -dnull -noconsole -rcfile magicrc extract.tcl > magic.log 2>&1)

    # fingers by model and junctions, extracted then schematic
    echo "extracted fingers"
    awk '/^X/ { $1 = $2 = $3 = $4 = $5 = ""; print }' build/extraction/sigmoid_stage.spice | sort | uniq -c
    echo "schematic fingers"
    awk '/^X/ { $1 = $2 = $3 = $4 = $5 = ""; print }' build/netlist/sigmoid_stage.spice | sort | uniq -c

    # benches on the schematic
    signoff sim signoff/sigmoid_neuron.toml noise --corner ff_hot --schematic --samples 0 -j 2 | grep "^noise"
    signoff sim signoff/sigmoid_neuron.toml dc --corner ff_hot,ss_cold --schematic --samples 0 -j 2 | grep "^dc"

    cd "$root"
    rm -rf "$copy"
    trap - EXIT
done
