# ----------------------------------------------------------------------------
# operating.py    operating points and headroom from the tables
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from scipy.optimize import brentq

from awagm import design, tables
from awagm import kit as kits
from awagm.neuron import well_bias

# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

HEADROOM   = 0.050     # V, above 2/(gm/ID)
SWING      = 4.6       # n*UT each side of VREF2, where a branch carries 99 % of its tail
SETTLED    = 1e-7      # V, last change of the branch nodes
ITERATIONS = 30
TOLERANCE  = 1e-9      # V, of each root
STAGES     = (1, 2)

# R_AB works in triode as a resistor, so the headroom check leaves it out.
RESISTIVE  = ("rab_n", "rab_p")


class OperatingError(Exception):
    pass


def saturation_voltage(gm_id):
    # 2/(gm/ID) stands for VDSsat throughout: 2*n*UT in weak inversion and
    # VGS - Vth in strong inversion.
    return 2 / gm_id


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Point:
    """Operating point of one device, whole width, PMOS in magnitudes."""
    name: str
    flavour: str
    vgs: float          # V
    vds: float          # V
    vsb: float          # V
    id: float           # A
    gm: float           # S
    gds: float          # S
    gmb: float          # S
    thermal: float      # A^2/Hz
    flicker: float      # A^2/Hz at 1 Hz

    @property
    def gm_id(self):
        if self.id <= 0:
            raise OperatingError(f"{self.name}: gm/ID is not defined at ID = {self.id:.3g} A")
        return self.gm / self.id

    @property
    def vdsat(self):
        return saturation_voltage(self.gm_id)


@dataclass(frozen=True)
class Cell:
    """Operating point of the whole neuron at one corner and V_B."""
    corner: str
    vb: float           # V, node B
    vdd: float          # V
    temperature: float  # degC
    load: float         # ohm, each output
    nodes: dict         # net -> V
    points: dict        # device name -> Point
    iin: float = None   # A, into IIN, when R_AB is solved

    def tail(self, stage):
        return self.points[f"s{stage}_tail"].id


@dataclass(frozen=True)
class Margin:
    device: str
    corner: str
    vb: float           # V
    vds: float          # V
    gm_id: float        # 1/V

    @property
    def required(self):
        return saturation_voltage(self.gm_id) + HEADROOM

    @property
    def margin(self):
        return self.vds - self.required


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------


def table(flavour, corner, root=tables.TABLES):
    loaded = tables.load(flavour, corner, root)
    kit = str(loaded.data["kit"]) if "kit" in loaded.data else "no kit"
    if kit not in kits.SUPPORTED:
        raise OperatingError(f"{loaded.path} was built for {kit!r}; awagm knows only {', '.join(kits.SUPPORTED)}")
    return loaded


def current(device, corner, vgs, vds, vsb, root=tables.TABLES):
    # The tables hold a 1 um finger and the kit bins its models by width, so
    # scaling by total width misjudges fingers of other widths by up to 1.6 times.
    per_width = table(device.flavour, corner, root).point("id", vgs, vds, vsb, device.length)
    return per_width * device.total_width


def point(device, corner, vgs, vds, vsb, root=tables.TABLES):
    loaded = table(device.flavour, corner, root)
    values = {quantity: loaded.point(quantity, vgs, vds, vsb, device.length) * device.total_width
              for quantity in ("id", "gm", "gds", "gmb")}

    # The noise grid starts at VDS = 0, and the channel is symmetric, so a
    # drain below its source is looked up with the two swapped. A well tied to
    # the named source then sits a few mV forward of the swapped one, and the
    # tables, which start at VSB = 0, take that as none.
    if vds < 0:
        vgs, vds, vsb = vgs - vds, -vds, max(vsb + vds, 0.0)
    for quantity in ("thermal", "flicker"):
        values[quantity] = loaded.point(quantity, vgs, vds, vsb, device.length) * device.total_width
    return values


