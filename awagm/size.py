# ----------------------------------------------------------------------------
# size.py    sizing report of the neuron from the tables
# ----------------------------------------------------------------------------

import copy
import json
import math
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

from awagm import design
from awagm import neuron as equations
from awagm import junction, ladder, noise, operating, spice, tables

OUTPUT  = "build/design/sigmoid_neuron.json"
PROBE   = 1e-6        # A through the load resistor

SIZING_CORNER = "tt"
PASSES        = 20                 # fixed-point passes of a bias estimate
LENGTHS       = (20.0, 200.0)      # um, two load resistors that fix its line
LENGTH_STEP   = 0.1                # um
PAIR_SPREAD   = 4                  # fingers, of a pair's total about the sized pair
TRANSITION    = 0.9                # of the input range, the widest lowest-gain transition


class SizeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Load resistor
# ----------------------------------------------------------------------------


def resistor_deck(resistor, settings, res, kit):
    combined = kit.tech / "combined"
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
        "print resistance",
        ".endc",
        ".end",
        "",
    ])


def load_resistance(neuron, corners, kit, resistor=None):
    """Each corner's load resistance in ohm, one ngspice run a corner."""
    resistor = neuron.resistors[0] if resistor is None else resistor

    def run(name):
        res = {"high": "high", "low": "low"}.get(corners[name]["res"], "nom")

        # Keep the folder of a failed run, so that the log its error names is there to read.
        folder = Path(tempfile.mkdtemp(prefix=f"awagm_load_{name}_"))
        try:
            value = spice.run(folder / "load.sp", resistor_deck(resistor, corners[name], res, kit)).printed(
                ["resistance"])["resistance"]
        except spice.SpiceError as error:
            raise SizeError(f"no load resistance at {name}: {error}") from None
        if value <= 0:
            raise SizeError(f"no load resistance at {name}: {value:g} ohm in {folder / 'load.log'}")
        shutil.rmtree(folder)
        return value

    with ThreadPoolExecutor(max_workers=tables.workers()) as pool:
        return dict(zip(corners, pool.map(run, corners)))


# ----------------------------------------------------------------------------
# Transistors from targets
# ----------------------------------------------------------------------------


