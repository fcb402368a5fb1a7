# ----------------------------------------------------------------------------
# primitives.py    MOS devices, taps, vias and labels in klayout.db
# ----------------------------------------------------------------------------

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
    count = max(1, r.whole_steps(stop - start + space, size + space))
    total = count * size + (count - 1) * space

    # Snap the first centre only and step on the grid, because snapping each
    # centre alone can pull two neighbours a grid step closer than the rule.
    first = snap(start + (stop - start - total) / 2 + size / 2)
    pitch = snap(size + space)
    return [snap(first + index * pitch) for index in range(count)]


# ----------------------------------------------------------------------------
# Vias and labels
# ----------------------------------------------------------------------------

VIA_MET1_WIDTH  = snap(r.VIA_SIZE + 2 * r.MET1_VIA_ENCLOSE)
VIA_MET1_LENGTH = snap(r.VIA_SIZE + 2 * r.MET1_VIA_END)
VIA_MET2_WIDTH  = snap(r.VIA_SIZE + 2 * r.MET2_VIA_ENCLOSE)
VIA_MET2_LENGTH = snap(r.VIA_SIZE + 2 * r.MET2_VIA_END)


def check_via_pads(met1_width, met1_length, met2_width, met2_length):
    """A via1 pad standing alone keeps the least metal area."""
    r.require(met1_width * met1_length, r.MET1_AREA, "m1.6", "area of the met1 pad of a via1")
    r.require(met2_width * met2_length, r.MET2_AREA, "m2.6", "area of the met2 pad of a via1")


check_via_pads(VIA_MET1_WIDTH, VIA_MET1_LENGTH, VIA_MET2_WIDTH, VIA_MET2_LENGTH)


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

TAP_HEIGHT = snap(r.LICON_SIZE + 2 * r.LICON_TAP_END)


def check_tap(tap_height):
    """Implant over a tap strip."""
    r.require(tap_height + 2 * r.IMPLANT_ENCLOSE, r.IMPLANT_WIDTH, "nsd.1 and psd.1", "implant height over a tap strip")


check_tap(TAP_HEIGHT)


def tap_strip(drawing, x0, x1, y, well):
    """Horizontal tap strip centred on y, strapped to a met1 rail; returns the rail."""
    tap = Box(snap(x0), snap(y - TAP_HEIGHT / 2), snap(x1), snap(y + TAP_HEIGHT / 2))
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
    rail = Box(li.x0, snap(li.y0 - r.RAIL_MARGIN), li.x1, snap(li.y1 + r.RAIL_MARGIN))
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


END_REGION       = snap(r.LICON_TO_GATE + r.LICON_SIZE + r.LICON_DIFF_END)
INNER_REGION     = snap(2 * r.LICON_TO_GATE + r.LICON_SIZE)
NARROWEST_FINGER = snap(r.LICON_SIZE + 2 * r.LICON_DIFF_END)
STRAP_WIDTH      = snap(r.LICON_SIZE + 2 * r.MET1_MCON_ENCLOSE)
BUS_HEIGHT       = VIA_MET1_LENGTH
BUS_GAP          = 0.30
BAR_GAP          = 0.20
BAR_HEIGHT       = snap(r.LICON_SIZE + 2 * r.LICON_POLY_ENCLOSE)


def check_gate_pitch(inner_region, strap_width):
    """Neighbouring gates, contact columns and straps at the shortest gate."""
    r.require(inner_region, r.POLY_SPACE, "poly.2", "space between gates")
    r.require(r.POLY_WIDTH + inner_region - r.LICON_SIZE, r.LI_SPACE, "li.3", "space between contact columns")
    r.require(r.POLY_WIDTH + inner_region - strap_width, r.MET1_SPACE, "m1.2", "space between straps")


