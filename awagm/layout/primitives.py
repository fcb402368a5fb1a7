# ----------------------------------------------------------------------------
# primitives.py    MOS devices, taps, vias and labels in klayout.db
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import klayout.db as db

from awagm.layout import rules as r
from awagm.layout.rules import snap

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def centre(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def moved(self, dx, dy):
        return Box(snap(self.x0 + dx), snap(self.y0 + dy), snap(self.x1 + dx), snap(self.y1 + dy))

    def mirrored(self):
        return Box(self.x0, -self.y1, self.x1, -self.y0)

    def grown(self, margin):
        return Box(snap(self.x0 - margin), snap(self.y0 - margin), snap(self.x1 + margin), snap(self.y1 + margin))

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


class Drawing:

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def rect(self, spec, box):
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"empty rectangle on layer {spec}: {box}")
        self.cell.shapes(self.layer(spec)).insert(db.DBox(box.x0, box.y0, box.x1, box.y1))

    def text(self, spec, name, x, y):
        self.cell.shapes(self.layer(spec)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def square(x, y, size):
    half = size / 2
    return Box(snap(x - half), snap(y - half), snap(x + half), snap(y + half))


def spread(start, stop, size, space):
    """Centres of as many cuts of a size and spacing as fit in [start, stop], centred."""
    count = max(1, int(math.floor((stop - start + space) / (size + space) + 1e-9)))
    total = count * size + (count - 1) * space

    # Snap the first centre only and step on the grid, because snapping each
    # centre alone can pull two neighbours a grid step closer than the rule.
    first = snap(start + (stop - start - total) / 2 + size / 2)
    pitch = snap(size + space)
    return [snap(first + index * pitch) for index in range(count)]


# ----------------------------------------------------------------------------
# Vias and labels
# ----------------------------------------------------------------------------


def via1(drawing, x, y):
    """met1 to met2 via with both pads, the longer enclosure upright."""
    cut = square(x, y, r.VIA_SIZE)
    met1 = Box(snap(cut.x0 - r.MET1_VIA_ENCLOSE), snap(cut.y0 - r.MET1_VIA_END),
               snap(cut.x1 + r.MET1_VIA_ENCLOSE), snap(cut.y1 + r.MET1_VIA_END))
    met2 = Box(snap(cut.x0 - r.MET2_VIA_ENCLOSE), snap(cut.y0 - r.MET2_VIA_END),
               snap(cut.x1 + r.MET2_VIA_ENCLOSE), snap(cut.y1 + r.MET2_VIA_END))
    drawing.rect(r.VIA, cut)
    drawing.rect(r.MET1, met1)
    drawing.rect(r.MET2, met2)
    return met2


def pin(drawing, name, box, layer="met1"):
    """Pin shape and its label on metal."""
    shapes = {"met1": (r.MET1_PIN, r.MET1_LABEL), "met2": (r.MET2_PIN, r.MET2_LABEL)}
    pin_layer, label_layer = shapes[layer]
    drawing.rect(pin_layer, box)
    x, y = box.centre
    drawing.text(label_layer, name, snap(x), snap(y))
    drawing.text(pin_layer, name, snap(x), snap(y))


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------


def tap_strip(drawing, x0, x1, y, well):
    """Horizontal tap strip centred on y, strapped to a met1 rail; returns the rail."""
    height = snap(r.LICON_SIZE + 2 * r.LICON_TAP_END)
    tap = Box(snap(x0), snap(y - height / 2), snap(x1), snap(y + height / 2))
    drawing.rect(r.TAP, tap)
    drawing.rect(r.PSDM if well == "p" else r.NSDM, tap.grown(r.IMPLANT_ENCLOSE))

    # contacts along the strip
    for x in spread(tap.x0 + r.LICON_TAP_END, tap.x1 - r.LICON_TAP_END, r.LICON_SIZE, r.LICON_SPACE):
        drawing.rect(r.LICON, square(x, y, r.LICON_SIZE))
    li = Box(snap(tap.x0 + r.LICON_TAP_END - r.LI_LICON_END), snap(y - r.LICON_SIZE / 2 - r.LI_LICON_END),
             snap(tap.x1 - r.LICON_TAP_END + r.LI_LICON_END), snap(y + r.LICON_SIZE / 2 + r.LI_LICON_END))
    drawing.rect(r.LI, li)

    # rail on met1
    for x in spread(li.x0 + r.MET1_MCON_END, li.x1 - r.MET1_MCON_END, r.MCON_SIZE, r.MCON_SPACE):
        drawing.rect(r.MCON, square(x, y, r.MCON_SIZE))
    rail = Box(li.x0, snap(li.y0 - 0.04), li.x1, snap(li.y1 + 0.04))
    drawing.rect(r.MET1, rail)
    return rail


# ----------------------------------------------------------------------------
# MOS device
# ----------------------------------------------------------------------------


@dataclass
class Mos:
    name: str
    flavour: str
    width: float            # one finger, um
    length: float
    fingers: int
    pmos: bool
    lvt: bool
    terminals: dict = field(default_factory=dict)   # name -> met1 Box
    outline: Box = None
    diffusion: Box = None
    gates: list = field(default_factory=list)
    contact_rows: int = 0

    @property
    def total_width(self):
        return snap(self.width * self.fingers)

    def moved(self, dx, dy, mirror=False):
        """Copy with every recorded box mirrored in y first, then moved."""
        def place(box):
            return (box.mirrored() if mirror else box).moved(dx, dy)
        copy = Mos(self.name, self.flavour, self.width, self.length, self.fingers, self.pmos, self.lvt)
        copy.terminals = {key: place(box) for key, box in self.terminals.items()}
        copy.outline = place(self.outline)
        copy.diffusion = place(self.diffusion)
        copy.gates = [place(gate) for gate in self.gates]
        copy.contact_rows = self.contact_rows
        return copy


END_REGION   = snap(r.LICON_TO_GATE + r.LICON_SIZE + r.LICON_DIFF_END)
INNER_REGION = snap(2 * r.LICON_TO_GATE + r.LICON_SIZE)
BUS_HEIGHT   = snap(r.VIA_SIZE + 2 * r.MET1_VIA_END)
BUS_GAP      = 0.30
BAR_GAP      = 0.20
BAR_HEIGHT   = snap(r.LICON_SIZE + 2 * r.LICON_POLY_ENCLOSE)


def mos(drawing, name, flavour, width, length, fingers, pmos, lvt):
    """Draw a multi-finger MOS device with its diffusion bottom-left at the origin.

    Gates join in a poly bar above the diffusion with its contact on the left.
    Even contact columns are the source and strap down to a met1 bus below,
    odd columns are the drain and strap up to a met1 bus above the bar. Both
    buses span the whole diffusion so that a via fits on a single finger.
    """
    if fingers < 1:
        raise ValueError(f"{name}: finger count {fingers} must be at least 1")
    if width < snap(r.LICON_SIZE + 2 * r.LICON_DIFF_END):
        raise ValueError(f"{name}: finger width {width} um is too narrow for a contact")
    if length < 0.15:
        raise ValueError(f"{name}: length {length} um is below the poly width")
    width = snap(width)
    length = snap(length)
    device = Mos(name, flavour, width, length, fingers, pmos, lvt)

    # diffusion
    pitch = snap(length + INNER_REGION)
    span = snap(2 * END_REGION + fingers * length + (fingers - 1) * INNER_REGION)
    diffusion = Box(0, 0, span, width)
    drawing.rect(r.DIFF, diffusion)
    drawing.rect(r.PSDM if pmos else r.NSDM, diffusion.grown(r.IMPLANT_ENCLOSE))
    if lvt:
        drawing.rect(r.LVTN, diffusion.grown(r.LVTN_ENCLOSE_GATE))
    device.diffusion = diffusion

    # gates and poly bar
    bar_y0 = snap(width + BAR_GAP)
    bar_y1 = snap(bar_y0 + BAR_HEIGHT)
    for index in range(fingers):
        x0 = snap(END_REGION + index * pitch)
        gate = Box(x0, snap(-r.POLY_ENDCAP), snap(x0 + length), bar_y1)
        drawing.rect(r.POLY, gate)
        device.gates.append(Box(x0, 0, snap(x0 + length), width))

    # gate contact left of the diffusion
    licon = Box(snap(-r.POLY_LICON_TO_DIFF - r.LICON_SIZE), snap(bar_y0 + r.LICON_POLY_ENCLOSE),
                snap(-r.POLY_LICON_TO_DIFF), snap(bar_y0 + r.LICON_POLY_ENCLOSE + r.LICON_SIZE))
    pad = Box(snap(licon.x0 - r.LICON_POLY_END), bar_y0, snap(licon.x1 + r.LICON_POLY_END), bar_y1)
    drawing.rect(r.POLY, Box(pad.x0, bar_y0, device.gates[-1].x1, bar_y1))
    drawing.rect(r.LICON, licon)
    drawing.rect(r.NPC, licon.grown(r.NPC_ENCLOSE_LICON))
    drawing.rect(r.LI, Box(licon.x0, snap(licon.y0 - r.LI_LICON_END), licon.x1, snap(licon.y1 + r.LI_LICON_END)))
    drawing.rect(r.MCON, licon)
    gate_pad = Box(snap(licon.x0 - r.MET1_MCON_END), snap(licon.y0 - r.MET1_VIA_END),
                   snap(licon.x1 + r.MET1_MCON_END), snap(licon.y1 + r.MET1_VIA_END))
    drawing.rect(r.MET1, gate_pad)
    device.terminals["G"] = gate_pad

    # contact columns
    rows = spread(r.LICON_DIFF_END, width - r.LICON_DIFF_END, r.LICON_SIZE, r.LICON_SPACE)
    device.contact_rows = len(rows)
    li_y0 = snap(rows[0] - r.LICON_SIZE / 2 - r.LI_LICON_END)
    li_y1 = snap(rows[-1] + r.LICON_SIZE / 2 + r.LI_LICON_END)
    cuts = spread(li_y0, li_y1, r.MCON_SIZE, r.MCON_SPACE)
    source_bus_y1 = snap(-BUS_GAP)
    source_bus_y0 = snap(source_bus_y1 - BUS_HEIGHT)
    drain_bus_y0 = snap(max(bar_y1, gate_pad.y1) + BAR_GAP)
    drain_bus_y1 = snap(drain_bus_y0 + BUS_HEIGHT)
    columns = {"S": [], "D": []}
    for column in range(fingers + 1):
        x0 = snap(END_REGION + column * pitch - r.LICON_TO_GATE - r.LICON_SIZE)
        x1 = snap(x0 + r.LICON_SIZE)
        for y in rows:
            drawing.rect(r.LICON, Box(x0, snap(y - r.LICON_SIZE / 2), x1, snap(y + r.LICON_SIZE / 2)))
        drawing.rect(r.LI, Box(x0, li_y0, x1, li_y1))
        for y in cuts:
            drawing.rect(r.MCON, Box(x0, snap(y - r.MCON_SIZE / 2), x1, snap(y + r.MCON_SIZE / 2)))
        strap_x0 = snap(x0 - r.MET1_MCON_ENCLOSE)
        strap_x1 = snap(x1 + r.MET1_MCON_ENCLOSE)
        cut_y0 = snap(cuts[0] - r.MCON_SIZE / 2 - r.MET1_MCON_END)
        cut_y1 = snap(cuts[-1] + r.MCON_SIZE / 2 + r.MET1_MCON_END)
        if column % 2 == 0:
            drawing.rect(r.MET1, Box(strap_x0, source_bus_y0, strap_x1, cut_y1))
            columns["S"].append((strap_x0, strap_x1))
        else:
            drawing.rect(r.MET1, Box(strap_x0, cut_y0, strap_x1, drain_bus_y1))
            columns["D"].append((strap_x0, strap_x1))

    # source and drain buses
    left = min(columns["S"][0][0], columns["D"][0][0])
    right = max(columns["S"][-1][1], columns["D"][-1][1])
    source = Box(left, source_bus_y0, right, source_bus_y1)
    drain = Box(left, drain_bus_y0, right, drain_bus_y1)
    drawing.rect(r.MET1, source)
    drawing.rect(r.MET1, drain)
    device.terminals["S"] = source
    device.terminals["D"] = drain

    # outline with implants and threshold layers
    outline = Box(gate_pad.x0, source_bus_y0, max(span, drain.x1), drain_bus_y1)
    implant = diffusion.grown(r.IMPLANT_ENCLOSE)
    device.outline = outline.union(implant)
    return device
