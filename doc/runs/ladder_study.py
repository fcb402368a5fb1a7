# ----------------------------------------------------------------------------
# ladder_study.py    R_AB over three gain ladders from the tables
# ----------------------------------------------------------------------------

from awagm import design, kit, neuron, tables

cell = design.load_neuron("build/design/sigmoid_neuron.json", kit.load())
rab = neuron.rab_of(cell)

# ladder            VN step  VP step  steps  then VP step  steps
LADDERS = {
    "equal":        (0.030,   0.030,   14,    0.0,          0),
    "ss_cold ratio": (0.032,  0.020,   16,    0.0,          0),
    "bent":         (0.032,   0.020,   11,    0.040,        5),
}


def settings(vn_step, vp_step, count, tail_step, tail_count):
    steps = [(1.8 - vn_step * step, vp_step * step) for step in range(1, count + 1)]
    vn, vp = steps[-1]
    return steps + [(vn, vp + tail_step * step) for step in range(1, tail_count + 1)]


# R_AB over its lowest value, a star where a device has no overdrive
for name, shape in LADDERS.items():
    print(name)
    for corner in tables.read_corners():
        lowest = 1 / sum(neuron.conductances(rab, design.Setting("lowest", 1.8, 0.0), corner))
        row = []
        for vn, vp in settings(*shape):
            setting = design.Setting("step", vn, vp)
            on = all(value > 0 for value in neuron.overdrives(rab, setting, corner))
            ratio = 1 / sum(neuron.conductances(rab, setting, corner)) / lowest
            row.append(f"{ratio:5.1f}{' ' if on else '*'}")
        print(f"  {corner:<8}" + "".join(row))