def check_device(narrowest_finger, strap_width, bus_height, bar_gap):
    """Widths of implant, li and met1 and the gap under the poly bar."""
    r.require(narrowest_finger + 2 * r.IMPLANT_ENCLOSE, r.IMPLANT_WIDTH, "nsd.1 and psd.1",
              "implant width over the narrowest finger")
    r.require(r.LICON_SIZE, r.LI_WIDTH, "li.1", "li width of a contact column")
    r.require(strap_width, r.MET1_WIDTH, "m1.1", "strap width")
    r.require(bus_height, r.MET1_WIDTH, "m1.1", "bus height")
    r.require(bar_gap, r.POLY_TO_DIFF, "poly.4", "gap from the poly bar to the diffusion")


check_gate_pitch(INNER_REGION, STRAP_WIDTH)
check_device(NARROWEST_FINGER, STRAP_WIDTH, BUS_HEIGHT, BAR_GAP)


def mos(drawing, name, flavour, width, length, fingers, pmos, lvt):
    """Draw a multi-finger MOS device with its diffusion bottom-left at the origin.

    Gates join in a poly bar above the diffusion with its contact on the left.
    Even contact columns are the source and strap down to a met1 bus below,
    odd columns are the drain and strap up to a met1 bus above the bar. Both
    buses span the whole diffusion so that a via fits on a single finger.
    """
    if fingers < 1:
        raise ValueError(f"{name}: finger count {fingers} must be at least 1")
    if width < NARROWEST_FINGER:
        raise ValueError(f"{name}: finger width {width} um is too narrow for a contact")
    if length < r.POLY_WIDTH:
        raise ValueError(f"{name}: length {length} um is below the poly width")
    device = Mos(name, flavour, snap(width), snap(length), fingers, pmos, lvt)
    pitch = snap(device.length + INNER_REGION)

    device.diffusion = _diffusion_and_implants(drawing, device)
    bar = _gates_and_poly_bar(drawing, device, pitch)
    gate_pad = _gate_contact(drawing, bar)

    source_y0 = snap(-BUS_GAP - BUS_HEIGHT)
    drain_y0 = snap(max(bar.y1, gate_pad.y1) + BAR_GAP)
    left, right = _contact_columns(drawing, device, pitch, source_y0, snap(drain_y0 + BUS_HEIGHT))
    source, drain = _source_and_drain_buses(drawing, left, right, source_y0, drain_y0)

    device.terminals = {"G": gate_pad, "S": source, "D": drain}
    device.outline = _outline(device, gate_pad, source, drain)
    return device


def _diffusion_and_implants(drawing, device):
    span = snap(2 * END_REGION + device.fingers * device.length + (device.fingers - 1) * INNER_REGION)
    diffusion = Box(0, 0, span, device.width)
    drawing.rect(r.DIFF, diffusion)
    drawing.rect(r.PSDM if device.pmos else r.NSDM, diffusion.grown(r.IMPLANT_ENCLOSE))
    if device.lvt:
        drawing.rect(r.LVTN, diffusion.grown(r.LVTN_ENCLOSE_GATE))
    return diffusion


def _gates_and_poly_bar(drawing, device, pitch):
    """Gates from their end caps up into a bar that reaches the gate contact."""
    bar_y0 = snap(device.width + BAR_GAP)
    bar_y1 = snap(bar_y0 + BAR_HEIGHT)
    for index in range(device.fingers):
        x0 = snap(END_REGION + index * pitch)
        drawing.rect(r.POLY, Box(x0, snap(-r.POLY_ENDCAP), snap(x0 + device.length), bar_y1))
        device.gates.append(Box(x0, 0, snap(x0 + device.length), device.width))

    bar = Box(snap(_gate_licon(bar_y0).x0 - r.LICON_POLY_END), bar_y0, device.gates[-1].x1, bar_y1)
    drawing.rect(r.POLY, bar)
    return bar


