# ----------------------------------------------------------------------------
# test_design.py    design reader of the stage, cell and gain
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


# ----------------------------------------------------------------------------
# Bounds of the stage
# ----------------------------------------------------------------------------

# edit of the good case      replaced by                   error
ZERO_EDITS = (
    ("ibias      = 1e-6",    "ibias      = 0",             "ibias = 0 must be above 0"),
    ("vref       = 0.8",     "vref       = 0",             "vref = 0 must be above 0"),
    ("vout_top   = 1.36",    "vout_top   = 0",             "vout_top = 0 must be above 0"),
    ("tail_units = 3",       "tail_units = 0",             "tail_units = 0 must be above 0"),
    ("w          = 2.0",     "w          = 0",             "w = 0 must be above 0"),
    ("l          = 1.0",     "l          = 0",             "l = 0 must be above 0"),
    (MIRROR,                 MIRROR.replace("fingers    = 2", "fingers    = 0"), "fingers = 0 must be above 0"),
    (MIRROR,                 MIRROR + "\nratio      = 0", "ratio = 0 must be above 0"),
)


@pytest.mark.parametrize("old, new, error", ZERO_EDITS)
def test_zero_fails(kit, cases, tmp_path, old, new, error):
    with pytest.raises(design.DesignError, match=error):
        design.load_stage(edited(cases, tmp_path, old, new), kit)


@pytest.mark.parametrize("old, new, key, value", [
    ("ibias      = 1e-6",  "ibias      = 20e-6",  "ibias",    20e-6),
    ("vref       = 0.8",   "vref       = 1.8",    "vref",     1.8),
    ("vout_top   = 1.36",  "vout_top   = 1.8",    "vout_top", 1.8),
])
def test_value_at_its_highest_loads(kit, cases, tmp_path, old, new, key, value):
    stage = design.load_stage(edited(cases, tmp_path, old, new), kit)
    assert getattr(stage, key) == value


@pytest.mark.parametrize("old, new, error", [
    ("ibias      = 1e-6",  "ibias      = 20.001e-6", "ibias = 2.0001e-05 must be at most 2e-05"),
    ("vref       = 0.8",   "vref       = 1.801",     "vref = 1.801 must be at most 1.8"),
    ("vout_top   = 1.36",  "vout_top   = 1.801",     "vout_top = 1.801 must be at most 1.8"),
])
def test_value_just_above_its_highest_fails(kit, cases, tmp_path, old, new, error):
    with pytest.raises(design.DesignError, match=error):
        design.load_stage(edited(cases, tmp_path, old, new), kit)


@pytest.mark.parametrize("old, new, error", [
    ("ibias      = 1e-6",  "ibias      = nan",       "ibias = nan is not a finite number"),
    (MIRROR,               MIRROR.replace("fingers    = 2", "fingers    = inf"), "fingers = inf is not a finite number"),
])
def test_value_that_is_not_finite_fails(kit, cases, tmp_path, old, new, error):
    with pytest.raises(design.DesignError, match=error):
        design.load_stage(edited(cases, tmp_path, old, new), kit)


@pytest.mark.parametrize("key", ["w", "l"])
def test_pair_of_infinite_size_fails(kit, cases, tmp_path, key):
    path = resized(cases, tmp_path, ("input", "reference"), key, "inf")
    with pytest.raises(design.DesignError, match=f"{key} = inf is not a finite number"):
        design.load_stage(path, kit)


@pytest.mark.parametrize("key, value, error", [
    ("l",       2.5,               "nfet_01v8 of w = 1.0 um, l = 2.5 um differs"),
    ("flavour", '"nfet_01v8_lvt"', "nfet_01v8_lvt of w = 1.0 um, l = 2.0 um differs"),
])
def test_tail_finger_unlike_the_bias_finger_fails(kit, cases, tmp_path, key, value, error):
    path = resized(cases, tmp_path, ("tail",), key, value)
    with pytest.raises(design.DesignError, match=f"{error} from the bias device's finger"):
        design.load_stage(path, kit)


# ----------------------------------------------------------------------------
# Whole cell and gain settings
# ----------------------------------------------------------------------------

RAB_P   = '[neuron.rab_p]\nflavour    = "pfet_01v8_lvt"'
LOWEST  = "lowest     = [1.8, 0.0]"
NOMINAL = "nominal    = [1.7, 0.1]"
LADDER  = "ladder     = [[1.75, 0.05], [1.70, 0.10], [1.65, 0.15]]"


def load_edited_neuron(kit, tmp_path, old, new):
    return design.load_neuron(edited_case("neuron_good.toml", tmp_path, old, new), kit)


@pytest.mark.parametrize("well", ["VDD", "VREF1"])
def test_rab_well_on_a_known_net_loads(kit, tmp_path, well):
    neuron = load_edited_neuron(kit, tmp_path, RAB_P, f'{RAB_P}\nwell       = "{well}"')
    assert neuron.devices[1].body == well


@pytest.mark.parametrize("new, error", [
    (f'{RAB_P}\nwell       = "IIN"',                                     "well = 'IIN' must be VDD or VREF1"),
    (f'{RAB_P}\nwell       = 1',                                         "well = 1 must be VDD or VREF1"),
    (RAB_P.replace("pfet", "nfet") + '\nwell       = "VSS"',             "well = 'VSS' must be VDD or VREF1"),
])
def test_rab_well_on_another_net_fails(kit, tmp_path, new, error):
    with pytest.raises(design.DesignError, match=error):
        load_edited_neuron(kit, tmp_path, RAB_P, new)


def test_load_resistor_of_infinite_length_fails(kit, tmp_path):
    with pytest.raises(design.DesignError, match="l = inf is not a finite number"):
        load_edited_neuron(kit, tmp_path, "l          = 50.0", "l          = inf")


@pytest.mark.parametrize("old, new, error", [
    (NOMINAL, "nominal    = [1.81, 0.1]",  "nominal = \\[1.81, 0.1\\] lies outside 0 to 1.8 V"),
    (NOMINAL, "nominal    = [-0.01, 0.1]", "nominal = \\[-0.01, 0.1\\] lies outside 0 to 1.8 V"),
    (NOMINAL, "nominal    = [1.7, -0.01]", "nominal = \\[1.7, -0.01\\] lies outside 0 to 1.8 V"),
    (LADDER,  LADDER.replace("1.70", "1.81"), "ladder02 = \\[1.81, 0.1\\] lies outside 0 to 1.8 V"),
    (LOWEST,  "lowest     = [1.8, 0.1]",   "lowest = \\[1.8, 0.1\\] must be \\[1.8, 0\\]"),
    (LOWEST,  "lowest     = [1.79, 0.0]",  "lowest = \\[1.79, 0\\] must be \\[1.8, 0\\]"),
])
def test_setting_out_of_place_fails(kit, tmp_path, old, new, error):
    with pytest.raises(design.DesignError, match=error):
        load_edited_neuron(kit, tmp_path, old, new)


@pytest.mark.parametrize("value", [(0.0, 1.8), (1.8, 0.0)])
def test_setting_at_the_rails_loads(kit, tmp_path, value):
    neuron = load_edited_neuron(kit, tmp_path, NOMINAL, f"nominal    = [{value[0]}, {value[1]}]")
    assert (neuron.settings[1].vn, neuron.settings[1].vp) == value
