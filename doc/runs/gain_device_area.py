# ----------------------------------------------------------------------------
# gain_device_area.py    area of the gain devices against the step
# ----------------------------------------------------------------------------

import copy
import math
import sys
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))

from awagm import kit, operating, size, tables
from matching_split import kit_mismatch

DESIGN          = Path("design/sigmoid_neuron.toml")
CORNERS         = ("tt", "ss_cold", "ff_hot")
HEADROOM_CORNER = "ss_cold"
TARGETS         = (0.003, 0.005)     # transistor part of the step, 1 sigma
TRIED           = (4.0, 5.0, 6.0, 8.0)
SOURCE_GMID     = 8.0                # B2's PMOS mirror, so that its legs fit under the top of VOUT
BISECTIONS      = 50
PASSES          = 20                 # fixed-point passes of a node voltage
REFITS          = 6                  # passes of the stored length a unit is looked up at


class AreaError(Exception):
    pass


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

design = tomllib.loads(DESIGN.read_text())
stage = copy.deepcopy(design["stage"])
corners = tables.read_corners()
sized = size.size_stage(stage, "stage", corners[size.SIZING_CORNER]["vdd"], tables.TABLES)
step = size.size_step(copy.deepcopy(design["neuron"]), stage, "neuron")

VREF      = design["neuron"]["vref2"]
TAIL      = stage["tail_units"] * stage["ibias"]                      # A, It
TAIL_GMID = sized["bias"]["gm_id"]
VOUT_TOP  = stage["vout_top"]                                         # V at ss_cold
PAIR_W    = step["narrow"] * stage["input"]["w"]                      # um, the pair's narrow side
PAIR_L    = stage["input"]["l"]

mismatch = kit_mismatch(Path(kit.load().models))


def threshold_coefficient(flavour):
    """Threshold mismatch coefficient in V*um."""
    return mismatch[f"sw_mm_vth0_sky130_fd_pr__{flavour}"]


# ----------------------------------------------------------------------------
# Structures
# ----------------------------------------------------------------------------

# A member's weight is its share of the step VOUT1 - VOUT2 over S at full
# input, where each input-side branch carries It and the other branch none.

@dataclass(frozen=True)
class Mirror:
    """A diode and its copies, built of one finger in both stages."""
    name: str
    unit: str           # finger shared with the other stage's like mirror
    flavour: str
    gm_id: float        # 1/V at tt, diode current at balance
    current: float      # A through the diode at full input
    balance: float      # A through the diode at balance
    members: tuple      # (device, weight in the step, current at full input over It)


@dataclass(frozen=True)
class Structure:
    name: str
    pair: str           # flavour of the input pair
    output: str         # "pmos leg", "nmos leg to vdd" or "second mirror"
    gm_id: float        # tried gm/ID of the loads and legs
    mirrors: tuple


def tails(flavour):
    return tuple(Mirror(f"s{number}_tail", "tail", flavour, TAIL_GMID, TAIL, TAIL, ((f"s{number}_tail", 0.5, 1.0),))
                 for number in (1, 2))


def loads(flavour, gm_id, stage_1, stage_2):
    return (Mirror("s1_load", "load", flavour, gm_id, TAIL, TAIL / 2, stage_1),
            Mirror("s2_load", "load", flavour, gm_id, TAIL, TAIL / 2, stage_2))


def direct(name, pair, tail, load, output, gm_id):
    """The input-side diode mirrored into a half leg of VOUT1 in both stages and a full leg of VOUT2 in stage 2."""
    return Structure(name, pair, output, gm_id, tails(tail) + loads(
        load, gm_id,
        (("s1_load", 0.5, 1.0), ("s1_half", 0.5, 0.5)),
        (("s2_load", 0.5, 1.0), ("s2_half", 0.5, 0.5), ("s2_full", 1.0, 1.0))))


def turned(name, pair, gm_id):
    """Each NMOS leg sinks from a PMOS diode, whose legs source into the loads to VSS."""
    return Structure(name, pair, "second mirror", gm_id, tails("pfet_01v8") + loads(
        "nfet_01v8", gm_id,
        (("s1_load", 0.5, 1.0), ("s1_sink", 0.5, 0.5)),
        (("s2_load", 0.5, 1.0), ("s2_sink", 0.5, 1.0))) + (
        Mirror("s1_source", "source", "pfet_01v8", SOURCE_GMID, TAIL / 2, TAIL / 4,
               (("s1_source", 0.5, 0.5), ("s1_half", 0.5, 0.5))),
        Mirror("s2_source", "source", "pfet_01v8", SOURCE_GMID, TAIL, TAIL / 2,
               (("s2_source", 0.5, 1.0), ("s2_half", 0.5, 0.5), ("s2_full", 1.0, 1.0)))))


