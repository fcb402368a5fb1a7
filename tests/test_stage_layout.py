# ----------------------------------------------------------------------------
# test_stage_layout.py    floor plan and wiring of the stage layout
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from awagm.layout import primitives as p
from awagm.layout import rules as r
from awagm.layout import stage


def labels(layout, cell, spec):
    texts = db.Texts(cell.begin_shapes_rec(layout.layer(*spec)))
    return {text.string for text in texts.each()}


def test_every_port_is_labelled_on_met1(good_stage):
    layout, placement = stage.build(good_stage)
    top = layout.top_cell()
    assert top.name == "sigmoid_stage"
    assert labels(layout, top, r.MET1_LABEL) == {"VDD", "VSS", "VIN", "VREF", "IBIAS", "VOUT"}


def test_placement_lists_every_device_with_its_fingers(good_stage):
    layout, placement = stage.build(good_stage)
    devices = {device["name"]: device for device in placement["devices"]}
    assert set(devices) == {device.name for device in good_stage.devices}
    assert devices["tail"]["fingers"] == 3
    assert devices["load"]["row"] == "pmos" and devices["input"]["row"] == "nmos"


def test_gate_count_equals_the_schematic_fingers(good_stage):
    layout, placement = stage.build(good_stage)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*r.POLY))).merged()
    diff = db.Region(top.begin_shapes_rec(layout.layer(*r.DIFF))).merged()
    assert len(list((poly & diff).each())) == sum(device.fingers for device in good_stage.devices)


def test_pmos_lie_inside_the_nwell_and_nmos_outside(good_stage):
    layout, placement = stage.build(good_stage)
    top = layout.top_cell()
    well = db.Region(top.begin_shapes_rec(layout.layer(*r.NWELL))).merged()
    for device in placement["devices"]:
        box = db.Region(db.DBox(*device["diffusion_um"]).to_itype(layout.dbu))
        inside = (box - well).is_empty()
        assert inside == (device["row"] == "pmos"), device["name"]


def test_stubs_keep_their_pitch():
    bus = p.Box(0.0, 0.0, 2.0, 0.32)
    chosen = stage._stub_positions({("a", "S"): (bus, False), ("b", "D"): (bus, False)})
    assert abs(chosen[("a", "S")] - chosen[("b", "D")]) >= stage.STUB_PITCH


def test_crowded_bus_is_refused():
    bus = p.Box(0.0, 0.0, 0.6, 0.32)
    gate = p.Box(0.2, 0.0, 0.5, 0.32)
    with pytest.raises(stage.LayoutError, match="no free place"):
        stage._stub_positions({("a", "G"): (gate, True), ("a", "S"): (bus, False)})


def test_write_goes_under_the_given_folders(good_stage, tmp_path):
    gds = stage.write(good_stage, tmp_path / "gds", tmp_path / "layout")
    assert gds.is_file()
    assert (tmp_path / "layout" / "sigmoid_stage_placement.json").is_file()
