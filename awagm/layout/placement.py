# ----------------------------------------------------------------------------
# placement.py    device rows, supply rails and the n-well
# ----------------------------------------------------------------------------

import klayout.db as db

from awagm.layout import primitives as p
from awagm.layout import rules as r
from awagm.layout.rules import snap

DEVICE_GAP   = 1.20
RAIL_GAP     = 0.30
NWELL_MARGIN = 0.30


def check_clearances(device_gap, rail_gap):
    """Diffusion and LVTN clearances between neighbouring devices and to the tap strips."""
    r.require(device_gap, r.DIFF_SPACE, "difftap.3", "gap between devices")
    r.require(rail_gap + r.IMPLANT_ENCLOSE, r.DIFF_SPACE, "difftap.3", "space from a tap strip to a device")

    # LVTN reaches past a device outline, which stops at the implant, so the
    # gate of the next device is nearer to it than the gap.
    r.require(device_gap - (r.LVTN_ENCLOSE_GATE - r.IMPLANT_ENCLOSE), r.LVTN_TO_FET, "lvtn.3a",
              "space from LVTN to the next device")


def check_nwell(rail_gap, nwell_margin):
    """Height of the n-well over a PMOS row of no height, the least it can have."""
    height = nwell_margin + rail_gap + r.IMPLANT_ENCLOSE + p.TAP_HEIGHT + r.NWELL_ENCLOSE_NTAP + r.NWELL_OVER_TAP
    r.require(height, r.NWELL_WIDTH, "nwell.1", "n-well height")


check_clearances(DEVICE_GAP, RAIL_GAP)
check_nwell(RAIL_GAP, NWELL_MARGIN)


class LayoutError(Exception):
    pass


def draw_devices(drawing, devices, kit, prefix):
    """Each device in a cell of its own, keyed by name."""
    drawn = {}
    for device in devices:
        cell = drawing.layout.create_cell(f"{prefix}_{device.name}")
        drawn[device.name] = (cell, p.mos(p.Drawing(drawing.layout, cell), device.name, device.flavour,
                                          device.width, device.length, device.fingers,
                                          kit.is_pmos(device.flavour), kit.is_lvt(device.flavour)))
    return drawn


def place_row(drawing, drawn, mirror, y):
    """Devices left to right, mirrored in y for a row whose gates face down."""
    placed = {}
    cursor = 0.0
    for name, (cell, local) in drawn.items():
        outline = local.outline.mirrored() if mirror else local.outline
        dx = snap(cursor - outline.x0)
        transform = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(dx, y))
        drawing.cell.insert(db.DCellInstArray(cell.cell_index(), transform))
        placed[name] = local.moved(dx, y, mirror)
        cursor = snap(cursor + outline.width + DEVICE_GAP)
    return placed


def rows(drawing, nmos_devices, pmos_devices, gap, kit, prefix):
    """NMOS row at the origin with its gates up, PMOS row mirrored with its lowest shape gap over the NMOS row.

    Returns the placed NMOS and PMOS devices, each keyed by name.
    """
    nmos = place_row(drawing, draw_devices(drawing, nmos_devices, kit, prefix), mirror=False, y=0.0)
    nmos_top = max(device.outline.y1 for device in nmos.values())
    drawn = draw_devices(drawing, pmos_devices, kit, prefix)
    pmos = place_row(drawing, drawn, mirror=True, y=snap(nmos_top + gap - lowest_mirrored(drawn)))
    return nmos, pmos


def lowest_mirrored(drawn):
    """Distance from a mirrored row's origin down to its lowest shape."""
    return min(-local.outline.y1 for cell, local in drawn.values())


def supplies(drawing, nmos, pmos, x0, x1):
    """Substrate tap strip on VSS under the NMOS row, n-well and tap strip on VDD over the PMOS row."""
    nmos_bottom = min(device.outline.y0 for device in nmos.values())
    pmos_top = max(device.outline.y1 for device in pmos.values())
    vss_y = snap(nmos_bottom - RAIL_GAP - r.IMPLANT_ENCLOSE - p.TAP_HEIGHT / 2)
    vdd_y = snap(pmos_top + RAIL_GAP + r.IMPLANT_ENCLOSE + p.TAP_HEIGHT / 2)
    vss = p.tap_strip(drawing, x0, x1, vss_y, "p")
    vdd = p.tap_strip(drawing, x0, x1, vdd_y, "n")

    # n-well
    well_bottom = snap(min(device.outline.y0 for device in pmos.values()) - NWELL_MARGIN)
    well = p.Box(snap(x0 - NWELL_MARGIN), well_bottom, snap(x1 + NWELL_MARGIN),
                 snap(vdd_y + p.TAP_HEIGHT / 2 + r.NWELL_ENCLOSE_NTAP + r.NWELL_OVER_TAP))
    for device in pmos.values():
        if device.diffusion.y0 - well.y0 < r.NWELL_ENCLOSE_PDIFF:
            raise LayoutError(f"the n-well does not enclose the diffusion of {device.name}")
    for device in nmos.values():
        if well.y0 - device.diffusion.y1 < r.NWELL_TO_NDIFF:
            raise LayoutError(f"the n-well is too near the diffusion of {device.name}")
    drawing.rect(r.NWELL, well)
    return vss, vdd, well


def supply_pins(drawing, vss, vdd):
    """VSS and VDD pins at the left end of their rails."""
    for name, rail in (("VSS", vss), ("VDD", vdd)):
        p.pin(drawing, name, p.Box(rail.x0, rail.y0, snap(rail.x0 + r.SUPPLY_PIN_LENGTH), rail.y1))


def strap(drawing, bus, rail):
    """met1 from a device bus to a supply rail above or below it."""
    if rail.y1 <= bus.y0:
        drawing.rect(r.MET1, p.Box(bus.x0, snap(rail.y1 - r.STRAP_OVERLAP), bus.x1, snap(bus.y0 + r.STRAP_OVERLAP)))
    else:
        drawing.rect(r.MET1, p.Box(bus.x0, snap(bus.y1 - r.STRAP_OVERLAP), bus.x1, snap(rail.y0 + r.STRAP_OVERLAP)))
