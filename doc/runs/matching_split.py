# ----------------------------------------------------------------------------
# matching_split.py    offset and gain between the stages by device group
# ----------------------------------------------------------------------------

import json
import math
import re
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

from awagm import kit, measure, spice

NETLIST = Path("build/netlist/sigmoid_neuron.spice")
SIZING  = Path("build/design/sigmoid_neuron.json")
SHIFT   = 1e-3       # V on one device's gate, or a part of one resistor
SWEEP   = "dc iin -5e-06 5e-06 5e-08"

# Transistors move the step at the top by their gate, resistors by their
# length, so the two parts are summed apart.
RESISTORS = ("output load",)

# group            devices of both stages
GROUPS = {
    "tail":          ("s1_tail", "s2_tail"),
    "pair":          ("s1_input", "s1_reference", "s2_input", "s2_reference"),
    "load":          ("s1_load", "s1_load_ref", "s2_load", "s2_load_ref"),
    "output legs":   ("s1_half", "s2_half", "s2_full"),
    "output load":   ("load1", "load2"),
}


def kit_mismatch(models):
    """Mismatch coefficients of the kit, by the name of each parameter."""
    text = (models.parent / "continuous" / "models_global.spice").read_text()
    return {name: float(value) for name, value in
            re.findall(r"\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)\s", text)}


def instances(netlist):
    """Instance lines of the subcircuit by device, fingers in order."""
    found = {}
    for line in netlist.read_text().splitlines():
        match = re.match(r"X(\w+?)(?:_(\d+))?\s", line)
        if match and not line.startswith(".") and " l=" in line:
            found.setdefault(match.group(1), []).append(line)
    return found


