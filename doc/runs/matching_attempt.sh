#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# matching_attempt.sh    whole cell over mismatch with longer loads
# ----------------------------------------------------------------------------
# Run from the repository root after make design, at commit 50dd50d, whose
# side-step design had loads and output mirrors of l = 2 um. A copy of the
# design takes them to l = 4 um, is sized, split by device group, and run
# over 40 mismatch samples at tt on the schematic.
set -euo pipefail
root=$(pwd)
copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT

git ls-files | tar -cf - -T - | tar -xf - -C "$copy"
mkdir -p "$copy/build"
ln -s "$root/build/venv" "$copy/build/venv"
ln -s "$root/build/tables" "$copy/build/tables"

# the three PMOS devices of each stage at twice the length
build/venv/bin/python - "$copy/design/sigmoid_neuron.toml" <<'PYTHON'
import re, sys
path = sys.argv[1]
text = open(path).read()
text, count = re.subn(r'(flavour = "pfet_01v8_lvt"\nw       = 1\.73\nl       = )2\.00', r"\g<1>4.00", text)
if count != 3:
    sys.exit(f"matching_attempt.sh: {count} PMOS devices of 1.73/2 um found, not 3")
open(path, "w").write(text)
PYTHON

cd "$copy"
build/venv/bin/awagm size
build/venv/bin/awagm netlist > /dev/null
build/venv/bin/python "$root/doc/runs/matching_split.py"

# A sim exits non-zero on a missed row, which these runs expect.
{ signoff sim signoff/sigmoid_neuron.toml dc --schematic --samples 40 --corner tt || true; } | grep "^row"
{ signoff sim signoff/sigmoid_neuron.toml noise --schematic --samples 40 --corner tt || true; } | grep "^row"

# offset and gain between the stages over the samples
build/venv/bin/python - <<'PYTHON'
import json, re, statistics
slope = json.load(open("build/design/sigmoid_neuron.json"))["corners"]["tt"]["slope"]
offsets, gains = [], []
for sample in range(1, 41):
    text = open(f"build/signoff/sigmoid_neuron.sim.dc/spec/dc/tt_sample_{sample}/post.log").read()
    figures = {name: float(value) for name, value in re.findall(r"(\w+) = (\S+)", text)}
    offsets.append(figures["stage_offset_ua"] * figures["gain_a_lowest"] * slope * 1e3)
    gains.append(figures["stage_gain_pct"])
for name, values in (("offset (mV)", offsets), ("gain (%)", gains)):
    print(f"{name:<12} mean {statistics.mean(values):.3f}  sigma {statistics.stdev(values):.3f}")
PYTHON
