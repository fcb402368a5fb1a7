# ----------------------------------------------------------------------------
# design.py    sizing input and topology of the sigmoid stage
# ----------------------------------------------------------------------------

import json
import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from awagm import kit as kits

# ----------------------------------------------------------------------------
# Topology
# ----------------------------------------------------------------------------

STAGE_PORTS = ("VDD", "VSS", "VIN", "VREF", "IBIAS", "VOUT")

# device       drain   gate     source  body
STAGE_DEVICES = (
    ("bias",      "IBIAS", "IBIAS", "VSS",  "VSS"),
    ("tail",      "TAIL",  "IBIAS", "VSS",  "VSS"),
    ("input",     "X1",    "VIN",   "TAIL", "VSS"),
    ("reference", "X2",    "VREF",  "TAIL", "VSS"),
    ("load",      "X1",    "X1",    "VDD",  "VDD"),
    ("load_ref",  "X2",    "X2",    "VDD",  "VDD"),
    ("mirror",    "VOUT",  "X1",    "VDD",  "VDD"),
)


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    flavour: str
    width: float        # one finger, um
    length: float       # um
    fingers: int
    drain: str
    gate: str
    source: str
    body: str

    @property
    def total_width(self):
        return round(self.width * self.fingers, 6)


@dataclass(frozen=True)
class Stage:
    vref: float
    ibias: float
    tail_units: int
    vout_top: float
    devices: tuple

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise DesignError(f"the stage has no device {name!r}")


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

SUPPLY     = 1.8        # V
BIAS_LIMIT = 20e-6      # A, the cell's whole supply current

# [stage] key    kind   lowest  highest
STAGE_KEYS = {
    "vref":       (float, 0.0,    SUPPLY),
    "ibias":      (float, 0.0,    BIAS_LIMIT),
    "tail_units": (int,   0,      None),
    "vout_top":   (float, 0.0,    SUPPLY),
}
DEVICE_KEYS = ("flavour", "w", "l", "fingers", "reason")

# keys of the design file that the sizing replaces
TARGETS = ("gm_id", "step", "swing", "nominal_rise", "fine", "reach")

# device       matched to
MATCHED = {
    "reference": "input",
    "load_ref":  "load",
    "mirror":    "load",
}


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------


def _number(table, key, where, kind=float, lowest=0.0, highest=None):
    if key not in table:
        raise DesignError(f"{where}: missing key {key!r}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: {key} = {value!r} is not a number")
    if not math.isfinite(value):
        raise DesignError(f"{where}: {key} = {value!r} is not a finite number")
    if kind is int and int(value) != value:
        raise DesignError(f"{where}: {key} = {value!r} is not a whole number")
    if not value > lowest:
        raise DesignError(f"{where}: {key} = {value!r} must be above {lowest:g}")
    if highest is not None and value > highest:
        raise DesignError(f"{where}: {key} = {value!r} must be at most {highest:g}")
    return kind(value)


def _table(data, key, where, name):
    if key not in data:
        raise DesignError(f"{where}: no [{name}] table")
    if not isinstance(data[key], dict):
        raise DesignError(f"{where}: {key} = {data[key]!r} is not a table")
    return data[key]


def _refuse_unknown(table, known, where):
    unknown = sorted(set(table) - set(known))
    if not unknown:
        return
    if unknown[0] in TARGETS:
        raise DesignError(f"{where}: {unknown[0]} is a target that awagm size turns into a size; "
                          f"load the sizing written from this file")
    raise DesignError(f"{where}: unknown key {unknown[0]!r}")


def _kit_name(entry, key, where, known, what):
    """A name that the kit knows, such as a flavour or a resistor."""
    value = entry.get(key)
    if not isinstance(value, str):
        raise DesignError(f"{where}: {key} = {value!r} is not a {what}")
    try:
        known(value)
    except kits.KitError as error:
        raise DesignError(f"{where}: {error}") from error
    return value


