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

# group            devices of both stages
GROUPS = {
    "tail":          ("s1_tail", "s2_tail"),
    "pair":          ("s1_input", "s1_reference", "s2_input", "s2_reference"),
    "load":          ("s1_load", "s1_load_ref", "s2_load", "s2_load_ref"),
    "output mirror": ("s1_mirror", "s2_mirror"),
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


def deck(models, subcircuit, devices):
    """One ngspice process: the nominal sweep, then one sweep a shifted device."""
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
        SWEEP, "wrdata nominal.txt v(vout1) v(vout2)",
    ]
    for name in devices:
        lines += [f"alterparam shift_{name}={SHIFT:g}", "reset", SWEEP, f"wrdata {name}.txt v(vout1) v(vout2)",
                  f"alterparam shift_{name}=0", "reset"]
    return "\n".join(lines + [".endc", ".end", ""])


def difference(path, step):
    try:
        data = spice.read_wrdata(path, ("i-sweep", "v(vout1)", "v(vout2)"))
    except spice.SpiceError as error:
        sys.exit(f"matching_split.py: {error}")
    current = data[:, 0] * 1e6
    first, second = measure.fit_sigmoid(current, data[:, 1]), measure.fit_sigmoid(current, data[:, 2])
    offset, gain = measure.stage_difference(first, second, step)
    if offset == measure.SHIFT_FAILED:
        sys.exit(f"matching_split.py: a fit of {path.name} failed")
    return offset, gain, (first.gain + second.gain) / 2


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
    found = instances(NETLIST)
    devices = [name for group in GROUPS.values() for name in group]
    missing = [name for name in devices if name not in found]
    if missing:
        sys.exit(f"matching_split.py: {NETLIST} has no {', '.join(missing)}")
    coefficients = kit_mismatch(Path(kits.models))

    # Keep the folder of a failed run, so that the log its error names is there to read.
    folder = Path(tempfile.mkdtemp(prefix="matching_split_"))
    outputs = ["nominal.txt"] + [f"{name}.txt" for name in devices]
    try:
        spice.run(folder / "split.sp", deck(kits.models, shifted_netlist(NETLIST, set(devices)), devices), outputs)
    except spice.SpiceError as error:
        sys.exit(f"matching_split.py: {error}")
    nominal = difference(folder / "nominal.txt", step)
    shifted = {name: difference(folder / f"{name}.txt", step) for name in devices}
    shutil.rmtree(folder)

    # Each device's fingers draw apart, so its own sigma is the finger's over
    # the square root of the finger count, and devices add in power.
    millivolts = nominal[2] * slope * 1e3
    print(f"{'device':<14} {'fingers':>7} {'sigma':>9} {'offset/unit':>12} {'gain/unit':>10}")
    totals = {}
    for group, names in GROUPS.items():
        power = [0.0, 0.0]
        for name in names:
            fingers = len(found[name])
            spread = sigma(name, found[name][0], coefficients) / math.sqrt(fingers)
            offset = (shifted[name][0] - nominal[0]) / SHIFT * millivolts
            gain = (shifted[name][1] - nominal[1]) / SHIFT
            power[0] += (offset * spread) ** 2
            power[1] += (gain * spread) ** 2
            print(f"{name:<14} {fingers:7d} {spread:9.3g} {offset:12.4g} {gain:10.4g}")
        totals[group] = [math.sqrt(value) for value in power]

    print(f"\n{'group':<14} {'offset (mV)':>12} {'gain (%)':>9}   1 sigma")
    for group, (offset, gain) in totals.items():
        print(f"{group:<14} {offset:12.3f} {gain:9.3f}")
    print(f"{'total':<14} {math.sqrt(sum(value[0] ** 2 for value in totals.values())):12.3f} "
          f"{math.sqrt(sum(value[1] ** 2 for value in totals.values())):9.3f}")
    print(f"nominal: offset {nominal[0] * millivolts:.3f} mV, gain {nominal[1]:.3f} %, "
          f"{millivolts:.2f} mV a uA of offset")


if __name__ == "__main__":
    main()