STRUCTURES = (
    [direct("A", "nfet_01v8_lvt", "nfet_01v8", "pfet_01v8_lvt", "pmos leg", gm_id) for gm_id in TRIED]
    + [direct("B1", pair, "pfet_01v8", "nfet_01v8", "nmos leg to vdd", gm_id)
       for pair in ("pfet_01v8_lvt", "pfet_01v8") for gm_id in TRIED]
    + [turned("B2", "pfet_01v8_lvt", gm_id) for gm_id in TRIED]
)


# ----------------------------------------------------------------------------
# Bias from the tables
# ----------------------------------------------------------------------------


def gate_for(flavour, corner, current, width, length, vds=None, vsb=0.0):
    """VGS at which a width carries a current, diode-connected when vds is None."""
    def carried(gate):
        drain = gate if vds is None else vds
        return tables.lookup(flavour, corner, "id", gate, drain, vsb, length) * width

    low, high = float(tables.VGS[0]), float(tables.VGS[-1])
    if carried(high) < current:
        raise AreaError(f"{flavour} at {corner}: {width:.3g} um at l={length:g} does not carry "
                        f"{current:.3g} A below vgs={high:g}")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if carried(middle) < current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def nearest(flavour, length):
    return min(tables.lengths(flavour), key=lambda stored: abs(math.log(stored / length)))


# A mirror keeps the W/L that the tried gm/ID gives at tt, and each corner
# takes the diode's gm/ID at its full-input current from the tables at that
# W/L. A unit longer than the longest stored length is looked up at it.
@lru_cache(maxsize=None)
def mirror_bias(mirror, length):
    """W/L of a device carrying It, and the diode's VGS and gm/ID at full input at each corner."""
    gate = size.diode_gate({"flavour": mirror.flavour, "l": length}, mirror.gm_id, tables.TABLES)
    width = mirror.balance / tables.lookup(mirror.flavour, size.SIZING_CORNER, "id", gate, gate, 0.0, length)

    found = {}
    for corner in CORNERS:
        gate = gate_for(mirror.flavour, corner, mirror.current, width, length)
        found[corner] = (gate, tables.lookup(mirror.flavour, corner, "gm_id", gate, gate, 0.0, length))
    return width / length * TAIL / mirror.current, found


# ----------------------------------------------------------------------------
# Area against the step
# ----------------------------------------------------------------------------


def coefficients(mirror, gm_id):
    """C and M of a mirror: its step variance is C over the unit area, its area M units."""
    spread = gm_id * threshold_coefficient(mirror.flavour)
    power = sum((weight * spread) ** 2 / share for _, weight, share in mirror.members)
    return power, sum(share for _, _, share in mirror.members)


def unit_terms(structure, lengths, corner):
    """C and M of each finger unit, summed over the mirrors built of it."""
    terms = {}
    for mirror in structure.mirrors:
        gm_id = mirror_bias(mirror, lengths[mirror.unit])[1][corner][1]
        power, count = coefficients(mirror, gm_id)
        old = terms.get(mirror.unit, (0.0, 0.0))
        terms[mirror.unit] = (old[0] + power, old[1] + count)
    return terms


def step_sigma(structure, units, lengths):
    """Transistor part of the step at each corner, 1 sigma, for given unit areas in um^2."""
    return {corner: math.sqrt(sum(power / units[unit]
                                  for unit, (power, _) in unit_terms(structure, lengths, corner).items()))
            for corner in CORNERS}


def allocate(structure, target):
    """Area of a device carrying It, by unit, at the least total area whose step meets the target at every corner."""
    flavours = {mirror.unit: mirror.flavour for mirror in structure.mirrors}
    lengths = {unit: max(tables.lengths(flavour)) for unit, flavour in flavours.items()}
    for _ in range(REFITS):

        # Split the area at the corner that asks the most, each unit in
        # proportion to the root of its C over M, which makes the total least.
        best = None
        for corner in CORNERS:
            terms = unit_terms(structure, lengths, corner)
            total = sum(math.sqrt(power * count) for power, count in terms.values())
            if best is None or total > best[0]:
                best = (total, terms)
        total, terms = best
        units = {unit: math.sqrt(power / count) * total / target ** 2 for unit, (power, count) in terms.items()}

        # grow every unit until no corner exceeds the target
        sigmas = step_sigma(structure, units, lengths)
        corner = max(sigmas, key=sigmas.get)
        scale = (sigmas[corner] / target) ** 2
        units = {unit: scale * area for unit, area in units.items()}

        # look each unit up at the stored length nearest its own
        refit = {}
        for mirror in structure.mirrors:
            aspect = mirror_bias(mirror, lengths[mirror.unit])[0]
            refit[mirror.unit] = nearest(mirror.flavour, math.sqrt(units[mirror.unit] / aspect))
        if refit == lengths:
            break
        lengths = refit
    else:
        raise AreaError(f"{structure.name} at gm/ID {structure.gm_id:g}: lookup lengths did not settle "
                        f"in {REFITS} passes")

    total = sum(share * units[mirror.unit] for mirror in structure.mirrors for _, _, share in mirror.members)
    return units, total, lengths, corner