def _device(table, name, drain, gate, source, body, path, kit, section="stage"):
    where = f"{path} [{section}.{name}]"
    entry = _table(table, name, f"{path} [{section}]", f"{section}.{name}")
    allowed = set(DEVICE_KEYS) | ({"ratio"} if section == "stage" and name in MATCHED else set())
    allowed |= {"well"} if (section, name) == ("neuron", "rab_p") else set()
    _refuse_unknown(entry, allowed, where)

    # R_AB's PMOS may sit in a well of its own on node A
    if "well" in entry:
        body = entry["well"]
        if body not in ("VDD", "VREF1"):
            raise DesignError(f"{where}: well = {body!r} must be VDD or VREF1")

    # flavour
    flavour = _kit_name(entry, "flavour", where, kit.model, "device name")
    if kit.is_pmos(flavour) != (body != "VSS"):
        raise DesignError(f"{where}: {flavour} does not fit a device whose body is {body}")

    # size
    device = Device(name, flavour, _number(entry, "w", where), _number(entry, "l", where),
                    _number(entry, "fingers", where, int), drain, gate, source, body)
    if device.width < kits.MINIMUM_WIDTH[flavour] or device.length < kits.MINIMUM_LENGTH[flavour]:
        raise DesignError(f"{where}: {flavour} of w = {device.width} um, l = {device.length} um has no model")
    return device


def _check_matched(stage, table, path):
    """Matched devices share flavour and length, and their widths follow the stated ratio."""
    for name, other in MATCHED.items():
        device, reference = stage.device(name), stage.device(other)
        where = f"{path} [stage.{name}]"
        if (device.flavour, device.length) != (reference.flavour, reference.length):
            raise DesignError(f"{where}: {device.flavour} of l = {device.length} um differs from "
                              f"its matched device {other}, {reference.flavour} of l = {reference.length} um")

        # same fingers unless a ratio is stated
        if "ratio" not in table[name]:
            if (device.width, device.fingers) != (reference.width, reference.fingers):
                raise DesignError(f"{where}: {device.fingers} x {device.width} um differs from its matched "
                                  f"device {other}, {reference.fingers} x {reference.width} um, and no ratio is stated")
            continue
        ratio = _number(table[name], "ratio", where)
        if abs(device.total_width - ratio * reference.total_width) > 1e-6 * reference.total_width:
            raise DesignError(f"{where}: {device.total_width:g} um of width is not ratio {ratio:g} "
                              f"times the {reference.total_width:g} um of {other}")


def read(path, data=None):
    """The design's tables, from its TOML file or from the sizing written from it."""
    path = Path(path)
    if data is not None:
        return path, data
    if not path.is_file():
        raise DesignError(f"no sizing at {path}; run awagm size" if path.suffix == ".json"
                          else f"no design file at {path}")
    if path.suffix == ".json":
        try:
            sized = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DesignError(f"{path}: {error}") from error
        if not isinstance(sized, dict) or not isinstance(sized.get("design"), dict):
            raise DesignError(f"{path}: no sized design; run awagm size")
        return path, sized["design"]
    try:
        return path, tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from error


def load_stage(path, kit, data=None):
    path, data = read(path, data)
    table = _table(data, "stage", str(path), "stage")

    # devices and bias
    devices = tuple(_device(table, *row, path, kit) for row in STAGE_DEVICES)
    _refuse_unknown(table, set(STAGE_KEYS) | {device.name for device in devices}, f"{path} [stage]")
    values = {key: _number(table, key, f"{path} [stage]", kind, lowest, highest)
              for key, (kind, lowest, highest) in STAGE_KEYS.items()}
    stage = Stage(devices=devices, **values)

    # tail ratio by fingers
    bias, tail = stage.device("bias"), stage.device("tail")
    if (tail.width, tail.length, tail.flavour) != (bias.width, bias.length, bias.flavour):
        raise DesignError(f"{path} [stage.tail]: {tail.flavour} of w = {tail.width} um, l = {tail.length} um "
                          f"differs from the bias device's finger, {bias.flavour} of w = {bias.width} um, "
                          f"l = {bias.length} um")
    if tail.fingers != stage.tail_units * bias.fingers:
        raise DesignError(f"{path}: tail has {tail.fingers} fingers, "
                          f"tail_units {stage.tail_units} times the bias device's {bias.fingers}")

    # matched devices
    _check_matched(stage, table, path)
    return stage


# ----------------------------------------------------------------------------
# Gain settings
# ----------------------------------------------------------------------------