def _target(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SizeError(f"{where}: {key} = {value!r} is not a positive number")
    return float(value)


def diode_gate(entry, gm_id, root):
    """VGS of a diode-connected device at a gm/ID, where VDS = VGS."""
    gate = 0.9
    for _ in range(PASSES):
        gate = tables.vgs_for(entry["flavour"], SIZING_CORNER, gm_id, gate, 0.0, entry["l"], root)
    return gate


def pair_gate(entry, gm_id, vref, drain, root):
    """VGS of a pair device at balance, its source on the tail node VREF - VGS."""
    gate = 0.5
    for _ in range(PASSES):
        source = vref - gate
        gate = tables.vgs_for(entry["flavour"], SIZING_CORNER, gm_id, drain - source, source, entry["l"], root)
    return gate


def fingers_for(entry, current, vgs, vds, vsb, root):
    """Fingers of the entry's width that carry a current at a bias."""
    width = tables.width_for(entry["flavour"], SIZING_CORNER, current, vgs, vds, vsb, entry["l"], root)
    fingers = max(1, round(width / entry["w"]))
    return fingers, {"width": width, "fingers": fingers, "vgs": vgs}


def _entries(table, names, where):
    """Device tables that name a flavour, a finger width and a length."""
    for name in names:
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise SizeError(f"{where}: no [{name}] table")
        if not isinstance(entry.get("flavour"), str):
            raise SizeError(f"{where}.{name}: flavour = {entry.get('flavour')!r} is not a device name")
        for key in ("w", "l"):
            _target(entry, key, f"{where}.{name}")


def size_stage(stage, where, vdd, root):
    """Fingers of the bias, load and input devices from their gm/ID, and of their copies."""
    found = {}
    _entries(stage, [row[0] for row in design.STAGE_DEVICES], where)
    for key in ("ibias", "tail_units", "vref"):
        _target(stage, key, where)
    half = stage["tail_units"] * stage["ibias"] / 2

    # Load first, because the pair's drains sit a load diode below VDD.
    bias, load, pair_input = stage["bias"], stage["load"], stage["input"]
    gm_id = _target(bias, "gm_id", f"{where}.bias")
    gate = diode_gate(bias, gm_id, root)
    bias["fingers"], found["bias"] = fingers_for(bias, stage["ibias"], gate, gate, 0.0, root)

    gm_id = _target(load, "gm_id", f"{where}.load")
    load_gate = diode_gate(load, gm_id, root)
    load["fingers"], found["load"] = fingers_for(load, half, load_gate, load_gate, 0.0, root)

    gm_id = _target(pair_input, "gm_id", f"{where}.input")
    gate = pair_gate(pair_input, gm_id, stage["vref"], vdd - load_gate, root)
    source = stage["vref"] - gate
    pair_input["fingers"], found["input"] = fingers_for(pair_input, half, gate, vdd - load_gate - source,
                                                        source, root)
    for name in ("bias", "load", "input"):
        found[name]["gm_id"] = stage[name].pop("gm_id")

    # The tail repeats the bias finger, and matched devices repeat their leader's width.
    stage["tail"]["fingers"] = stage["tail_units"] * bias["fingers"]
    for name, leader in design.MATCHED.items():
        entry = stage[name]
        ratio = _target(entry, "ratio", f"{where}.{name}") if "ratio" in entry else 1.0
        entry["fingers"] = max(1, round(ratio * stage[leader]["fingers"] * stage[leader]["w"] / entry["w"]))
    return found


# ----------------------------------------------------------------------------
# Step and load from targets
# ----------------------------------------------------------------------------


def size_step(neuron, stage, where):
    """Fingers of the wide and narrow sides of both pairs, whose ratio is the root of K."""
    step = _target(neuron, "step", where)
    total = 2 * stage["reference"]["fingers"]

    # Keep near the sized pair's fingers and take the ratio nearest the step.
    candidates = [(wide, total_fingers - wide)
                  for total_fingers in range(total - PAIR_SPREAD, total + PAIR_SPREAD + 1)
                  for wide in range(total_fingers // 2 + 1, total_fingers)]
    wide, narrow = min(candidates, key=lambda pair: (abs(2 * math.log(pair[0] / pair[1]) - step),
                                                     abs(sum(pair) - total)))
    neuron.pop("step")
    neuron["wide_fingers"], neuron["narrow_fingers"] = wide, narrow
    return {"target": step, "wide": wide, "narrow": narrow, "step": 2 * math.log(wide / narrow)}


def size_load(resolved, path, kit, corners, root):
    """Load resistor length that turns the full output current at tt into the target swing."""
    load = resolved["neuron"]["load"]
    swing = _target(load, "swing", f"{path} [neuron.load]")
    typical = {SIZING_CORNER: corners[SIZING_CORNER]}

    # resistance against length, a straight line through two lengths
    kind = load.get("model")
    points = [load_resistance(None, typical, kit, design.Resistor("load", kind, length, "VOUT", "VSS", "VSS"))
              for length in LENGTHS]
    slope = (points[1][SIZING_CORNER] - points[0][SIZING_CORNER]) / (LENGTHS[1] - LENGTHS[0])
    offset = points[0][SIZING_CORNER] - slope * LENGTHS[0]
    if not slope > 0:
        raise SizeError(f"{path} [neuron.load]: {kind} does not grow with its length at {SIZING_CORNER}")

    # The full output current falls a little as VOUT rises, so repeat.
    load.pop("swing")
    load["l"] = LENGTHS[1]
    for _ in range(PASSES):
        resistance = offset + slope * load["l"]
        neuron = design.load_neuron(path, kit, provisional(resolved))
        cell = operating.solve(neuron, SIZING_CORNER, neuron.vref2, {SIZING_CORNER: resistance}, root=root)
        full = operating.full_output(neuron, cell, root)
        load["l"] = round((swing / full - offset) / slope / LENGTH_STEP) * LENGTH_STEP
        load["l"] = round(load["l"], 6)
    return {"swing": swing, "length": load["l"], "resistance": offset + slope * load["l"], "full_output": full}


def provisional(resolved):
    """The design with the lowest setting standing in for the settings not yet written."""
    data = copy.deepcopy(resolved)
    gain = data["gain"]
    if "ladder" not in gain:
        gain["nominal"] = list(gain["lowest"])
        gain["ladder"] = [list(gain["lowest"])]
    gain.setdefault("held", 1)
    for key in ("nominal_rise", "fine", "reach", "held_ratio"):
        gain.pop(key, None)
    return data


# ----------------------------------------------------------------------------
# Gain ladder balanced on the triode grid
# ----------------------------------------------------------------------------


def gain_target(limits):
    for row in limits.get("spec", []):
        if row.get("name") == "gain_ratio" and isinstance(row.get("min"), (int, float)):
            return float(row["min"])
    raise SizeError("the limits file has no gain_ratio row with a min")


def size_ladder(resolved, path, kit, corners, limits, root):
    """Nominal setting and ladder balanced for R_AB's tilt, cut where a junction takes over its share."""
    gain = resolved["gain"]
    where = f"{path} [gain]"
    nominal_rise = _target(gain, "nominal_rise", where)
    fine = _target(gain, "fine", where) * gain_target(limits)
    reach = _target(gain, "reach", where) * gain_target(limits)
    _target(gain, "held_ratio", where)
    neuron = design.load_neuron(path, kit, provisional(resolved))
    rab = equations.rab_of(neuron)
    lowest = {corner: equations.resistance(rab, neuron.settings[0], corner, root) for corner in corners}
    load = load_resistance(neuron, corners, kit)
    slopes = {corner: operating.pair_slope(neuron, corner, load, root) for corner in corners}
    try:
        found = ladder.balanced(rab, corners, slopes, lowest, nominal_rise, fine, reach, design.LADDER_LIMIT,
                                SIZING_CORNER, root)
    except ladder.LadderError as error:
        raise SizeError(f"{where}: {error}") from None
    for key in ("nominal_rise", "fine", "reach"):
        gain.pop(key)
    gain["nominal"] = [found.nominal.vn, found.nominal.vp]
    gain["ladder"] = [[step.vn, step.vp] for step in found.steps]

    # Stop where any corner's R_AB junction takes more than its share of IIN.
    try:
        shares = junction.shares(design.load_neuron(path, kit, provisional(resolved)), corners, kit)
        last = junction.last_code(shares)
    except junction.JunctionError as error:
        raise SizeError(f"{where}: {error}") from None
    if last == 0:
        raise SizeError(f"{where}: ladder01 already puts more than {100 * junction.JUNCTION_LIMIT:g} % of IIN "
                        f"into R_AB's junctions at some corner")
    gain["ladder"] = gain["ladder"][:last]
    steps = found.steps[:last]
    ratios = {corner: [resistance_ratio(rab, corner, step, lowest, root) for step in steps] for corner in corners}
    return {"nominal_rise": nominal_rise, "fine": fine, "reach": reach, "rise": found.rise,
            "nominal": {"vn": found.nominal.vn, "vp": found.nominal.vp, "angle": found.nominal.angle,
                        "tilts": found.nominal.tilts},
            "steps": [{"vn": step.vn, "vp": step.vp, "angle": step.angle, "tilts": step.tilts} for step in steps],
            "ratios": ratios, "junction_stop": last, "junction_shares": shares}


def resistance_ratio(rab, corner, step, lowest, root):
    return ladder.resistance(rab, step.vn, step.vp, corner, tables=root) / lowest[corner]


def resolve(data, path, kit, corners, limits, root=tables.TABLES):
    """The design with every target turned into a size, and what each target gave."""
    resolved = copy.deepcopy(data)
    where = f"{path} [stage]"
    for key in ("stage", "neuron", "gain"):
        if not isinstance(resolved.get(key), dict):
            raise SizeError(f"{path}: no [{key}] table")
    if SIZING_CORNER not in corners:
        raise SizeError(f"the limits file names no corner {SIZING_CORNER}, at which targets are sized")
    if not isinstance(resolved["neuron"].get("load"), dict):
        raise SizeError(f"{path}: no [neuron.load] table")
    vdd = corners[SIZING_CORNER]["vdd"]
    found = {"corner": SIZING_CORNER}
    found["devices"] = size_stage(resolved["stage"], where, vdd, root)
    found["step"] = size_step(resolved["neuron"], resolved["stage"], f"{path} [neuron]")
    found["load"] = size_load(resolved, path, kit, corners, root)
    found["ladder"] = size_ladder(resolved, path, kit, corners, limits, root)
    return resolved, found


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
        "transition_ua":   transition_width(slope, r_ab) * 1e6,
        "load":            load[corner],
        "slope":           slope,
        "gain_lowest":     equations.normalised_gain(r_ab, 1 / slope) * 1e-6,
        "shape_error_pct": equations.shape_error(neuron.step, equations.normalised_gain(r_ab, 1 / slope)
                                                 * equations.INPUT_RANGE[1]),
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


def transition_width(slope, r_ab):
    """10-90 % width of a logistic in IIN, 2 ln 9 n*UT over R_AB, in A."""
    return 2 * math.log(9) * slope / r_ab


def check_transition(reports):
    """The lowest gain's transition must fit the input range with room for the tables' error."""
    span = equations.INPUT_RANGE[1] - equations.INPUT_RANGE[0]
    corner = max(reports, key=lambda name: reports[name]["transition_ua"])
    width = reports[corner]["transition_ua"]
    if not width <= TRANSITION * span * 1e6:
        raise SizeError(f"at {corner} the lowest gain's 10-90 % transition is {width:.2f} uA wide, over "
                        f"{TRANSITION:g} of the {span * 1e6:g} uA input range; R_AB is too low there")
    return corner, width


def size(neuron, corners, kit, root=tables.TABLES):
    load = load_resistance(neuron, corners, kit)
    margin = operating.check_headroom(neuron, corners, load, root)
    report = {
        "step":            neuron.step,
        "headroom": {"device": margin.device, "corner": margin.corner, "vb": margin.vb,
                     "vds": margin.vds, "required": margin.required},
        "devices": [{"name": device.name, "flavour": device.flavour, "w": device.width, "l": device.length,
                     "fingers": device.fingers, "nets": [device.drain, device.gate, device.source, device.body]}
                    for device in neuron.devices],
        "corners": {corner: corner_report(neuron, corner, load, root) for corner in corners},
    }
    corner, width = check_transition(report["corners"])
    report["transition"] = {"corner": corner, "width_ua": width}
    worst = max(report["corners"], key=lambda name: report["corners"][name]["shape_error_pct"])
    report["shape_error"] = {"corner": worst, "pct": report["corners"][worst]["shape_error_pct"]}
    return report


def write(report, path=OUTPUT):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    return path
