# ----------------------------------------------------------------------------
# test_design.py    sizing input of the stage
# ----------------------------------------------------------------------------

import re

import pytest

from awagm import design
from conftest import edited_case

LOAD    = 'flavour    = "pfet_01v8"\nw          = 1.0\nl          = 2.0'
TAIL    = '[stage.tail]\nflavour    = "nfet_01v8"\nw          = 1.0'
MIRROR  = '[stage.mirror]\nflavour    = "pfet_01v8"\nw          = 1.0\nl          = 2.0\nfingers    = 2'
REF     = '[stage.reference]\nflavour    = "nfet_01v8_lvt"\nw          = 2.0\nl          = 1.0\nfingers    = 4'
LOADREF = '[stage.load_ref]\nflavour    = "pfet_01v8"\nw          = 1.0\nl          = 2.0\nfingers    = 2'

# edit of the good case     replaced by                                                      error
BAD_EDITS = (
    ("[stage.mirror]",                 "[stage.spare]",                                      "stage.mirror"),
    ("w          = 2.0",               "w          = -2.0",                                  "above 0"),
    ("l          = 1.0",               'l          = "1.0"',                                 "not a number"),
    ("fingers    = 3",                 "fingers    = 2.5",                                   "whole number"),
    (LOAD,                             LOAD.replace('"pfet_01v8"', '"pfet_01v8_lvt"').replace("2.0", "0.34"), "no model"),
    ('flavour    = "nfet_01v8_lvt"',   'flavour    = "pfet_01v8_lvt"',                       "body is VSS"),
    ("tail_units = 3",                 "tail_units = 4",                                     "tail_units 4"),
    (TAIL,                             TAIL.replace("1.0", "1.1"),                           "bias device's finger"),

    # matched devices
    (REF,                              REF.replace("w          = 2.0", "w          = 1.9"),  "no ratio is stated"),
    (REF,                              REF.replace("l          = 1.0", "l          = 1.1"),  "matched device input"),
    (REF,                              REF.replace("fingers    = 4", "fingers    = 5"),      "no ratio is stated"),
    (LOADREF,                          LOADREF.replace("w          = 1.0", "w          = 1.2"), "no ratio is stated"),
    (MIRROR,                           MIRROR.replace("fingers    = 2", "fingers    = 3"),   "no ratio is stated"),
    (MIRROR,                           MIRROR.replace('"pfet_01v8"', '"pfet_01v8_lvt"'),     "matched device load"),
    (MIRROR,                           MIRROR.replace("fingers    = 2", "fingers    = 3\nratio      = 2"), "not ratio 2"),
    (TAIL,                             TAIL + "\nratio      = 1",                             "unknown key 'ratio'"),

    # types and ranges
    (MIRROR,                           "",                                                   "no \\[stage.mirror\\]"),
    ("vref       = 0.8",               "vref       = 5.0",                                   "vref = 5.0 must be at most 1.8"),
    ("ibias      = 1e-6",              "ibias      = 1",                                     "ibias = 1 must be at most 2e-05"),
    ("vout_top   = 1.36",              "",                                                   "missing key 'vout_top'"),
    ("vref       = 0.8",               "vref       = 0.8\nvrf        = 0.8",                 "unknown key 'vrf'"),
    ('flavour    = "nfet_01v8_lvt"',   "flavour    = 4",                                     "flavour = 4 is not a device name"),
    ('w          = 2.0',               'w          = 2.0\nwidth      = 2.0',                 "unknown key 'width'"),
)


def edited(cases, tmp_path, old, new):
    return edited_case("stage_good.toml", tmp_path, old, new)


def resized(cases, tmp_path, names, key, value, text=None):
    """Good case, or the text given, with one key set in each named device table."""
    text = text or (cases / "stage_good.toml").read_text()
    for name in names:
        pattern = rf"(\[stage\.{name}\]\n(?:[^\[]*\n)*?){key}( +)= \S+"
        text, count = re.subn(pattern, rf"\g<1>{key}\g<2>= {value}", text, count=1)
        assert count == 1, name
    path = tmp_path / "stage.toml"
    path.write_text(text)
    return path


def test_good_case_loads(good_stage):
    assert [device.name for device in good_stage.devices] == [row[0] for row in design.STAGE_DEVICES]
    assert good_stage.device("tail").total_width == pytest.approx(3.0)
    assert good_stage.device("input").gate == "VIN"
    assert good_stage.vout_top == pytest.approx(1.36)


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
    loads = ("load", "load_ref", "mirror")
    resized(cases, tmp_path, loads, "flavour", '"pfet_01v8_lvt"')
    path = resized(cases, tmp_path, loads, "l", 0.35, text=(tmp_path / "stage.toml").read_text())
    assert design.load_stage(path, kit).device("load").length == pytest.approx(0.35)


def test_device_that_is_not_a_table_fails(kit, cases, tmp_path):
    text = (cases / "stage_good.toml").read_text()
    assert MIRROR in text
    path = tmp_path / "stage.toml"
    path.write_text(text.replace(MIRROR, "").replace("tail_units = 3", "tail_units = 3\nmirror     = 3"))
    with pytest.raises(design.DesignError, match="mirror = 3 is not a table"):
        design.load_stage(path, kit)


# ----------------------------------------------------------------------------
# Ratios and size limits
# ----------------------------------------------------------------------------


def test_stated_ratio_loads(kit, cases, tmp_path):
    new = MIRROR.replace("fingers    = 2", "fingers    = 3\nratio      = 1.5")
    stage = design.load_stage(edited(cases, tmp_path, MIRROR, new), kit)
    assert stage.device("mirror").total_width == pytest.approx(1.5 * stage.device("load").total_width)


def test_reference_at_a_stated_ratio_loads(kit, cases, tmp_path):
    new = REF.replace("w          = 2.0", "w          = 1.6") + "\nratio      = 0.8"
    stage = design.load_stage(edited(cases, tmp_path, REF, new), kit)
    assert stage.device("reference").width == pytest.approx(1.6)


@pytest.mark.parametrize("key, value, loads", [
    ("w", 0.42, True), ("w", 0.41, False),
    ("l", 0.15, True), ("l", 0.14, False),
])
def test_pair_at_the_size_limits(kit, cases, tmp_path, key, value, loads):
    path = resized(cases, tmp_path, ("input", "reference"), key, value)
    if loads:
        stage = design.load_stage(path, kit)
        assert getattr(stage.device("reference"), {"w": "width", "l": "length"}[key]) == pytest.approx(value)
    else:
        with pytest.raises(design.DesignError, match="has no model"):
            design.load_stage(path, kit)
