# ----------------------------------------------------------------------------
# test_stage_layout.py    floor plan and wiring of the stage layout
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from awagm.layout import placement
from awagm.layout import primitives as p
from awagm.layout import rules as r
from awagm.layout import stage


def labels(layout, cell, spec):
    texts = db.Texts(cell.begin_shapes_rec(layout.layer(*spec)))
    return {text.string for text in texts.each()}


def test_every_port_is_labelled_on_met1(good_stage, kit):
    layout, record = stage.build(good_stage, kit)
    top = layout.top_cell()
    assert top.name == "sigmoid_stage"
    assert labels(layout, top, r.MET1_LABEL) == {"VDD", "VSS", "VIN", "VREF", "IBIAS", "VOUT"}


def test_placement_lists_every_device_with_its_fingers(good_stage, kit):
    layout, record = stage.build(good_stage, kit)
    devices = {device["name"]: device for device in record["devices"]}
    assert set(devices) == {device.name for device in good_stage.devices}
    assert devices["tail"]["fingers"] == 3
    assert devices["load"]["row"] == "pmos" and devices["input"]["row"] == "nmos"


def test_gate_count_equals_the_schematic_fingers(good_stage, kit):
    layout, record = stage.build(good_stage, kit)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*r.POLY))).merged()
    diff = db.Region(top.begin_shapes_rec(layout.layer(*r.DIFF))).merged()
    assert len(list((poly & diff).each())) == sum(device.fingers for device in good_stage.devices)


def test_pmos_lie_inside_the_nwell_and_nmos_outside(good_stage, kit):
    layout, record = stage.build(good_stage, kit)
    top = layout.top_cell()
    well = db.Region(top.begin_shapes_rec(layout.layer(*r.NWELL))).merged()
    for device in record["devices"]:
        box = db.Region(db.DBox(*device["diffusion_um"]).to_itype(layout.dbu))
        inside = (box - well).is_empty()
        assert inside == (device["row"] == "pmos"), device["name"]


def test_stubs_keep_their_pitch():
    bus = p.Box(0.0, 0.0, 2.0, 0.32)
    chosen = stage._stub_positions({("a", "S"): (bus, False), ("b", "D"): (bus, False)})
    assert abs(chosen[("a", "S")] - chosen[("b", "D")]) >= stage.STUB_PITCH


def bus_with_places(first, last):
    """Bus whose first and last stub places are first and last."""
    reach = r.MET1_VIA_END + r.VIA_SIZE / 2
    return p.Box(first - reach, 0.0, last + reach, stage.TRACK_HEIGHT)


@pytest.mark.parametrize("first, span, count", [(0.0, 0.15, 4), (0.005, 0.15, 4), (0.0, 0.30, 7), (0.015, 0.30, 7)])
def test_stub_places_reach_the_end_of_the_bus(first, span, count):
    places = stage._stub_places(bus_with_places(first, first + span))
    assert len(places) == count
    assert places[-1] == pytest.approx(first + span)


def test_stub_takes_the_right_end_when_only_that_is_free():
    # a gate stub at -0.35 leaves only the place at 0.15 a stub pitch away
    gate = p.Box(-0.5, 1.0, -0.2, 1.32)
    chosen = stage._stub_positions({("a", "G"): (gate, True), ("b", "S"): (bus_with_places(0.0, 0.15), False)})
    assert chosen[("b", "S")] == pytest.approx(0.15)


def test_stub_exactly_a_pitch_from_another_is_allowed():
    # 0.565 - 0.065 comes out just under 0.5 in floating point
    gate = p.Box(-0.085, 1.0, 0.215, 1.32)
    chosen = stage._stub_positions({("a", "G"): (gate, True), ("b", "S"): (bus_with_places(0.565, 0.565), False)})
    assert chosen[("b", "S")] == pytest.approx(0.565)


def test_crowded_bus_is_refused():
    bus = p.Box(0.0, 0.0, 0.6, 0.32)
    gate = p.Box(0.2, 0.0, 0.5, 0.32)
    with pytest.raises(stage.LayoutError, match="no free place"):
        stage._stub_positions({("a", "G"): (gate, True), ("a", "S"): (bus, False)})


def test_write_goes_under_the_given_folders(good_stage, kit, tmp_path):
    gds = stage.write(good_stage, tmp_path / "gds", tmp_path / "layout", kit)
    assert gds.is_file()
    assert (tmp_path / "layout" / "sigmoid_stage_placement.json").is_file()


def test_tracks_nearer_than_the_met1_space_are_refused():
    stage.check_channel(stage.TRACK_HEIGHT, stage.TRACK_HEIGHT + r.MET1_SPACE, stage.CHANNEL_GAP)
    with pytest.raises(ValueError, match="m1.2"):
        stage.check_channel(stage.TRACK_HEIGHT, stage.TRACK_HEIGHT + r.MET1_SPACE - r.GRID, stage.CHANNEL_GAP)


def test_device_gap_leaves_room_for_the_lvtn_past_the_outline():
    # LVTN reaches 0.055 um past the outline, so a gap of 0.40 um leaves only 0.345 um to the next gate
    placement.check_clearances(0.415, placement.RAIL_GAP)
    with pytest.raises(ValueError, match="lvtn.3a"):
        placement.check_clearances(0.40, placement.RAIL_GAP)
