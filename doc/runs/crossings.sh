#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# crossings.sh    dc bench of the whole cell at the corner crossings
# ----------------------------------------------------------------------------
# Run from the repository root after make design. Each crossing adds one
# corner to a configuration of its own under build/crossings, which
# includes the project's, and runs the dc bench there on the schematic.
set -euo pipefail
mkdir -p build/crossings

# crossing          process  temp  res and cap
crossings=(
    "ss_hot          ss       85    high"
    "ff_cold         ff       -40   low"
    "ss_cold_res_low ss       -40   low"
    "ff_hot_res_high ff       85    high"
)

# One configuration a crossing, because a sim empties its run folder first.
for row in "${crossings[@]}"; do
    read -r name process temp passive <<< "$row"
    cat > "build/crossings/$name.toml" <<TOML
include = "signoff/sigmoid_neuron.toml"

[[corner]]
name    = "$name"
process = "$process"
vdd     = 1.8
temp    = $temp
res     = "$passive"
cap     = "$passive"
TOML
    signoff sim "build/crossings/$name.toml" dc --schematic --samples 0 --corner "$name" \
        > "build/crossings/$name.log" 2>&1 &
done
wait
grep -h "^dc " build/crossings/*.log
