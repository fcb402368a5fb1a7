# ----------------------------------------------------------------------------
# size.py    sizing report of the neuron from the tables
# ----------------------------------------------------------------------------

import json
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

from awagm import neuron as equations
from awagm import noise, operating, tables

OUTPUT  = "build/design/sigmoid_neuron.json"
PROBE   = 1e-6        # A through the load resistor
RESULT  = "awagm load resistance"


class SizeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Load resistor
# ----------------------------------------------------------------------------


def resistor_deck(neuron, settings, res, kit):
    combined = kit.tech / "combined"
    resistor = neuron.resistors[0]
    return "\n".join([
        "* load resistor of one stage",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{settings['process']}.spice",
        f".include {combined}/continuous/parameters_res_{res}.spice",
        f".include {combined}/continuous/parameters_cap_{res}.spice",
        f".include {combined}/continuous/models_global.spice",
        f".include {combined}/continuous/models_resistors.spice",
        f".include {combined}/continuous/models_capacitors.spice",
        f".include {combined}/rescap/sky130_fd_pr__model__res.model.spice",
        f".temp {settings['temp']:g}",
        f"iprobe 0 top {PROBE:g}",
        f"xload top 0 0 {kit.resistor(resistor.kind)} l={resistor.length:g}",
        ".control",
        "op",
        f"let resistance = v(top) / {PROBE:g}",
        f'echo "{RESULT} $&resistance"',
        ".endc",
        ".end",
        "",
    ])


def load_resistance(neuron, corners, kit):
    """Each corner's load resistance in ohm, one ngspice run a corner."""

    def run(name):
        res = {"high": "high", "low": "low"}.get(corners[name]["res"], "nom")
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "load.sp"
            deck.write_text(resistor_deck(neuron, corners[name], res, kit))

            # Read the kit in the mode that signoff gives it for sky130.
            (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\n")
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL)
        for line in result.stdout.splitlines():
            if line.startswith(RESULT):
                try:
                    value = float(line.split()[-1])
                except ValueError:
                    break
                if value > 0:
                    return value
        raise SizeError(f"no load resistance at {name}: ngspice exit {result.returncode}, "
                        f"{result.stdout[-400:]}{result.stderr[-400:]}")

    with ThreadPoolExecutor(max_workers=tables.workers()) as pool:
        return dict(zip(corners, pool.map(run, corners)))


# ----------------------------------------------------------------------------
# R_AB over the gain settings
# ----------------------------------------------------------------------------


def rab_settings(neuron, corner, root=tables.TABLES):
    """R_AB at each gain setting, with Eq. 8 where both devices are on."""
    rab = equations.rab_of(neuron)
    rows = []
    usable = True
    for setting in neuron.settings:
        overdrive_n, overdrive_p = equations.overdrives(rab, setting, corner, root)
        on = overdrive_n > 0 and overdrive_p > 0

        # Every corner uses the lowest and the nominal setting, so a device
        # off there stops the sizing. Up the ladder, the first setting with
        # a device off ends what the corner can use.
        if not on and setting.name in ("lowest", "nominal"):
            equations.resistance(rab, setting, corner, root)
        usable = usable and on
        row = {"setting": setting.name, "vn": setting.vn, "vp": setting.vp,
               "overdrive_n": overdrive_n, "overdrive_p": overdrive_p, "usable": usable}
        if on:
            row["r_ab"] = equations.resistance(rab, setting, corner, root)
            row["r_ab_eq8"] = equations.equal_beta(rab, setting, corner, root).resistance
        rows.append(row)
    return rows


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------


def corner_report(neuron, corner, load, root=tables.TABLES):
    slope = operating.pair_slope(neuron, corner, load, root)
    cell = operating.solve(neuron, corner, neuron.vref2, load, neuron.settings[0], root)
    rows = rab_settings(neuron, corner, root)
    rab = equations.rab_of(neuron)
    flat = equations.flatness(rab, neuron.settings[0], corner, slope, tables=root)
    prediction = noise.predict(neuron, corner, load, neuron.settings[0], root=root)
    r_ab = rows[0]["r_ab"]
    return {
        "load":            load[corner],
        "slope":           slope,
        "gain_lowest":     equations.normalised_gain(r_ab, 1 / slope) * 1e-6,
        "flatness_lowest": {"above": flat.above, "below": flat.below},
        "swing":           prediction.swing,
        "d_peak":          prediction.d_peak,
        "noise_rms":       prediction.rms,
        "snr_db":          prediction.snr_db,
        "noise_groups":    {group: prediction.group(group) ** 0.5 for group in sorted(set(noise.GROUPS.values()))},
        "devices":         {name: asdict(point) for name, point in cell.points.items()},
        "nodes":           cell.nodes,
        "settings":        rows,
    }


def size(neuron, corners, kit, root=tables.TABLES):
    load = load_resistance(neuron, corners, kit)
    margin = operating.check_headroom(neuron, corners, load, root)
    report = {
        "step":            neuron.step,
        "shift_error_pct": equations.shift_error(neuron.step),
        "headroom": {"device": margin.device, "corner": margin.corner, "vb": margin.vb,
                     "vds": margin.vds, "required": margin.required},
        "devices": [{"name": device.name, "flavour": device.flavour, "w": device.width, "l": device.length,
                     "fingers": device.fingers, "nets": [device.drain, device.gate, device.source, device.body]}
                    for device in neuron.devices],
        "corners": {corner: corner_report(neuron, corner, load, root) for corner in corners},
    }
    return report


def write(report, path=OUTPUT):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    return path
