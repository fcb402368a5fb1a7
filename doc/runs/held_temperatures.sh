#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# held_temperatures.sh    held steps at -40 and 85 C through signoff
# ----------------------------------------------------------------------------
# Run from the repository root after make design. Each temperature of the tt
# process is a corner of its own configuration under build/held, and the dc
# bench runs there on the schematic.
set -euo pipefail
mkdir -p build/held

# corner   temp
temperatures=(
    "tt_cold  -40"
    "tt_hot   85"
)

# One configuration a temperature, because a sim empties its run folder first.
for row in "${temperatures[@]}"; do
    read -r name temp <<< "$row"
    cat > "build/held/$name.toml" <<TOML
include = "signoff/sigmoid_neuron.toml"

[[corner]]
name    = "$name"
process = "tt"
vdd     = 1.8
temp    = $temp
TOML
    signoff sim "build/held/$name.toml" dc --schematic --samples 0 --corner "$name" -j 1 \
        --out "build/held/$name.sim" > "build/held/$name.log" 2>&1 &
done
wait

# held step, its A ratio and the errors without mismatch
for row in "${temperatures[@]}"; do
    read -r name temp <<< "$row"
    build/venv/bin/python - "build/held/$name.sim/spec/dc/$name" "$name" <<'PYTHON'
import sys
from pathlib import Path

from awagm import design, measure

folder, name = Path(sys.argv[1]), sys.argv[2]
measured = {path.stem[3:]: measure.measure(measure.read_dc(path)) for path in folder.glob("dc_*.txt")}
step = measure.held_from(measured, design.held_ratio(measure.DESIGN))
held = measured[measure.ladder_name(step)]
print(f"{name}: held step {step}, A ratio {held.fit.gain / measured['lowest'].fit.gain:.3f}, derivative error "
      f"{held.derivative_pct:.2f} % held, {measured['lowest'].derivative_pct:.2f} % lowest, "
      f"{measured['nominal'].derivative_pct:.2f} % nominal")
PYTHON
done