LADDER_LIMIT = 24

# [gain] key    written by the sizing
HELD_KEYS = ("held", "held_cold", "held_hot", "held_ratio", "offset")


@dataclass(frozen=True)
class Setting:
    name: str
    vn: float           # V
    vp: float           # V


def _setting(value, name, where):
    if (not isinstance(value, list) or len(value) != 2
            or any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value)):
        raise DesignError(f"{where}: {name} = {value!r} is not a pair of gate voltages [VN, VP]")
    vn, vp = (float(item) for item in value)
    if not (0.0 <= vn <= SUPPLY and 0.0 <= vp <= SUPPLY):
        raise DesignError(f"{where}: {name} = {value!r} lies outside 0 to {SUPPLY:g} V")
    return Setting(name, vn, vp)


def load_gain(path, data=None):
    """Gain settings in the benches' order: lowest, nominal, then the ladder."""
    path, data = read(path, data)
    where = f"{path} [gain]"
    table = _table(data, "gain", str(path), "gain")
    _refuse_unknown(table, {"lowest", "nominal", "ladder", "reason", *HELD_KEYS}, where)
    for key in ("lowest", "nominal", "ladder"):
        if key not in table:
            raise DesignError(f"{where}: missing key {key!r}")

    # The lowest gain has both devices of R_AB fully on.
    lowest = _setting(table["lowest"], "lowest", where)
    if (lowest.vn, lowest.vp) != (SUPPLY, 0.0):
        raise DesignError(f"{where}: lowest = [{lowest.vn:g}, {lowest.vp:g}] must be [{SUPPLY:g}, 0]")
    ladder = table["ladder"]
    if not isinstance(ladder, list) or not 1 <= len(ladder) <= LADDER_LIMIT:
        raise DesignError(f"{where}: ladder must hold 1 to {LADDER_LIMIT} settings")
    settings = [lowest, _setting(table["nominal"], "nominal", where)]
    settings += [_setting(value, f"ladder{step:02d}", where) for step, value in enumerate(ladder, 1)]
    return tuple(settings)


def held_step(path, data=None):
    """Ladder step at which the mismatch samples are measured at 27 C."""
    path, data = read(path, data)
    where = f"{path} [gain]"
    settings = load_gain(path, data)
    table = data["gain"]
    if "held" not in table:
        raise DesignError(f"{where}: missing key 'held'")
    return _number(table, "held", where, int, 0, len(settings) - 2)


def held_ratio(path, data=None):
    """A at the held step over A at the lowest setting, the least that the held step gives at tt."""
    path, data = read(path, data)
    table = _table(data, "gain", str(path), "gain")
    if "held_ratio" not in table:
        raise DesignError(f"{path} [gain]: missing key 'held_ratio'")
    return _number(table, "held_ratio", f"{path} [gain]", float, 1.0)


def offset_setting(path, data=None):
    """Setting whose fits give the offset between the stages, one that a mismatch sample runs."""
    path, data = read(path, data)
    where = f"{path} [gain]"
    table = _table(data, "gain", str(path), "gain")
    name = table.get("offset")
    held = held_step(path, data)
    known = ("lowest", "nominal", f"ladder{held:02d}")
    if name not in known:
        raise DesignError(f"{where}: offset = {name!r} is none of {', '.join(known)}")
    return name


# ----------------------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------------------

NEURON_PORTS = ("VDD", "VSS", "IIN", "VREF1", "VN", "VP", "VREF2", "IBIAS", "VOUT1", "VOUT2")

# device    drain  gate  source   body
RAB_DEVICES = (
    ("rab_n", "IIN", "VN", "VREF1", "VSS"),
    ("rab_p", "IIN", "VP", "VREF1", "VDD"),
)

# [neuron] key          kind   lowest  highest
NEURON_KEYS = {
    "vref1":                (float, 0.0, SUPPLY),
    "vref2":                (float, 0.0, SUPPLY),
    "wide_fingers":         (int,   0,   None),
    "narrow_fingers":       (int,   0,   None),
}
RESISTOR_KEYS = ("model", "l", "reason")


@dataclass(frozen=True)
class Resistor:
    name: str
    kind: str
    length: float       # um
    first: str
    second: str
    body: str


