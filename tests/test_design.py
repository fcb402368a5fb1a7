# ----------------------------------------------------------------------------
# test_design.py    sizing input of the stage
# ----------------------------------------------------------------------------

import pytest

from awagm import design

LOAD = 'flavour    = "pfet_01v8"\nw          = 1.0\nl          = 2.0'
TAIL = '[stage.tail]\nflavour    = "nfet_01v8"\nw          = 1.0'

# edit of the good case     replaced by                                                      error
BAD_EDITS = (
    ("[stage.mirror]",                 "[stage.spare]",                                      "stage.mirror"),
    ("w          = 2.0",               "w          = -2.0",                                  "positive"),
    ("l          = 1.0",               'l          = "1.0"',                                 "not a number"),
    ("fingers    = 3",                 "fingers    = 2.5",                                   "whole number"),
    (LOAD,                             LOAD.replace('"pfet_01v8"', '"pfet_01v8_lvt"').replace("2.0", "0.34"), "no model"),
    ('flavour    = "nfet_01v8_lvt"',   'flavour    = "pfet_01v8_lvt"',                       "body is VSS"),
    ("tail_units = 3",                 "tail_units = 4",                                     "tail_units 4"),
    (TAIL,                             TAIL.replace("1.0", "1.1"),                           "bias device's finger"),
)


def edited(cases, tmp_path, old, new):
    text = (cases / "stage_good.toml").read_text()
    assert old in text
    path = tmp_path / "stage.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_good_case_loads(good_stage):
    assert [device.name for device in good_stage.devices] == [row[0] for row in design.STAGE_DEVICES]
    assert good_stage.device("tail").total_width == pytest.approx(3.0)
    assert good_stage.device("input").gate == "VIN"


def test_missing_file_fails(kit, tmp_path):
    with pytest.raises(design.DesignError, match="no design file"):
        design.load_stage(tmp_path / "absent.toml", kit)


def test_garbled_file_fails(kit, cases):
    with pytest.raises(design.DesignError):
        design.load_stage(cases / "stage_garbled.toml", kit)


@pytest.mark.parametrize("old, new, error", BAD_EDITS)
def test_bad_edit_fails(kit, cases, tmp_path, old, new, error):
    with pytest.raises(design.DesignError, match=error):
        design.load_stage(edited(cases, tmp_path, old, new), kit)


def test_lvt_pmos_at_its_shortest_model_loads(kit, cases, tmp_path):
    new = LOAD.replace('"pfet_01v8"', '"pfet_01v8_lvt"').replace("2.0", "0.35")
    assert design.load_stage(edited(cases, tmp_path, LOAD, new), kit).device("load").length == pytest.approx(0.35)