# ----------------------------------------------------------------------------
# Headroom at ss_cold, branch at It
# ----------------------------------------------------------------------------


def margin(device, vds, gm_id):
    return device, vds - operating.saturation_voltage(gm_id) - operating.HEADROOM


def headroom(structure, lengths):
    """Margin of every device of the stack, least first, and the highest VOUT top its legs allow."""
    corner = HEADROOM_CORNER
    vdd = corners[corner]["vdd"]
    bias = {mirror.name: mirror_bias(mirror, lengths[mirror.unit])[1][corner] for mirror in structure.mirrors}

    # Both stages stack the same devices at the same densities, so stage 2 stands for both.
    _, tail_gmid = bias["s2_tail"]
    load, load_gmid = bias["s2_load"]
    pair = structure.pair

    # The pair's narrow side carries It with its gate at VREF2, as stage 1's
    # reference does at the bottom of the input range.

    # NMOS pair on a tail to VSS, its body on VSS
    if pair.startswith("nfet"):
        drain = vdd - load
        source = VREF / 2
        for _ in range(PASSES):
            source = VREF - gate_for(pair, corner, TAIL, PAIR_W, PAIR_L, drain - source, source)
        tail_vds = source
        pair_vds = drain - source
        pair_gmid = tables.lookup(pair, corner, "gm_id", VREF - source, pair_vds, source, PAIR_L)

    # PMOS pair on a tail from VDD, its well on its source
    else:
        source = (VREF + vdd) / 2
        for _ in range(PASSES):
            source = VREF + gate_for(pair, corner, TAIL, PAIR_W, PAIR_L, source - load)
        tail_vds = vdd - source
        pair_vds = source - load
        pair_gmid = tables.lookup(pair, corner, "gm_id", source - VREF, pair_vds, 0.0, PAIR_L)
    found = [margin("tail", tail_vds, tail_gmid), margin("pair", pair_vds, pair_gmid),
             margin("load", load, load_gmid)]

    # output legs, with the top of VOUT across the load
    if structure.output == "second mirror":
        source_gate, leg_gmid = bias["s2_source"]
        found += [margin("sink", vdd - source_gate, load_gmid), margin("source", source_gate, leg_gmid)]
    else:
        leg_gmid = load_gmid
    found.append(margin("leg", vdd - VOUT_TOP, leg_gmid))
    top = vdd - operating.saturation_voltage(leg_gmid) - operating.HEADROOM
    return sorted(found, key=lambda entry: entry[1]), top, load_gmid


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

HEADINGS = (
    f"{'':<3} {'':<14} {'gm/ID of loads':>14} {'area at 0.3 %, um^2':>26} {'total, um^2':>19} {'area':<8} "
    f"{'least margin':>15}  {'':<4} {'VOUT':>5}",
    f"{'':<3} {'pair':<14} {'tried':>6} {'at It':>7} {'tail':>8} {'load':>8} {'source':>8} {'0.3 %':>9} "
    f"{'0.5 %':>9} {'set by':<8} {'mV':>6} {'device':<8} {'fits':<4} {'top':>5}",
)


def row(structure):
    units, total, lengths, corner = allocate(structure, TARGETS[0])
    wider = allocate(structure, TARGETS[1])[1]
    margins, top, load_gmid = headroom(structure, lengths)
    device, least = margins[0]
    source = f"{units['source']:8.0f}" if "source" in units else f"{'-':>8}"
    return (f"{structure.name:<3} {structure.pair:<14} {structure.gm_id:6.1f} {load_gmid:7.2f} "
            f"{units['tail']:8.0f} {units['load']:8.0f} {source} {total:9.0f} {wider:9.0f} {corner:<8} "
            f"{1e3 * least:6.0f} {device:<8} {'yes' if least >= 0 else 'no':<4} {top:5.2f}")


def main():
    print(f"The step's transistor part is held at each target at 1 sigma over {', '.join(CORNERS)}.")
    print(f"Headroom is at {HEADROOM_CORNER} with the branch at {1e6 * TAIL:g} uA and VOUT top at {VOUT_TOP:g} V.")
    print("The loads' gm/ID is tried at tt at balance and shown at It at ss_cold.")
    print("An area is that of one device carrying It, and a device's area follows its current.\n")
    print("A   nfet_01v8_lvt pair, nfet_01v8 tails, pfet_01v8_lvt loads and legs into resistors to VSS")
    print("B1  PMOS pair, pfet_01v8 tails, nfet_01v8 loads and legs into resistors to VDD")
    print(f"B2  PMOS pair, pfet_01v8 tails, nfet_01v8 loads and sinks, pfet_01v8 mirror at gm/ID {SOURCE_GMID:g} "
          f"into resistors to VSS\n")
    print("\n".join(HEADINGS))
    for structure in STRUCTURES:
        print(row(structure), flush=True)


if __name__ == "__main__":
    main()
