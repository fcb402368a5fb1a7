# ----------------------------------------------------------------------------
# test_reach.py    held steps and the ladder's end from sizing runs
# ----------------------------------------------------------------------------

import copy

import numpy as np
import pytest
from scipy.special import expit

from awagm import design, measure, reach, spice
from awagm import kit as kits

CURRENT = measure.SWEEP_FIRST + measure.SWEEP_STEP * np.arange(measure.SWEEP_POINTS)   # uA
LIMITS  = measure.Limits(sigmoid=4.0, derivative=8.0)
CORNERS = {
    "tt":      {"process": "tt", "temp": 27.0,  "vdd": 1.8, "res": "nom"},
    "ss_cold": {"process": "ss", "temp": -40.0, "vdd": 1.8, "res": "high"},
}
LIMITS_DATA = {"corner": [{"name": "tt"}, {"name": "ss_cold", "cap": "high"}],
               "spec": [{"name": "sigmoid_error", "max": 4}, {"name": "derivative_error", "max": 8}]}


def entry(gain, derivative=1.0, midpoint=0.0, shift=0.0):
    """A measured setting whose VOUT1 has A gain, and whose VOUT2 is shifted by shift uA."""
    vout1 = 0.5 * expit(gain * (CURRENT - midpoint))
    vout2 = 0.5 * expit(gain * (CURRENT - midpoint - shift))
    sweep = measure.Sweep(CURRENT, vout1, vout2, np.zeros(CURRENT.shape))
    return measure.Measured(sweep, measure.fit_sigmoid(CURRENT, vout1), 1.0, derivative)


def settings(gains, derivatives):
    names = ["lowest", "nominal"] + [measure.ladder_name(step) for step in range(1, len(gains) - 1)]
    return {name: entry(gain, error) for name, gain, error in zip(names, gains, derivatives)}


# ----------------------------------------------------------------------------
# Ladder's end
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("order", [0, 1])
def test_range_at_the_last_step_fails_the_sizing(order):
    steps = [("tt", 16), ("ff_hot", 24)]
    if order:
        steps.reverse()
    with pytest.raises(reach.ReachError, match="at ff_hot every one of the 24 ladder steps passes"):
        reach.check_end(dict(steps), 24)


def test_ranges_inside_the_ladder_pass():
    reach.check_end({"tt": 16, "ff_hot": 23}, 24)


def test_highest_step_as_the_bench_finds_it():
    measured = settings([1.0, 1.3, 2.0, 3.0, 4.0], [3.0, 3.0, 4.0, 8.5, 5.0])
    assert reach.highest(measured, LIMITS) == 1


def test_ladder_with_a_gap_fails():
    measured = settings([1.0, 1.3, 2.0, 3.0], [3.0] * 4)
    del measured["ladder01"]
    with pytest.raises(reach.ReachError, match="without a gap"):
        reach.highest(measured, LIMITS)


# ----------------------------------------------------------------------------
# Offset setting
# ----------------------------------------------------------------------------


def results(wide_at=()):
    """Lowest, nominal and ladder01 at each corner; a wide setting's transition leaves the sweep there."""
    found = {}
    for corner in CORNERS:
        row = {}
        for name, gain in (("lowest", 1.0), ("nominal", 1.3), ("ladder01", 2.0)):
            wide = (corner, name) in wide_at
            row[name] = entry(0.5 if wide else gain, midpoint=4.0 if wide else 0.0)
        found[corner] = row
    return found


@pytest.mark.parametrize("wide_at, chosen", [
    ((),                                                 "lowest"),
    ((("ss_cold", "lowest"),),                           "nominal"),
    ((("tt", "lowest"), ("ss_cold", "nominal")),         "ladder01"),
])
def test_offset_takes_the_first_setting_inside_the_sweep_everywhere(wide_at, chosen):
    assert reach.offset_choice(results(wide_at), CORNERS, 1) == chosen


def test_offset_with_every_setting_outside_fails():
    wide = tuple((corner, name) for corner in CORNERS for name in ("lowest", "nominal", "ladder01"))
    with pytest.raises(reach.ReachError, match="no setting of lowest, nominal and ladder01"):
        reach.offset_choice(results(wide), CORNERS, 1)


def test_offset_looks_at_vout2_too():
    found = results()
    found["tt"]["lowest"] = entry(1.0, shift=4.5)
    assert reach.offset_choice(found, CORNERS, 1) == "nominal"


# ----------------------------------------------------------------------------
# Runs and decks
# ----------------------------------------------------------------------------


def test_runs_add_the_tt_process_at_both_temperatures():
    found = reach.runs(CORNERS, LIMITS_DATA)
    assert set(found) == {"tt", "ss_cold", "tt_held_cold", "tt_held_hot"}
    assert (found["tt_held_cold"]["temp"], found["tt_held_hot"]["temp"]) == (-40.0, 85.0)
    assert found["tt_held_cold"]["process"] == "tt" and found["ss_cold"]["cap"] == "high"

    # the limits file's corners are left as they were
    assert CORNERS["tt"]["temp"] == 27.0 and "cap" not in CORNERS["ss_cold"]


