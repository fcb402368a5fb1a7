# ----------------------------------------------------------------------------
# rab_overdrive.py    overdrives and R_AB of the options at the lowest gain
# ----------------------------------------------------------------------------

import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))

from awagm import design, kit, neuron, tables
from rab_study import OPTIONS

cell = design.load_neuron("build/design/sigmoid_neuron.json", kit.load())
lowest = cell.settings[0]

print(f"{'option':<12} {'corner':<8} {'Vov n (mV)':>10} {'Vov p (mV)':>10} {'R_AB (kOhm)':>11}")
for option, (reference, well) in OPTIONS.items():
    rab = neuron.rab_of(cell)
    rab = neuron.Rab(rab.nmos, replace(rab.pmos, body=well), reference)
    for corner in tables.read_corners():
        overdrive_n, overdrive_p = neuron.overdrives(rab, lowest, corner)
        conductance = sum(neuron.conductances(rab, lowest, corner))
        print(f"{option:<12} {corner:<8} {1e3 * overdrive_n:10.0f} {1e3 * overdrive_p:10.0f} "
              f"{1e-3 / conductance:11.1f}")
