# ----------------------------------------------------------------------------
# test_design.py    sizing input of the stage
# ----------------------------------------------------------------------------

import pytest

from awagm import design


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


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no design file"):
        design.load_stage(tmp_path / "absent.toml")


def test_garbled_file_fails(cases):
    with pytest.raises(design.DesignError):
        design.load_stage(cases / "stage_garbled.toml")


def test_missing_device_fails(cases, tmp_path):
    path = edited(cases, tmp_path, "[stage.mirror]", "[stage.spare]")
    with pytest.raises(design.DesignError, match="stage.mirror"):
        design.load_stage(path)


def test_negative_width_fails(cases, tmp_path):
    path = edited(cases, tmp_path, 'w          = 2.0', 'w          = -2.0')
    with pytest.raises(design.DesignError, match="positive"):
        design.load_stage(path)


def test_text_for_number_fails(cases, tmp_path):
    path = edited(cases, tmp_path, 'l          = 1.0', 'l          = "1.0"')
    with pytest.raises(design.DesignError, match="not a number"):
        design.load_stage(path)


def test_lvt_just_below_its_shortest_model_fails(cases, tmp_path):
    text = (cases / "stage_good.toml").read_text()
    path = tmp_path / "stage.toml"
    path.write_text(text.replace('flavour    = "pfet_01v8"\nw          = 1.0\nl          = 2.0',
                                 'flavour    = "pfet_01v8_lvt"\nw          = 1.0\nl          = 0.34', 1))
    with pytest.raises(design.DesignError, match="no model"):
        design.load_stage(path)


def test_lvt_at_its_shortest_model_loads(cases, tmp_path):
    text = (cases / "stage_good.toml").read_text()
    path = tmp_path / "stage.toml"
    path.write_text(text.replace('flavour    = "pfet_01v8"\nw          = 1.0\nl          = 2.0',
                                 'flavour    = "pfet_01v8_lvt"\nw          = 1.0\nl          = 0.35', 1))
    assert design.load_stage(path).device("load").length == pytest.approx(0.35)


def test_pmos_in_an_nmos_place_fails(cases, tmp_path):
    path = edited(cases, tmp_path, 'flavour    = "nfet_01v8_lvt"', 'flavour    = "pfet_01v8_lvt"')
    with pytest.raises(design.DesignError, match="body is VSS"):
        design.load_stage(path)


def test_tail_fingers_must_match_tail_units(cases, tmp_path):
    path = edited(cases, tmp_path, "tail_units = 3", "tail_units = 4")
    with pytest.raises(design.DesignError, match="tail_units 4"):
        design.load_stage(path)


def test_tail_finger_unlike_bias_finger_fails(cases, tmp_path):
    text = (cases / "stage_good.toml").read_text()
    path = tmp_path / "stage.toml"
    path.write_text(text.replace("[stage.tail]\nflavour    = \"nfet_01v8\"\nw          = 1.0",
                                 "[stage.tail]\nflavour    = \"nfet_01v8\"\nw          = 1.1", 1))
    with pytest.raises(design.DesignError, match="bias device's finger"):
        design.load_stage(path)
