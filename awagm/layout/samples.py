# ----------------------------------------------------------------------------
# samples.py    layout of the device samples
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from awagm import kit as kits
from awagm import samples
from awagm.layout import placement
from awagm.layout import primitives as p
from awagm.layout.rules import snap

ROW_GAP = 2.0
EDGE    = 0.40


def build(kit=None):
    kit = kit or kits.load()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(samples.NAME)
    drawing = p.Drawing(layout, top)
    devices = samples.devices()

    # NMOS row, PMOS row mirrored above it
    nmos_devices = [device for device in devices if not kit.is_pmos(device.flavour)]
    pmos_devices = [device for device in devices if kit.is_pmos(device.flavour)]
    nmos = placement.place_row(drawing, placement.draw_devices(drawing, nmos_devices, kit, samples.NAME),
                               mirror=False, y=0.0)
    drawn = placement.draw_devices(drawing, pmos_devices, kit, samples.NAME)
    top_of_nmos = max(device.outline.y1 for device in nmos.values())
    pmos = placement.place_row(drawing, drawn, mirror=True,
                               y=snap(top_of_nmos + ROW_GAP - placement.lowest_mirrored(drawn)))
    placed = {**nmos, **pmos}

    # supplies
    x0 = snap(min(device.outline.x0 for device in placed.values()) - EDGE)
    x1 = snap(max(device.outline.x1 for device in placed.values()) + EDGE)
    vss, vdd, well = placement.supplies(drawing, nmos, pmos, x0, x1)
    p.pin(drawing, "VSS", p.Box(vss.x0, vss.y0, snap(vss.x0 + 1.0), vss.y1))
    p.pin(drawing, "VDD", p.Box(vdd.x0, vdd.y0, snap(vdd.x0 + 1.0), vdd.y1))

    # every terminal is a pin of its own
    for device in devices:
        terminals = placed[device.name].terminals
        for key, net in (("D", device.drain), ("G", device.gate), ("S", device.source)):
            p.pin(drawing, net, terminals[key])
    return layout


def write(gds_folder, kit=None):
    gds_folder = Path(gds_folder)
    gds_folder.mkdir(parents=True, exist_ok=True)
    gds = gds_folder / f"{samples.NAME}.gds"
    build(kit).write(str(gds))
    return gds
