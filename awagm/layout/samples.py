# ----------------------------------------------------------------------------
# samples.py    layout of the device samples
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from awagm import samples
from awagm.layout import placement
from awagm.layout import primitives as p
from awagm.layout import rules as r
from awagm.layout.rules import snap

ROW_GAP = 2.0
EDGE    = 0.40


def build(kit):
    layout = db.Layout()
    layout.dbu = r.DBU
    drawing = p.Drawing(layout, layout.create_cell(samples.NAME))
    devices = samples.devices()

    # NMOS row, PMOS row mirrored above it
    nmos_devices = [device for device in devices if not kit.is_pmos(device.flavour)]
    pmos_devices = [device for device in devices if kit.is_pmos(device.flavour)]
    nmos, pmos = placement.rows(drawing, nmos_devices, pmos_devices, ROW_GAP, kit, samples.NAME)
    placed = {**nmos, **pmos}

    # supplies
    x0 = snap(min(device.outline.x0 for device in placed.values()) - EDGE)
    x1 = snap(max(device.outline.x1 for device in placed.values()) + EDGE)
    vss, vdd, well = placement.supplies(drawing, nmos, pmos, x0, x1)
    placement.supply_pins(drawing, vss, vdd)

    # every terminal is a pin of its own
    for device in devices:
        terminals = placed[device.name].terminals
        for key, net in (("D", device.drain), ("G", device.gate), ("S", device.source)):
            p.pin(drawing, net, terminals[key])
    return layout


def write(gds_folder, kit):
    gds_folder = Path(gds_folder)
    gds_folder.mkdir(parents=True, exist_ok=True)
    gds = gds_folder / f"{samples.NAME}.gds"
    build(kit).write(str(gds))
    return gds
