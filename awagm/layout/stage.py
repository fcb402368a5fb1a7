# ----------------------------------------------------------------------------
# stage.py    layout of one differential stage
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import klayout.db as db

from awagm import kit as kits
from awagm.layout import placement
from awagm.layout import primitives as p
from awagm.layout import rules as r
from awagm.layout.rules import snap

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

NMOS_ROW      = ("bias", "tail", "input", "reference")
PMOS_ROW      = ("load", "load_ref", "mirror")
CHANNEL_NETS  = ("IBIAS", "VIN", "VREF", "TAIL", "X1", "X2", "VOUT")
PINS          = ("VIN", "VREF", "IBIAS", "VOUT")

TRACK_HEIGHT  = 0.32
TRACK_PITCH   = 0.50
STUB_PITCH    = 0.50
CHANNEL_GAP   = 0.40
EDGE          = 0.40

LayoutError = placement.LayoutError


def _stub_positions(terminals):
    """Pick one x for every channel stub so that no two met2 stubs are nearer than STUB_PITCH."""
    taken = []
    chosen = {}

    # gate pads are fixed
    for key, (box, fixed) in terminals.items():
        if fixed:
            chosen[key] = snap(box.centre[0])
            taken.append(chosen[key])

    # buses take the free place nearest their centre
    for key, (box, fixed) in terminals.items():
        if fixed:
            continue
        low = snap(box.x0 + r.MET1_VIA_END + r.VIA_SIZE / 2)
        high = snap(box.x1 - r.MET1_VIA_END - r.VIA_SIZE / 2)
        centre = box.centre[0]
        candidates = sorted((snap(low + step * r.GRID * 10) for step in range(int((high - low) / (r.GRID * 10)) + 1)),
                            key=lambda x: abs(x - centre))
        for x in candidates:
            if all(abs(x - other) >= STUB_PITCH for other in taken):
                chosen[key] = x
                taken.append(x)
                break
        else:
            raise LayoutError(f"no free place for the stub of {key[0]}.{key[1]} on its bus {box}")
    return chosen


def build(stage, kit=None):
    kit = kit or kits.load()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sigmoid_stage")
    drawing = p.Drawing(layout, top)

    # NMOS row with its gate bars up
    drawn = placement.draw_devices(drawing, [stage.device(name) for name in NMOS_ROW], kit, "sigmoid_stage")
    nmos = placement.place_row(drawing, drawn, mirror=False, y=0.0)
    nmos_top = max(device.outline.y1 for device in nmos.values())

    # channel tracks above it
    tracks = {}
    y = snap(nmos_top + CHANNEL_GAP)
    for net in CHANNEL_NETS:
        tracks[net] = y
        y = snap(y + TRACK_PITCH)
    channel_top = snap(y - TRACK_PITCH + TRACK_HEIGHT + CHANNEL_GAP)

    # PMOS row mirrored, gate bars down toward the channel
    drawn = placement.draw_devices(drawing, [stage.device(name) for name in PMOS_ROW], kit, "sigmoid_stage")
    pmos = placement.place_row(drawing, drawn, mirror=True, y=snap(channel_top - placement.lowest_mirrored(drawn)))
    devices = {**nmos, **pmos}

    # cell extent
    x0 = snap(min(device.outline.x0 for device in devices.values()) - EDGE)
    x1 = snap(max(device.outline.x1 for device in devices.values()) + EDGE)

    # supply rails, taps and n-well
    vss, vdd, well = placement.supplies(drawing, nmos, pmos, x0, x1)
    for name, device in devices.items():
        for terminal in ("S", "D"):
            net = _net(stage, name, terminal)
            if net in ("VSS", "VDD"):
                placement.strap(drawing, device.terminals[terminal], vss if net == "VSS" else vdd)

    # channel stubs
    terminals = {}
    for name, device in devices.items():
        for terminal in ("G", "S", "D"):
            net = _net(stage, name, terminal)
            if net in tracks:
                terminals[(name, terminal)] = (device.terminals[terminal], terminal == "G")
    stubs = _stub_positions(terminals)
    spans = {net: [] for net in tracks}
    for (name, terminal), x in stubs.items():
        net = _net(stage, name, terminal)
        box = terminals[(name, terminal)][0]
        y_term = snap(box.centre[1])
        y_track = snap(tracks[net] + TRACK_HEIGHT / 2)
        p.via1(drawing, x, y_term)
        p.via1(drawing, x, y_track)
        half = snap(r.VIA_SIZE / 2 + r.MET2_VIA_ENCLOSE)
        low, high = sorted((y_term, y_track))
        drawing.rect(r.MET2, p.Box(snap(x - half), snap(low - r.VIA_SIZE / 2 - r.MET2_VIA_END),
                                   snap(x + half), snap(high + r.VIA_SIZE / 2 + r.MET2_VIA_END)))
        spans[net].append(x)

    # tracks from the first stub to the last, pins reach the left edge
    track_boxes = {}
    for net, xs in spans.items():
        if not xs:
            raise LayoutError(f"net {net} has a track but no stub")
        left = snap(x0 + 0.2) if net in PINS else snap(min(xs) - 0.2)
        box = p.Box(left, tracks[net], snap(max(xs) + 0.2), snap(tracks[net] + TRACK_HEIGHT))
        drawing.rect(r.MET1, box)
        track_boxes[net] = box

    # pins
    for net in PINS:
        box = track_boxes[net]
        p.pin(drawing, net, p.Box(box.x0, box.y0, snap(box.x0 + 0.5), box.y1))
    p.pin(drawing, "VSS", p.Box(vss.x0, vss.y0, snap(vss.x0 + 1.0), vss.y1))
    p.pin(drawing, "VDD", p.Box(vdd.x0, vdd.y0, snap(vdd.x0 + 1.0), vdd.y1))

    record = {
        "cell": "sigmoid_stage",
        "devices": [
            {"name": name, "flavour": stage.device(name).flavour, "fingers": device.fingers,
             "width_um": device.width, "length_um": device.length,
             "row": "nmos" if name in nmos else "pmos",
             "diffusion_um": [device.diffusion.x0, device.diffusion.y0, device.diffusion.x1, device.diffusion.y1]}
            for name, device in devices.items()
        ],
        "extent_um": [x0, snap(vss.y0 - 0.2), x1, snap(well.y1)],
    }
    return layout, record


def _net(stage, name, terminal):
    device = stage.device(name)
    return {"G": device.gate, "S": device.source, "D": device.drain}[terminal]


def write(stage, gds_folder, layout_folder, kit=None):
    layout, record = build(stage, kit)
    gds_folder, layout_folder = Path(gds_folder), Path(layout_folder)
    gds_folder.mkdir(parents=True, exist_ok=True)
    layout_folder.mkdir(parents=True, exist_ok=True)
    gds = gds_folder / "sigmoid_stage.gds"
    layout.write(str(gds))
    (layout_folder / "sigmoid_stage_placement.json").write_text(json.dumps(record, indent=2) + "\n")
    return gds
