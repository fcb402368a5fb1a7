# ----------------------------------------------------------------------------
# test_primitives.py    geometry of the drawn devices and taps
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from awagm.layout import primitives as p
from awagm.layout import rules as r


def drawn(width, length, fingers, pmos=False, lvt=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("device")
    drawing = p.Drawing(layout, cell)
    device = p.mos(drawing, "device", "flavour", width, length, fingers, pmos, lvt)
    return layout, cell, device


def region(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def gates(layout, cell):
    return list((region(layout, cell, r.POLY) & region(layout, cell, r.DIFF)).each())


def test_gate_area_per_finger():
    layout, cell, device = drawn(1.3, 0.5, 3)
    found = gates(layout, cell)
    assert len(found) == 3
    for gate in found:
        assert gate.area() * layout.dbu ** 2 == pytest.approx(1.3 * 0.5, abs=1e-6)
        box = gate.bbox().to_dtype(layout.dbu)
        assert (box.width(), box.height()) == pytest.approx((0.5, 1.3))


@pytest.mark.parametrize("fingers", [1, 2, 5])
def test_finger_count(fingers):
    layout, cell, device = drawn(0.84, 1.0, fingers)
    assert len(gates(layout, cell)) == fingers
    assert len(device.gates) == fingers
    assert device.total_width == pytest.approx(0.84 * fingers)


def contacts_in_first_column(layout, cell, device):
    first = db.DBox(device.diffusion.x0, device.diffusion.y0, device.diffusion.x0 + 0.3, device.diffusion.y1)
    licons = region(layout, cell, r.LICON) & db.Region(first.to_itype(layout.dbu))
    return len(list(licons.each()))


def test_contact_rows_at_the_limit():
    # 1.30 um leaves 1.18 um between the end enclosures: three cuts of 0.17 at 0.17 need 0.85, four need 1.19
    layout, cell, device = drawn(1.30, 0.5, 2)
    assert device.contact_rows == 3
    assert contacts_in_first_column(layout, cell, device) == 3


def test_contact_rows_just_past_the_limit():
    layout, cell, device = drawn(1.31, 0.5, 2)
    assert device.contact_rows == 4
    assert contacts_in_first_column(layout, cell, device) == 4


def test_every_contact_column_is_cut():
    layout, cell, device = drawn(1.0, 0.5, 4)
    licons = region(layout, cell, r.LICON)
    diffusion_cuts = licons & region(layout, cell, r.DIFF)
    assert len(list(diffusion_cuts.each())) == (4 + 1) * device.contact_rows


def test_lvt_layer_only_on_lvt_devices():
    layout, cell, device = drawn(1.0, 0.5, 2, lvt=True)
    assert not region(layout, cell, r.LVTN).is_empty()
    layout, cell, device = drawn(1.0, 0.5, 2, lvt=False)
    assert region(layout, cell, r.LVTN).is_empty()


def test_implant_follows_the_device_kind():
    layout, cell, device = drawn(1.0, 0.5, 2, pmos=True)
    assert not region(layout, cell, r.PSDM).is_empty() and region(layout, cell, r.NSDM).is_empty()
    layout, cell, device = drawn(1.0, 0.5, 2, pmos=False)
    assert not region(layout, cell, r.NSDM).is_empty() and region(layout, cell, r.PSDM).is_empty()


def via1_landing(layout, box):
    """met1 pad of a via1 at the centre of a box, as primitives.via1 draws it."""
    x, y = box.centre
    pad = db.DBox(x - r.VIA_SIZE / 2 - r.MET1_VIA_ENCLOSE, y - r.VIA_SIZE / 2 - r.MET1_VIA_END,
                  x + r.VIA_SIZE / 2 + r.MET1_VIA_ENCLOSE, y + r.VIA_SIZE / 2 + r.MET1_VIA_END)
    return db.Region(pad.to_itype(layout.dbu))


@pytest.mark.parametrize("width, fingers", [(1.0, 1), (1.0, 2), (0.42, 5)])
def test_terminals_are_apart_on_met1(width, fingers):
    layout, cell, device = drawn(width, 0.5, fingers)
    met1 = region(layout, cell, r.MET1)

    # a via lands on the middle of either bus
    for key in ("S", "D"):
        assert (via1_landing(layout, device.terminals[key]) - met1).is_empty(), key

    # gate, source and drain are three met1 islands
    islands = []
    for key in ("G", "S", "D"):
        centre = db.DBox(*device.terminals[key].centre, *device.terminals[key].centre).enlarged(r.GRID)
        touched = list(met1.interacting(db.Region(centre.to_itype(layout.dbu))).each())
        assert len(touched) == 1, key
        islands.append(touched[0])
    assert len(set(islands)) == 3


def test_too_narrow_finger_is_refused():
    with pytest.raises(ValueError, match="too narrow"):
        drawn(0.28, 0.5, 1)


def test_no_fingers_is_refused():
    with pytest.raises(ValueError, match="finger count"):
        drawn(1.0, 0.5, 0)


def test_mirrored_terminals_follow_the_instance():
    layout, cell, device = drawn(1.0, 0.5, 2)
    moved = device.moved(10.0, 5.0, mirror=True)
    assert moved.terminals["S"].y0 == pytest.approx(5.0 - device.terminals["S"].y1)
    assert moved.terminals["D"].x0 == pytest.approx(10.0 + device.terminals["D"].x0)


def test_tap_strip_is_contacted_along_its_length():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tap")
    rail = p.tap_strip(p.Drawing(layout, cell), 0.0, 3.0, 0.0, "p")
    licons = list(region(layout, cell, r.LICON).each())
    assert len(licons) == 8
    assert rail.width == pytest.approx(3.0 - 2 * (r.LICON_TAP_END - r.LI_LICON_END))
    assert not region(layout, cell, r.PSDM).is_empty()


def test_spread_fits_as_many_cuts_as_the_rule_allows():
    assert len(p.spread(0.0, 0.51, 0.17, 0.17)) == 2
    assert len(p.spread(0.0, 0.50, 0.17, 0.17)) == 1


def test_spread_keeps_the_rule_pitch_where_centres_fall_between_grid_points():
    # a start of 0.0025 puts every unsnapped centre half-way between grid points
    for start in (0.0, 0.0025, 0.0075, 4.0725):
        centres = p.spread(start, start + 3.0, r.LICON_SIZE, r.LICON_SPACE)
        steps = {round(b - a, 6) for a, b in zip(centres, centres[1:])}
        assert steps == {round(r.LICON_SIZE + r.LICON_SPACE, 6)}, (start, steps)


def test_gates_nearer_than_the_poly_space_are_refused():
    with pytest.raises(ValueError, match="poly.2"):
        p.check_gate_pitch(r.POLY_SPACE - r.GRID, p.STRAP_WIDTH)


def test_via_pad_below_the_met1_area_is_refused():
    # 0.26 by 0.32 um is 0.0832 um2, one grid step shorter falls under 0.083
    p.check_via_pads(p.VIA_MET1_WIDTH, p.VIA_MET1_LENGTH, p.VIA_MET2_WIDTH, p.VIA_MET2_LENGTH)
    with pytest.raises(ValueError, match="m1.6"):
        p.check_via_pads(p.VIA_MET1_WIDTH, p.VIA_MET1_LENGTH - r.GRID, p.VIA_MET2_WIDTH, p.VIA_MET2_LENGTH)