def test_runs_without_tt_fail():
    with pytest.raises(reach.ReachError, match="no corner tt"):
        reach.runs({"ss_cold": CORNERS["ss_cold"]}, LIMITS_DATA)


@pytest.mark.parametrize("corner, rescap", [
    ({"process": "tt", "temp": 27.0, "vdd": 1.8, "res": "nom", "cap": None},   "res_typical__cap_typical"),
    ({"process": "ss", "temp": -40.0, "vdd": 1.8, "res": "high", "cap": "high"}, "res_high__cap_high"),
    ({"process": "ff", "temp": 85.0, "vdd": 1.8, "res": "low", "cap": "low"},    "res_low__cap_low"),
])
def test_header_names_the_kits_files_of_the_corner(corner, rescap):
    kit = kits.load()
    lines = reach.corner_header(corner, kit)
    process = corner["process"]
    assert f".include {kit.tech}/combined/corners/{process}.spice" in lines
    assert f".include {kit.tech}/combined/rescap/{rescap}.spice" in lines
    assert f".temp {corner['temp']:g}" in lines and ".param vdd=1.8" in lines
    for line in lines:
        if line.startswith(".include"):
            assert (kit.tech / line.split()[1]).is_file(), line


def test_header_of_an_unknown_passive_fails():
    with pytest.raises(reach.ReachError, match="corner passives res = 'typ'"):
        reach.corner_header({"process": "tt", "temp": 27.0, "vdd": 1.8, "res": "typ"}, kits.load())


@pytest.mark.parametrize("text, match", [(None, "wrote no dc_lowest.txt"), ("garbled\n", "dc_lowest.txt")])
def test_run_without_or_with_garbled_output_fails(first_cut, monkeypatch, text, match):
    neuron = first_cut

    def fake(deck, deck_text=None, outputs=(), processes=None):
        if text is None:
            raise spice.SpiceError(f"deck {deck} wrote no {outputs[0]}")
        for name in outputs:
            (deck.parent / name).write_text(text)

    monkeypatch.setattr(spice, "run", fake)
    with pytest.raises(reach.ReachError, match=f"sizing run at tt: .*{match}"):
        reach.run_corner(neuron, "tt", dict(CORNERS["tt"], cap=None), kits.load(), "a test")


# ----------------------------------------------------------------------------
# Settle
# ----------------------------------------------------------------------------


def first_cut(cases, ratio):
    """The first cut's design with a held ratio, and A rising by 0.5 a step from 1, the last step failing."""
    path, data = design.read(cases / "neuron_first_cut.toml")
    resolved = copy.deepcopy(data)
    resolved["gain"]["held_ratio"] = ratio
    length = len(resolved["gain"]["ladder"])
    gains = [1.0, 1.3] + [1.0 + 0.5 * step for step in range(1, length + 1)]
    errors = [3.0] * (length + 1) + [9.0]
    return path, resolved, length, gains, errors


def test_settle_holds_each_temperatures_lowest_step_at_the_ratio(cases, monkeypatch):
    # ladder07 gives 4.5 against 4.4 at tt, and the other temperatures scale
    # A so that ladder05 and ladder09 do.
    path, resolved, length, gains, errors = first_cut(cases, 4.4)
    scales = {"tt_held_cold": 4.5 / 3.5, "tt_held_hot": 4.5 / 5.5}
    held = {"held": 7, "held_cold": 5, "held_hot": 9}

    def run_all(neuron, corners, limits, kit, source):
        found = {}
        for name in reach.runs(corners, limits):
            scale = scales.get(name, 1.0)
            found[name] = settings([gains[0]] + [gain * scale for gain in gains[1:]], errors)
        return found

    monkeypatch.setattr(reach, "run_all", run_all)
    report = reach.settle(resolved, path, kits.load(), CORNERS, LIMITS_DATA, "a test")
    assert {key: resolved["gain"][key] for key in reach.TEMPERATURES} == held
    assert report["highest"] == {"tt": length - 1, "ss_cold": length - 1}
    assert report["held"]["held"]["ratio"] == pytest.approx(4.5, rel=5e-3)
    assert report["corners"]["tt"]["derivative_error_pct_beyond"] == 9.0
    assert resolved["gain"]["offset"] == "lowest"


def test_settle_without_a_step_at_the_ratio_fails(cases, monkeypatch):
    path, resolved, _, gains, errors = first_cut(cases, 40.0)
    monkeypatch.setattr(reach, "run_all", lambda neuron, corners, limits, kit, source:
                        {name: settings(gains, errors) for name in reach.runs(corners, limits)})
    with pytest.raises(reach.ReachError, match="no ladder step at tt gives A 40 times"):
        reach.settle(resolved, path, kits.load(), CORNERS, LIMITS_DATA, "a test")