def resistance(load, corner):
    """Output load in ohm, one number or a number a corner."""
    value = load.get(corner) if isinstance(load, dict) else load
    if value is None:
        raise OperatingError(f"no load resistance for corner {corner}; given for {', '.join(load)}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise OperatingError(f"load resistance {value!r} at {corner} is not a positive number")
    return float(value)


# ----------------------------------------------------------------------------
# Solves
# ----------------------------------------------------------------------------


def root_of(function, low, high, what):
    try:
        return brentq(function, low, high, xtol=TOLERANCE)
    except ValueError:
        raise OperatingError(f"{what} has no solution between {low:.3f} and {high:.3f} V") from None


def diode_voltage(device, corner, drain_current, root=tables.TABLES):
    """VGS at which a diode-connected device carries a current."""
    return root_of(lambda vgs: current(device, corner, vgs, vgs, 0.0, root) - drain_current,
                   0.0, tables.VGS[-1], f"{device.name} at {corner} carrying {drain_current:.3g} A")


def tail_node(devices, corner, vb, vref, vgs_bias, drains, root=tables.TABLES):
    """Tail node at which the pair's two currents add up to the tail's."""
    tail, pair_input, reference = devices["tail"], devices["input"], devices["reference"]

    def excess(node):
        return (current(pair_input, corner, vb - node, drains[0] - node, node, root)
                + current(reference, corner, vref - node, drains[1] - node, node, root)
                - current(tail, corner, vgs_bias, node, 0.0, root))

    return root_of(excess, 0.0, min(vb, vref), f"tail node of {tail.name} at {corner}, V_B = {vb:.4f} V")


def output_voltage(legs, corner, load, vdd, what, root=tables.TABLES):
    """VOUT at which the output legs' currents, each (device, VSG), meet the load."""
    def excess(vout):
        return vout - load * sum(current(leg, corner, vsg, vdd - vout, 0.0, root) for leg, vsg in legs)

    return root_of(excess, 0.0, vdd, f"{what} at {corner}")


def full_output(neuron, cell, root=tables.TABLES):
    """VOUT2's current with stage 2's whole tail current in its input branch."""
    load, leg = device_of(neuron, "s2_load"), device_of(neuron, "s2_full")
    vsg = diode_voltage(load, cell.corner, cell.tail(2), root)
    vout = output_voltage([(leg, vsg)], cell.corner, cell.load, cell.vdd, "VOUT2", root)
    return vout / cell.load


def device_of(neuron, name):
    for device in neuron.devices:
        if device.name == name:
            return device
    raise OperatingError(f"the neuron has no device {name!r}")


def stage_points(neuron, stage, corner, vb, vgs_bias, vdd, root=tables.TABLES):
    """Branch nodes and operating points of one stage, its output legs left to the outputs."""
    names = ("tail", "input", "reference", "load", "load_ref")
    devices = {name: device_of(neuron, f"s{stage}_{name}") for name in names}
    vref = neuron.vref2

    # branch nodes, iterated because the pair's currents depend on their drains
    drains = (vdd / 2, vdd / 2)
    for _ in range(ITERATIONS):
        node = tail_node(devices, corner, vb, vref, vgs_bias, drains, root)
        branches = (current(devices["input"], corner, vb - node, drains[0] - node, node, root),
                    current(devices["reference"], corner, vref - node, drains[1] - node, node, root))
        settled = (vdd - diode_voltage(devices["load"], corner, branches[0], root),
                   vdd - diode_voltage(devices["load_ref"], corner, branches[1], root))
        change = max(abs(new - old) for new, old in zip(settled, drains))
        drains = settled
        if change < SETTLED:
            break
    else:
        raise OperatingError(f"stage {stage} at {corner}: branch nodes did not settle at V_B = {vb:.4f} V")
    node = tail_node(devices, corner, vb, vref, vgs_bias, drains, root)

    # device        VGS               VDS                VSB
    biases = {
        "tail":      (vgs_bias,         node,              0.0),
        "input":     (vb - node,        drains[0] - node,  node),
        "reference": (vref - node,      drains[1] - node,  node),
        "load":      (vdd - drains[0],  vdd - drains[0],   0.0),
        "load_ref":  (vdd - drains[1],  vdd - drains[1],   0.0),
    }
    points = {devices[name].name: Point(devices[name].name, devices[name].flavour, *bias,
                                        **point(devices[name], corner, *bias, root))
              for name, bias in biases.items()}
    nodes = {f"TAIL{stage}": node, f"X{stage}1": drains[0], f"X{stage}2": drains[1]}
    return nodes, points


def output_points(neuron, corner, nodes, load, vdd, root=tables.TABLES):
    """Each output's voltage and the operating points of the legs that drive it."""
    legs = {}
    for stage, name, _, output in design.LEGS:
        leg = device_of(neuron, f"s{stage}_{name}")
        legs.setdefault(output, []).append((leg, vdd - nodes[f"X{stage}1"]))

    voltages, points = {}, {}
    for output, driven in legs.items():
        vout = voltages[output] = output_voltage(driven, corner, load, vdd, output, root)
        for leg, vsg in driven:
            bias = (vsg, vdd - vout, 0.0)
            points[leg.name] = Point(leg.name, leg.flavour, *bias, **point(leg, corner, *bias, root))
    return voltages, points


def rab_points(neuron, setting, corner, vb, vdd, root=tables.TABLES):
    """R_AB's two devices between node B and VREF1, and the current they carry."""
    vref1 = neuron.vref1
    nmos, pmos = device_of(neuron, "rab_n"), device_of(neuron, "rab_p")

    # Both sources sit on VREF1, the PMOS's in magnitudes below its well.
    # device   VGS                  VDS          VSB
    biases = {
        nmos:  (setting.vn - vref1,  vb - vref1,  vref1),
        pmos:  (vref1 - setting.vp,  vref1 - vb,  well_bias(pmos, vdd, vref1)),
    }
    points = {device.name: Point(device.name, device.flavour, *bias, **point(device, corner, *bias, root))
              for device, bias in biases.items()}

    # current from B into VREF1
    iin = points["rab_n"].id - points["rab_p"].id
    return points, iin


def solve(neuron, corner, vb, load, setting=None, root=tables.TABLES):
    """Every device's operating point at a corner and a voltage on node B."""
    load = resistance(load, corner)
    bias = device_of(neuron, "bias")
    loaded = table(bias.flavour, corner, root)
    vdd = loaded.vdd

    # bias diode
    vgs_bias = diode_voltage(bias, corner, neuron.stage.ibias, root)
    points = {"bias": Point("bias", bias.flavour, vgs_bias, vgs_bias, 0.0,
                            **point(bias, corner, vgs_bias, vgs_bias, 0.0, root))}
    nodes = {"IBIAS": vgs_bias, "IIN": vb}

    # stages and outputs
    for stage in STAGES:
        stage_nodes, stage_devices = stage_points(neuron, stage, corner, vb, vgs_bias, vdd, root)
        nodes.update(stage_nodes)
        points.update(stage_devices)
    output_nodes, leg_points = output_points(neuron, corner, nodes, load, vdd, root)
    nodes.update(output_nodes)
    points.update(leg_points)

    # R_AB at a gain setting
    iin = None
    if setting is not None:
        rab, iin = rab_points(neuron, setting, corner, vb, vdd, root)
        points.update(rab)
    return Cell(corner, vb, vdd, loaded.temperature, load, nodes, points, iin)


# ----------------------------------------------------------------------------
# Swing
# ----------------------------------------------------------------------------


def pair_slope(neuron, corner, load, root=tables.TABLES):
    """n*UT of the pair, 1/(gm/ID) of stage 1's input device at balance."""
    cell = solve(neuron, corner, neuron.vref2, load, root=root)
    return 1 / cell.points["s1_input"].gm_id


def swing(neuron, corner, load, root=tables.TABLES):
    """V_B at the low end, at balance and at the high end of the swing."""
    slope = pair_slope(neuron, corner, load, root)
    return (neuron.vref2 - SWING * slope, neuron.vref2, neuron.vref2 + SWING * slope)


# ----------------------------------------------------------------------------
# Headroom
# ----------------------------------------------------------------------------


def judge(entry):
    if not entry.margin >= 0:
        raise OperatingError(f"{entry.device} at {entry.corner}, V_B = {entry.vb:.4f} V: "
                             f"VDS = {1e3 * entry.vds:.1f} mV, needs {1e3 * entry.required:.1f} mV "
                             f"(2/(gm/ID) + {1e3 * HEADROOM:.0f} mV)")
    return entry


def headroom(device, corner, vb, vds, gm_id):
    """Margin of one device, refused when its VDS is short."""
    return judge(Margin(device, corner, vb, vds, gm_id))


def least(entries):
    entries = list(entries)
    if not entries:
        raise OperatingError("no device margin to judge")
    return min(entries, key=lambda entry: entry.margin)


def margins(cell, neuron):
    """Headroom margin of every transistor of a cell, unjudged."""

    # Leave out diodes, because VDS = VGS holds them in saturation at any
    # current, while 2/(gm/ID) overstates VDSsat once a branch is nearly off.
    diodes = {device.name for device in neuron.devices if device.drain == device.gate}
    return [Margin(name, cell.corner, cell.vb, entry.vds, entry.gm_id)
            for name, entry in cell.points.items() if name not in RESISTIVE and name not in diodes]


def check_headroom(neuron, corners, load, root=tables.TABLES):
    """Least margin over the swing at every corner; a device short of it fails."""
    found = []
    for corner in corners:
        for vb in swing(neuron, corner, load, root):
            found += margins(solve(neuron, corner, vb, load, root=root), neuron)
    return judge(least(found))
