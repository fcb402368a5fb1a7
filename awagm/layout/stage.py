# ----------------------------------------------------------------------------
# stage.py    layout of one differential stage
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import klayout.db as db

from awagm.layout import placement
from awagm.layout import primitives as p
from awagm.layout import rules as r
from awagm.layout.rules import snap

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

CELL          = "sigmoid_stage"
NMOS_ROW      = ("bias", "tail", "input", "reference")
PMOS_ROW      = ("load", "load_ref", "mirror")
CHANNEL_NETS  = ("IBIAS", "VIN", "VREF", "TAIL", "X1", "X2", "VOUT")
PINS          = ("VIN", "VREF", "IBIAS", "VOUT")

TRACK_HEIGHT  = 0.32
TRACK_PITCH   = 0.50
STUB_PITCH    = 0.50
STUB_WIDTH    = p.VIA_MET2_WIDTH
CHANNEL_GAP   = 0.40
EDGE          = 0.40

LayoutError = placement.LayoutError


def check_channel(track_height, track_pitch, channel_gap):
    """met1 of the channel tracks and its space to the rows."""
    r.require(track_height, r.MET1_WIDTH, "m1.1", "track height")
    r.require(track_pitch - track_height, r.MET1_SPACE, "m1.2", "space between tracks")
    r.require(channel_gap, r.MET1_SPACE, "m1.2", "space from a device row to the channel")


def check_stubs(stub_pitch, stub_width):
    """met2 stubs and their vias side by side."""
    r.require(stub_width, r.MET2_WIDTH, "m2.1", "stub width")
    r.require(stub_pitch - stub_width, r.MET2_SPACE, "m2.2", "space between stubs")
    r.require(stub_pitch - r.VIA_SIZE, r.VIA_SPACE, "via.2", "space between stub vias")


check_channel(TRACK_HEIGHT, TRACK_PITCH, CHANNEL_GAP)
check_stubs(STUB_PITCH, STUB_WIDTH)

# ----------------------------------------------------------------------------
# Stub places
# ----------------------------------------------------------------------------


def _stub_places(box):
    """Places on the stub step along a bus where a via1 fits, left to right."""
    low = snap(box.x0 + r.MET1_VIA_END + r.VIA_SIZE / 2)
    high = snap(box.x1 - r.MET1_VIA_END - r.VIA_SIZE / 2)
    return [snap(low + step * r.STUB_STEP) for step in range(r.whole_steps(high - low, r.STUB_STEP) + 1)]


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
        centre = box.centre[0]
        for x in sorted(_stub_places(box), key=lambda x: abs(x - centre)):
            # Snap the distance, since two places exactly a pitch apart can come
            # out just under it in floating point.
            if all(snap(abs(x - other)) >= STUB_PITCH for other in taken):
                chosen[key] = x
                taken.append(x)
                break
        else:
            raise LayoutError(f"no free place for the stub of {key[0]}.{key[1]} on its bus {box}")
    return chosen

# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------


def build(stage, kit):
    layout = db.Layout()
    layout.dbu = r.DBU
    drawing = p.Drawing(layout, layout.create_cell(CELL))

    nmos, pmos = _rows(drawing, stage, kit)
    devices = {**nmos, **pmos}
    tracks = _channel_tracks(nmos)

    # cell extent
    x0 = snap(min(device.outline.x0 for device in devices.values()) - EDGE)
    x1 = snap(max(device.outline.x1 for device in devices.values()) + EDGE)

    vss, vdd, well = _supplies_and_straps(drawing, stage, nmos, pmos, x0, x1)
    stubs = _stubs(drawing, stage, devices, tracks)
    track_boxes = _tracks(drawing, tracks, stubs, x0)
    _pins(drawing, track_boxes, vss, vdd)

    extent = [x0, snap(vss.y0 - r.EXTENT_BELOW_VSS), x1, snap(well.y1)]
    return layout, _placement_record(stage, nmos, devices, extent)


def _rows(drawing, stage, kit):
    """NMOS row with its gate bars up, PMOS row mirrored above the channel with its gate bars down."""
    nmos_devices = [stage.device(name) for name in NMOS_ROW]
    pmos_devices = [stage.device(name) for name in PMOS_ROW]
    channel = snap(2 * CHANNEL_GAP + (len(CHANNEL_NETS) - 1) * TRACK_PITCH + TRACK_HEIGHT)
    return placement.rows(drawing, nmos_devices, pmos_devices, channel, kit, CELL)