def _gate_licon(bar_y0):
    """Gate contact cut on the poly bar, left of the diffusion."""
    x1 = snap(-r.POLY_LICON_TO_DIFF)
    y0 = snap(bar_y0 + r.LICON_POLY_ENCLOSE)
    return Box(snap(x1 - r.LICON_SIZE), y0, x1, snap(y0 + r.LICON_SIZE))


def _gate_contact(drawing, bar):
    """Contact stack from the poly bar up to a met1 pad left of the diffusion; returns the pad."""
    licon = _gate_licon(bar.y0)
    drawing.rect(r.LICON, licon)
    drawing.rect(r.NPC, licon.grown(r.NPC_ENCLOSE_LICON))
    drawing.rect(r.LI, Box(licon.x0, snap(licon.y0 - r.LI_LICON_END), licon.x1, snap(licon.y1 + r.LI_LICON_END)))
    drawing.rect(r.MCON, licon)
    pad = Box(snap(licon.x0 - r.MET1_MCON_END), snap(licon.y0 - r.MET1_VIA_END),
              snap(licon.x1 + r.MET1_MCON_END), snap(licon.y1 + r.MET1_VIA_END))
    drawing.rect(r.MET1, pad)
    return pad


def _contact_columns(drawing, device, pitch, source_y0, drain_y1):
    """Contact columns with their straps, the sources down to source_y0 and the drains up to drain_y1.

    Returns the left edge of the first strap and the right edge of the last.
    """
    rows = spread(r.LICON_DIFF_END, device.width - r.LICON_DIFF_END, r.LICON_SIZE, r.LICON_SPACE)
    device.contact_rows = len(rows)
    li_y0 = snap(rows[0] - r.LICON_SIZE / 2 - r.LI_LICON_END)
    li_y1 = snap(rows[-1] + r.LICON_SIZE / 2 + r.LI_LICON_END)
    cuts = spread(li_y0, li_y1, r.MCON_SIZE, r.MCON_SPACE)
    cut_y0 = snap(cuts[0] - r.MCON_SIZE / 2 - r.MET1_MCON_END)
    cut_y1 = snap(cuts[-1] + r.MCON_SIZE / 2 + r.MET1_MCON_END)

    straps = []
    for column in range(device.fingers + 1):
        x0 = snap(END_REGION + column * pitch - r.LICON_TO_GATE - r.LICON_SIZE)
        x1 = snap(x0 + r.LICON_SIZE)
        for y in rows:
            drawing.rect(r.LICON, Box(x0, snap(y - r.LICON_SIZE / 2), x1, snap(y + r.LICON_SIZE / 2)))
        drawing.rect(r.LI, Box(x0, li_y0, x1, li_y1))
        for y in cuts:
            drawing.rect(r.MCON, Box(x0, snap(y - r.MCON_SIZE / 2), x1, snap(y + r.MCON_SIZE / 2)))

        strap_x0 = snap(x0 - r.MET1_MCON_ENCLOSE)
        strap_x1 = snap(strap_x0 + STRAP_WIDTH)
        if column % 2 == 0:
            strap = Box(strap_x0, source_y0, strap_x1, cut_y1)
        else:
            strap = Box(strap_x0, cut_y0, strap_x1, drain_y1)
        drawing.rect(r.MET1, strap)
        straps.append(strap)
    return straps[0].x0, straps[-1].x1


def _source_and_drain_buses(drawing, left, right, source_y0, drain_y0):
    source = Box(left, source_y0, right, snap(source_y0 + BUS_HEIGHT))
    drain = Box(left, drain_y0, right, snap(drain_y0 + BUS_HEIGHT))
    drawing.rect(r.MET1, source)
    drawing.rect(r.MET1, drain)
    return source, drain


def _outline(device, gate_pad, source, drain):
    """Box around the metal and the implant."""
    outline = Box(gate_pad.x0, source.y0, max(device.diffusion.x1, drain.x1), drain.y1)
    return outline.union(device.diffusion.grown(r.IMPLANT_ENCLOSE))
