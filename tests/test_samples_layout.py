# ----------------------------------------------------------------------------
# test_samples_layout.py    device samples against their netlist
# ----------------------------------------------------------------------------

import klayout.db as db

from awagm import samples
from awagm.layout import rules as r
from awagm.layout import samples as samples_layout


def test_every_port_is_labelled_once_on_met1(kit):
    layout = samples_layout.build(kit)
    top = layout.top_cell()
    texts = [text.string for text in db.Texts(top.begin_shapes_rec(layout.layer(*r.MET1_LABEL))).each()]
    assert sorted(texts) == sorted(samples.ports())


def test_gate_count_and_lvt_area(kit):
    layout = samples_layout.build(kit)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*r.POLY))).merged()
    diff = db.Region(top.begin_shapes_rec(layout.layer(*r.DIFF))).merged()
    lvtn = db.Region(top.begin_shapes_rec(layout.layer(*r.LVTN))).merged()
    gates = poly & diff
    assert gates.count() == sum(device.fingers for device in samples.devices())
    lvt_fingers = sum(device.fingers for device in samples.devices() if device.flavour.endswith("_lvt"))
    assert (gates & lvtn).count() == lvt_fingers