def _channel_tracks(nmos):
    """Bottom edge of every channel track, keyed by net."""
    y = snap(max(device.outline.y1 for device in nmos.values()) + CHANNEL_GAP)
    tracks = {}
    for net in CHANNEL_NETS:
        tracks[net] = y
        y = snap(y + TRACK_PITCH)
    return tracks


def _supplies_and_straps(drawing, stage, nmos, pmos, x0, x1):
    """Supply rails, taps and n-well, with every supply bus strapped to its rail."""
    vss, vdd, well = placement.supplies(drawing, nmos, pmos, x0, x1)
    for name, device in {**nmos, **pmos}.items():
        for terminal in ("S", "D"):
            net = _net(stage, name, terminal)
            if net in ("VSS", "VDD"):
                placement.strap(drawing, device.terminals[terminal], vss if net == "VSS" else vdd)
    return vss, vdd, well


def _stubs(drawing, stage, devices, tracks):
    """met2 stub from every terminal on a channel net to its track; returns the stub places of each net."""
    terminals = {}
    for name, device in devices.items():
        for terminal in ("G", "S", "D"):
            net = _net(stage, name, terminal)
            if net in tracks:
                terminals[(name, terminal)] = (device.terminals[terminal], terminal == "G")

    places = {net: [] for net in tracks}
    half = snap(STUB_WIDTH / 2)
    for (name, terminal), x in _stub_positions(terminals).items():
        net = _net(stage, name, terminal)
        y_terminal = snap(terminals[(name, terminal)][0].centre[1])
        y_track = snap(tracks[net] + TRACK_HEIGHT / 2)
        p.via1(drawing, x, y_terminal)
        p.via1(drawing, x, y_track)
        low, high = sorted((y_terminal, y_track))
        drawing.rect(r.MET2, p.Box(snap(x - half), snap(low - r.VIA_SIZE / 2 - r.MET2_VIA_END),
                                   snap(x + half), snap(high + r.VIA_SIZE / 2 + r.MET2_VIA_END)))
        places[net].append(x)
    return places


def _tracks(drawing, tracks, stubs, x0):
    """met1 tracks from the first stub to the last, pin tracks from the left edge."""
    boxes = {}
    for net, xs in stubs.items():
        if not xs:
            raise LayoutError(f"net {net} has a track but no stub")
        left = snap(x0 + r.TRACK_INSET) if net in PINS else snap(min(xs) - r.TRACK_OVERHANG)
        box = p.Box(left, tracks[net], snap(max(xs) + r.TRACK_OVERHANG), snap(tracks[net] + TRACK_HEIGHT))
        drawing.rect(r.MET1, box)
        boxes[net] = box
    return boxes


def _pins(drawing, track_boxes, vss, vdd):
    """Signal pins at the left end of their tracks, supply pins on the rails."""
    for net in PINS:
        box = track_boxes[net]
        p.pin(drawing, net, p.Box(box.x0, box.y0, snap(box.x0 + r.PIN_LENGTH), box.y1))
    placement.supply_pins(drawing, vss, vdd)


def _placement_record(stage, nmos, devices, extent):
    return {
        "cell": CELL,
        "devices": [
            {"name": name, "flavour": stage.device(name).flavour, "fingers": device.fingers,
             "width_um": device.width, "length_um": device.length,
             "row": "nmos" if name in nmos else "pmos",
             "diffusion_um": [device.diffusion.x0, device.diffusion.y0, device.diffusion.x1, device.diffusion.y1]}
            for name, device in devices.items()
        ],
        "extent_um": extent,
    }


def _net(stage, name, terminal):
    device = stage.device(name)
    return {"G": device.gate, "S": device.source, "D": device.drain}[terminal]


def write(stage, gds_folder, layout_folder, kit):
    layout, record = build(stage, kit)
    gds_folder, layout_folder = Path(gds_folder), Path(layout_folder)
    gds_folder.mkdir(parents=True, exist_ok=True)
    layout_folder.mkdir(parents=True, exist_ok=True)
    gds = gds_folder / f"{CELL}.gds"
    layout.write(str(gds))
    (layout_folder / f"{CELL}_placement.json").write_text(json.dumps(record, indent=2) + "\n")
    return gds
