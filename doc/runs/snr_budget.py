# ----------------------------------------------------------------------------
# snr_budget.py    noise of D by group in output current units
# ----------------------------------------------------------------------------

import json
import math
import sys
from dataclasses import replace

from awagm import design, kit, noise

corner = sys.argv[1] if len(sys.argv) > 1 else "ff_hot"
sizing = "build/design/sigmoid_neuron.json"
cell = design.load_neuron(sizing, kit.load())
load = {name: entry["load"] for name, entry in json.load(open(sizing))["corners"].items()}
prediction = noise.predict(cell, corner, load, cell.settings[0])
resistance = load[corner]


def current(sources):
    """rms of the sources' share of VOUT1 - VOUT2 over the load, in nA."""
    return 1e9 * math.sqrt(sum(source.variance for source in sources)) / resistance


# each group's thermal and flicker parts, then the total
print(f"{corner}: load {resistance / 1e3:.1f} kOhm, peak of D {1e9 * prediction.d_peak / resistance:.1f} nA")
print(f"{'group':<10} {'thermal':>8} {'flicker':>8} {'total':>8}   nA rms")
for group in sorted({source.group for source in prediction.sources}):
    members = [source for source in prediction.sources if source.group == group]
    thermal = [replace(source, flicker=0.0) for source in members]
    flicker = [replace(source, thermal=0.0) for source in members]
    print(f"{group:<10} {current(thermal):8.3f} {current(flicker):8.3f} {current(members):8.3f}")
thermal = [replace(source, flicker=0.0) for source in prediction.sources]
flicker = [replace(source, thermal=0.0) for source in prediction.sources]
print(f"{'total':<10} {current(thermal):8.3f} {current(flicker):8.3f} {current(prediction.sources):8.3f}")
print(f"snr {prediction.snr_db:.2f} dB")