@dataclass(frozen=True)
class Neuron:
    stage: Stage
    vref1: float
    vref2: float
    wide_fingers: int
    narrow_fingers: int
    devices: tuple
    resistors: tuple
    settings: tuple
    held: int           # ladder step of the mismatch samples

    @property
    def step(self):
        """Normalised step d = ln K between the stages, each pair ratioed by the root of K."""
        return 2 * math.log(self.wide_fingers / self.narrow_fingers)


# Output legs of each stage in the centred output: VOUT1 takes half of each
# stage's output current and VOUT2 the whole of stage 2's.
# stage  leg      share  output
LEGS = (
    (1,      "half",  0.5,   "VOUT1"),
    (2,      "half",  0.5,   "VOUT1"),
    (2,      "full",  1.0,   "VOUT2"),
)


def legs_of(number):
    return [(name, share, output) for stage, name, share, output in LEGS if stage == number]


def _stage_copy(stage, number, input_fingers, reference_fingers, where):
    """One stage's devices on the cell's nets, the bias device left to the cell."""
    nets = {"VIN": "IIN", "VREF": "VREF2", "TAIL": f"TAIL{number}", "X1": f"X{number}1", "X2": f"X{number}2"}
    fingers = {"input": input_fingers, "reference": reference_fingers}
    devices = []
    for device in stage.devices:
        if device.name == "bias":
            continue
        terminals = {terminal: nets.get(getattr(device, terminal), getattr(device, terminal))
                     for terminal in ("drain", "gate", "source", "body")}
        if device.name != "mirror":
            devices.append(replace(device, name=f"s{number}_{device.name}",
                                   fingers=fingers.get(device.name, device.fingers), **terminals))
            continue

        # The stage's mirror is the full leg, and a half leg takes half its fingers.
        for name, share, output in legs_of(number):
            count = device.fingers * share
            if count != int(count):
                raise DesignError(f"{where}: the mirror's {device.fingers} fingers give no {name} leg of "
                                  f"{share:g} times as many; give it an even count")
            devices.append(replace(device, name=f"s{number}_{name}", fingers=int(count),
                                   **dict(terminals, drain=output)))
    return devices


def load_neuron(path, kit, data=None):
    stage = load_stage(path, kit, data)
    path, data = read(path, data)
    where = f"{path} [neuron]"
    table = _table(data, "neuron", str(path), "neuron")
    known = set(NEURON_KEYS) | {"reason", "load"} | {row[0] for row in RAB_DEVICES}
    _refuse_unknown(table, known, where)
    values = {key: _number(table, key, where, kind, lowest, highest)
              for key, (kind, lowest, highest) in NEURON_KEYS.items()}

    # Stage 1's input is the wide side of its pair and stage 2's the narrow
    # side, so that stage 1 switches at the lower V_B.
    if values["wide_fingers"] <= values["narrow_fingers"]:
        raise DesignError(f"{where}: wide_fingers = {values['wide_fingers']} must be above narrow_fingers = "
                          f"{values['narrow_fingers']}, so that stage 1 switches at a lower V_B than stage 2")

    # R_AB
    rab = [_device(table, *row, path, kit, section="neuron") for row in RAB_DEVICES]

    # output loads, one an output
    load = _table(table, "load", where, "neuron.load")
    _refuse_unknown(load, RESISTOR_KEYS, f"{where}.load")
    kind = _kit_name(load, "model", f"{where}.load", kit.resistor, "resistor name")
    length = _number(load, "l", f"{where}.load")
    resistors = tuple(Resistor(f"load{number}", kind, length, f"VOUT{number}", "VSS", "VSS") for number in (1, 2))

    bias = stage.device("bias")
    wide, narrow = values["wide_fingers"], values["narrow_fingers"]
    devices = (tuple(rab) + (bias,) + tuple(_stage_copy(stage, 1, wide, narrow, f"{path} [stage.mirror]"))
               + tuple(_stage_copy(stage, 2, narrow, wide, f"{path} [stage.mirror]")))
    return Neuron(stage=stage, devices=devices, resistors=resistors, settings=load_gain(path, data),
                  held=held_step(path, data), **values)