def shifted_netlist(netlist, devices):
    """The subcircuit with a parameter on each device: a gate source for a transistor, a length for a resistor."""
    lines = []
    for line in netlist.read_text().splitlines():
        match = re.match(r"X(\w+?)(?:_(\d+))?\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)", line)
        name = match.group(1) if match else None
        if name in devices and name.startswith("load"):
            length = float(re.search(r"l=(\S+)", line).group(1))
            line = re.sub(r"l=\S+", f"l={{{length:g}*(1+shift_{name})}}", line)
        elif name in devices:
            drain, gate, source, body, model, rest = match.groups()[2:]
            finger = match.group(2)
            line = (f"vshift_{name}_{finger} gate_{name}_{finger} {gate} dc {{shift_{name}}}\n"
                    f"X{name}_{finger} {drain} gate_{name}_{finger} {source} {body} {model}{rest}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def sweeps(name, lowest, held):
    """The lowest gain for the offset, then the held code for the step at the top."""
    return [f"alter vn dc = {lowest[0]:g}", f"alter vp dc = {lowest[1]:g}", SWEEP,
            f"wrdata {name}_lowest.txt v(vout1) v(vout2)",
            f"alter vn dc = {held[0]:g}", f"alter vp dc = {held[1]:g}", SWEEP,
            f"wrdata {name}_held.txt v(vout1) v(vout2)"]


def deck(models, subcircuit, devices, lowest, held):
    """One ngspice process: the nominal sweeps, then those of each shifted device."""
    lines = [
        "* matching split",
        f'.lib "{models}" tt',
        ".temp 27",
        *[f".param shift_{name}=0" for name in devices],
        subcircuit,
        "vdd vdd 0 1.8", "vref1 vref1 0 0.8", "vref2 vref2 0 0.8", "vn vn 0 1.8", "vp vp 0 0",
        "ibias vdd ibias 1e-06", "iin 0 iin dc 0",
        "dlow1 0 vout1 clamp", "dhigh1 vout1 vdd clamp", "dlow2 0 vout2 clamp", "dhigh2 vout2 vdd clamp",
        ".model clamp d is=1e-18",
        "xdut vdd 0 iin vref1 vn vp vref2 ibias vout1 vout2 sigmoid_neuron",
        ".option noopiter",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        *sweeps("nominal", lowest, held),
    ]

    # A reset restores the gate sources too, so every sweep sets them again.
    for name in devices:
        lines += [f"alterparam shift_{name}={SHIFT:g}", "reset", *sweeps(name, lowest, held),
                  f"alterparam shift_{name}=0", "reset"]
    return "\n".join(lines + [".endc", ".end", ""])


def read(path):
    try:
        data = spice.read_wrdata(path, ("i-sweep", "v(vout1)", "v(vout2)"))
    except spice.SpiceError as error:
        sys.exit(f"matching_split.py: {error}")
    return measure.Sweep(data[:, 0] * 1e6, data[:, 1], data[:, 2], np.ones(len(data)))


def difference(folder, name, step):
    """Offset between the stages at the lowest gain, step at the top at the held code, and A."""
    lowest = read(folder / f"{name}_lowest.txt")
    first, second = (measure.fit_sigmoid(lowest.current, vout) for vout in (lowest.vout1, lowest.vout2))
    offset = measure.stage_offset(first, second, step)
    top, _ = measure.stage_gain(read(folder / f"{name}_held.txt"))
    if offset == measure.SHIFT_FAILED or top == measure.FAILED:
        sys.exit(f"matching_split.py: a fit or span of {name} failed")
    return offset, top, second.gain


def sigma(name, line, coefficients):
    """One finger's threshold sigma in V, or one resistor's relative sigma."""
    width = float(re.search(r"w=(\S+)", line).group(1)) if " w=" in line else 0.69
    length = float(re.search(r"l=(\S+)", line).group(1))
    model = line.split()[5 if not name.startswith("load") else 4].replace("sky130_fd_pr__", "")
    if name.startswith("load"):
        return coefficients["sw_mm_sky130_fd_pr__res_xhigh_po"] / math.sqrt(width * length)

    # The kit scales nfet_01v8's whole threshold term, its mismatch included,
    # by a factor of the size, where the other flavours leave the mismatch alone.
    scale = 1.0
    if model == "nfet_01v8":
        scale = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return scale * coefficients[f"sw_mm_vth0_sky130_fd_pr__{model}"] / math.sqrt(width * length)


def main():
    kits = kit.load()
    sizing = json.loads(SIZING.read_text())
    step, slope = sizing["step"], sizing["corners"]["tt"]["slope"]
    gain = sizing["design"]["gain"]
    lowest, held = gain["lowest"], gain["ladder"][gain["held"] - 1]
    found = instances(NETLIST)
    devices = [name for group in GROUPS.values() for name in group]
    missing = [name for name in devices if name not in found]
    if missing:
        sys.exit(f"matching_split.py: {NETLIST} has no {', '.join(missing)}")
    coefficients = kit_mismatch(Path(kits.models))

    # Keep the folder of a failed run, so that the log its error names is there to read.
    folder = Path(tempfile.mkdtemp(prefix="matching_split_"))
    outputs = [f"{name}_{end}.txt" for name in ["nominal"] + devices for end in ("lowest", "held")]
    try:
        spice.run(folder / "split.sp", deck(kits.models, shifted_netlist(NETLIST, set(devices)), devices,
                                            lowest, held), outputs)
    except spice.SpiceError as error:
        sys.exit(f"matching_split.py: {error}")
    nominal = difference(folder, "nominal", step)
    shifted = {name: difference(folder, name, step) for name in devices}
    shutil.rmtree(folder)

    # Each device's fingers draw apart, so its own sigma is the finger's over
    # the square root of the finger count, and devices add in power.
    millivolts = slope * 1e3 * nominal[2]
    print(f"held code ladder{gain['held']:02d}, VN {held[0]:g} V, VP {held[1]:g} V")
    print(f"{'device':<14} {'fingers':>7} {'sigma':>9} {'offset/unit':>12} {'step/unit':>10}")
    totals = {}
    for group, names in GROUPS.items():
        power = [0.0, 0.0]
        for name in names:
            fingers = len(found[name])
            spread = sigma(name, found[name][0], coefficients) / math.sqrt(fingers)
            offset = (shifted[name][0] - nominal[0]) / SHIFT * millivolts
            top = (shifted[name][1] - nominal[1]) / SHIFT
            power[0] += (offset * spread) ** 2
            power[1] += (top * spread) ** 2
            print(f"{name:<14} {fingers:7d} {spread:9.3g} {offset:12.4g} {top:10.4g}")
        totals[group] = [math.sqrt(value) for value in power]

    print(f"\n{'group':<14} {'offset (mV)':>12} {'step (%)':>9}   1 sigma")
    for group, (offset, top) in totals.items():
        print(f"{group:<14} {offset:12.3f} {top:9.3f}")
    for part, groups in (("transistors", [name for name in GROUPS if name not in RESISTORS]),
                         ("resistors", list(RESISTORS)), ("total", list(GROUPS))):
        print(f"{part:<14} {math.sqrt(sum(totals[name][0] ** 2 for name in groups)):12.3f} "
              f"{math.sqrt(sum(totals[name][1] ** 2 for name in groups)):9.3f}")
    print(f"nominal: offset {nominal[0] * millivolts:.3f} mV, step {nominal[1]:.3f} %, "
          f"{millivolts:.2f} mV a uA of offset")


if __name__ == "__main__":
    main()
