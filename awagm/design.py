# ----------------------------------------------------------------------------
# design.py    sizing input and topology of the sigmoid stage
# ----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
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
    devices: tuple

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise DesignError(f"the stage has no device {name!r}")


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------


def _number(table, key, where, kind=float):
    if key not in table:
        raise DesignError(f"{where}: missing key {key!r}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: {key} = {value!r} is not a number")
    if kind is int and int(value) != value:
        raise DesignError(f"{where}: {key} = {value!r} is not a whole number")
    if not value > 0:
        raise DesignError(f"{where}: {key} = {value!r} must be positive")
    return kind(value)


def load_stage(path, kit):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no design file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from error
    if "stage" not in data:
        raise DesignError(f"{path}: no [stage] table")
    table = data["stage"]

    # devices
    devices = []
    for name, drain, gate, source, body in STAGE_DEVICES:
        where = f"{path} [stage.{name}]"
        if name not in table:
            raise DesignError(f"{path}: no [stage.{name}] table")
        entry = table[name]
        flavour = entry.get("flavour")
        try:
            kit.model(flavour)
        except kits.KitError as error:
            raise DesignError(f"{where}: {error}") from error
        device = Device(name, flavour,
                        _number(entry, "w", where), _number(entry, "l", where),
                        _number(entry, "fingers", where, int),
                        drain, gate, source, body)
        if device.width < kits.MINIMUM_WIDTH[flavour] or device.length < kits.MINIMUM_LENGTH[flavour]:
            raise DesignError(f"{where}: {flavour} of w = {device.width} um, l = {device.length} um has no model")
        if kit.is_pmos(flavour) != (body == "VDD"):
            raise DesignError(f"{where}: {flavour} does not fit a device whose body is {body}")
        devices.append(device)

    # tail ratio by fingers
    stage = Stage(_number(table, "vref", f"{path} [stage]"), _number(table, "ibias", f"{path} [stage]"),
                  _number(table, "tail_units", f"{path} [stage]", int), tuple(devices))
    bias, tail = stage.device("bias"), stage.device("tail")
    if (tail.width, tail.length, tail.flavour) != (bias.width, bias.length, bias.flavour):
        raise DesignError(f"{path}: the tail's fingers must equal the bias device's finger")
    if tail.fingers != stage.tail_units * bias.fingers:
        raise DesignError(f"{path}: tail has {tail.fingers} fingers, "
                          f"tail_units {stage.tail_units} times the bias device's {bias.fingers}")
    return stage
