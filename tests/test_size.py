# ----------------------------------------------------------------------------
# test_size.py    sizing report of the neuron
# ----------------------------------------------------------------------------

import copy
import json
import tempfile
from pathlib import Path

import pytest

from awagm import design, ladder, neuron, size, tables
from conftest import require_tables

ROOT   = Path(__file__).parent.parent
DESIGN = ROOT / "design" / "sigmoid_neuron.toml"
SIZING = ROOT / size.OUTPUT
LIMITS = ROOT / tables.LIMITS


@pytest.fixture(scope="module")
def corners():
    return tables.read_corners(LIMITS)


@pytest.fixture(scope="module")
def cell(kit_module):
    # the sizing that make design writes; a missing one fails, it is not skipped
    assert SIZING.is_file(), f"no sizing at {SIZING}; run make design first"
    return design.load_neuron(SIZING, kit_module)


@pytest.fixture(scope="module")
def kit_module():
    from awagm import kit as kits
    return kits.load()


@pytest.fixture(scope="module")
def built(cell, corners):
    return require_tables(sorted({device.flavour for device in cell.devices}), list(corners))


@pytest.fixture(scope="module")
def report(cell, corners, kit_module, built):
    return size.size(cell, corners, kit_module, built)


# ----------------------------------------------------------------------------
# Load resistor
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("corner, sheet", [("tt", 2000.0), ("ss_cold", 2300.0)])
def test_load_resistance_against_the_kit_formula(cell, corners, kit_module, corner, sheet):
    # body of res_xhigh_po_0p69 over its effective size, and one head at each end
    resistor = cell.resistors[0]
    width = 0.69 - 0.056
    body = sheet * (resistor.length - 0.0592) / width
    heads = 2 * 188.2 / (width + 1.41)
    measured = size.load_resistance(cell, {corner: corners[corner]}, kit_module)[corner]
    assert measured == pytest.approx(body + heads, rel=0.005)


def test_load_resistance_without_ngspice_output_fails(cell, corners, kit_module, monkeypatch, tmp_path):
    monkeypatch.setattr(size, "resistor_deck", lambda *arguments: "* no resistor\nxload top 0 0 nokit\n.end\n")
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    with pytest.raises(size.SizeError, match="no load resistance at tt"):
        size.load_resistance(cell, {"tt": corners["tt"]}, kit_module)

    # failed run's log kept
    assert [path.name for path in tmp_path.glob("awagm_load_tt_*/*.log")] == ["load.log"]


# ----------------------------------------------------------------------------
# R_AB over the settings
# ----------------------------------------------------------------------------


def test_well_on_vdd_stops_the_sizing_at_ss_cold(cell, kit_module, built):
    # R_AB's PMOS in the common well has no overdrive at ss_cold, as in the first cut
    _, data = design.read(SIZING)
    data = copy.deepcopy(data)
    assert data["neuron"]["rab_p"].pop("well") == "VREF1"
    cell = design.load_neuron(SIZING, kit_module, data)
    with pytest.raises(neuron.SizingError, match="ss_cold, setting lowest"):
        size.rab_settings(cell, "ss_cold", built)


def test_ladder_use_ends_at_the_first_device_off(cell, built):
    rows = size.rab_settings(cell, "ss_cold", built)
    usable = [row["usable"] for row in rows]
    first_off = next(index for index, row in enumerate(rows)
                     if not (row["overdrive_n"] > 0 and row["overdrive_p"] > 0))
    assert usable == [True] * first_off + [False] * (len(rows) - first_off)
    assert "r_ab" in rows[first_off - 1] and "r_ab" not in rows[first_off]


def test_eq8_stands_beside_the_tables(cell, built):
    lowest = size.rab_settings(cell, "tt", built)[0]
    assert lowest["r_ab_eq8"] == pytest.approx(lowest["r_ab"], rel=0.05)


@pytest.mark.parametrize("lowest", [{"tt": 1.0, "ss_cold": 2.0}, {"tt": 2.0, "ss_cold": 1.0}])
@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_ratio_takes_its_own_corner_lowest(cell, built, lowest, corner):
    rab = neuron.rab_of(cell)
    setting = cell.settings[1]
    step = ladder.Candidate(setting.vn, setting.vp, 0.0, {})
    ratio = size.resistance_ratio(rab, corner, step, lowest, built)
    assert ratio == pytest.approx(neuron.resistance(rab, setting, corner, built) / lowest[corner], rel=1e-9)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------


def test_report_holds_every_device_at_every_corner(cell, corners, report, tmp_path):
    path = size.write(report, tmp_path / "sigmoid_neuron.json")
    written = json.loads(path.read_text())
    names = {device.name for device in cell.devices}
    assert {entry["name"] for entry in written["devices"]} == names
    assert set(written["corners"]) == set(corners)
    for entry in written["corners"].values():
        assert set(entry["devices"]) == names
        assert entry["d_peak"] > 0 and entry["noise_rms"] > 0
    assert written["headroom"]["vds"] > written["headroom"]["required"]


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "x"\n')
    with pytest.raises(tables.TablesError, match="names no corner"):
        tables.read_corners(path)


# ----------------------------------------------------------------------------
# Transition width
# ----------------------------------------------------------------------------


def test_transition_width_hand_calculation():
    # 10-90 % of a logistic of slope 1/(n UT) in V_B, seen through 25 kOhm
    assert size.transition_width(0.038, 25e3) == pytest.approx(2 * 2.1972246 * 0.038 / 25e3, rel=1e-6)
    assert size.transition_width(0.038, 25e3) == pytest.approx(6.6795e-6, rel=1e-4)


def test_transition_comes_from_the_lowest_setting(cell, corners, report, built):
    rab = neuron.rab_of(cell)
    for corner in corners:
        entry = report["corners"][corner]
        r_ab = neuron.resistance(rab, cell.settings[0], corner, built)
        assert entry["transition_ua"] == pytest.approx(1e6 * size.transition_width(entry["slope"], r_ab),
                                                       rel=1e-9), corner
    widest = max(corners, key=lambda corner: report["corners"][corner]["transition_ua"])
    assert report["transition"] == {"corner": widest, "width_ua": report["corners"][widest]["transition_ua"]}


def test_transition_limit_stops_the_sizing(cell, corners, kit_module, built, monkeypatch):
    # a limit of 0.01 uA, a thousandth of the 10 uA input range
    monkeypatch.setattr(size, "TRANSITION", 0.001)
    with pytest.raises(size.SizeError, match="at tt the lowest gain's 10-90 % transition is [0-9.]+ uA wide, "
                                             "over 0.001 of the 10 uA input range"):
        size.size(cell, {"tt": corners["tt"]}, kit_module, built)


@pytest.mark.parametrize("width, passes", [(8.99, True), (9.01, False)])
def test_transition_limit(width, passes):
    reports = {"tt": {"transition_ua": 5.0}, "ff_hot": {"transition_ua": width}}
    if passes:
        assert size.check_transition(reports) == ("ff_hot", width)
    else:
        with pytest.raises(size.SizeError, match="at ff_hot the lowest gain's 10-90 % transition is 9.01 uA"):
            size.check_transition(reports)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_transition_picks_the_widest_in_either_order(order):
    widths = {"tt": 6.0, "ff_hot": 7.0}
    reports = {corner: {"transition_ua": widths[corner]} for corner in order}
    assert size.check_transition(reports) == ("ff_hot", 7.0)
