# ----------------------------------------------------------------------------
# test_stage_bench.py    figures of the stage bench on a stand-in
# ----------------------------------------------------------------------------

import math

import pytest

from awagm import netlist, spice

OUTPUT = "4u * (1 + slope * (v(VIN) - v(VREF))) * (1 - droop * v(VOUT)) / (1 + exp(-(v(VIN) - v(VREF) - offset) / 0.035))"
SLOPE  = 0.0865      # per V, a 3.4 % tail rise over the 0.4 V sweep

# figures that the bench prints
FIGURES = ("offset_mv", "midpoint_shift_mv", "tail_v_min", "tail_drop_pct", "iout_max_ua",
           "ratio_bottom", "ratio_top", "droop_pct")


def run(good_stage, cases, tmp_path, standin=None, **parameters):
    # The bench with the stand-in in place of the kit's models and the cell.
    text = netlist.stage_bench(good_stage, "case")
    body = standin or (cases / "stage_standin.spice").read_text()
    settings = "\n".join(f".param {name} = {value}" for name, value in parameters.items())
    deck = text.replace("* supplies and references",
                        f".param vdd = 1.8\n{body}\n{settings}\n\n* supplies and references", 1)
    result = spice.run(tmp_path / "bench.sp", deck)
    return result.printed(FIGURES), result


def logistic(x, offset=0.0):
    return 1 / (1 + math.exp(-(x - offset) / 0.035))


def half_point(current, low=-0.2, high=0.2):
    """Input at which a rising current is the mean of its two ends, by bisection."""
    target = (current(low) + current(high)) / 2
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if current(middle) < target else (low, middle)
    return (low + high) / 2


# ----------------------------------------------------------------------------
# Input sweep
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("offset_mv", [3.0, -3.0])
def test_offset_has_its_sign_and_size(good_stage, cases, tmp_path, offset_mv):
    figures, result = run(good_stage, cases, tmp_path, offset=offset_mv / 1000)
    # the ends of the sweep lie 5.7 slopes out, which leaves 0.04 mV of error
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=0.1), result.text
    assert figures["midpoint_shift_mv"] == pytest.approx(offset_mv, abs=0.1), result.text


@pytest.mark.parametrize("slope", [SLOPE, -SLOPE])
def test_rising_or_falling_tail_leaves_the_offset(good_stage, cases, tmp_path, slope):
    figures, result = run(good_stage, cases, tmp_path, slope=slope)
    assert figures["tail_drop_pct"] == pytest.approx(3.40, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=0.02), result.text

    # the output current alone has its half point moved by the tail, 1.2 mV either way
    shift = half_point(lambda x: (1 + slope * x) * logistic(x)) * 1000
    assert abs(shift) == pytest.approx(1.2, abs=0.02)
    assert figures["midpoint_shift_mv"] == pytest.approx(shift, abs=0.02)


@pytest.mark.parametrize("offset_mv", [3.0, -3.0])
def test_offset_on_a_rising_tail(good_stage, cases, tmp_path, offset_mv):
    figures, result = run(good_stage, cases, tmp_path, offset=offset_mv / 1000, slope=SLOPE)
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=0.1), result.text


def test_full_output_and_tail_figures(good_stage, cases, tmp_path):
    figures, result = run(good_stage, cases, tmp_path)

    # at VIN = VREF + 0.2 V the logistic is 1/(1 + exp(-0.2/0.035)) of 4 uA, VOUT at 0.5 V
    assert figures["iout_max_ua"] == pytest.approx(4 * logistic(0.2), rel=1e-3)

    # the tail node is lowest where VIN is lowest: VREF less 0.5 V
    assert figures["tail_v_min"] == pytest.approx(0.3, abs=1e-4)

    # the stand-in's tail current is constant
    assert figures["tail_drop_pct"] == pytest.approx(0.0, abs=1e-3)


def test_stage_that_never_switches_gives_no_offset(good_stage, cases, tmp_path):
    stuck = (cases / "stage_standin.spice").read_text().replace(f"i = {OUTPUT}", "i = 0")
    with pytest.raises(spice.SpiceError, match=r"bench\.sp .* printed an error: Error: measure +vin_offset"):
        run(good_stage, cases, tmp_path, standin=stuck)


@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_tail_drop_in_either_sense(good_stage, cases, tmp_path, slope):
    # tail current linear in VIN, 4 uA at VREF, either rising or falling
    figures, result = run(good_stage, cases, tmp_path, slope=slope)
    assert figures["tail_drop_pct"] == pytest.approx(0.16 / 4.08 * 100, rel=1e-3)


def test_tail_lowest_at_the_top_of_the_sweep(good_stage, cases, tmp_path):
    falling = (cases / "stage_standin.spice").read_text().replace(
        "btail  TAIL  VSS  v = max(v(VIN), v(VREF)) - 0.5", "btail  TAIL  VSS  v = 1.1 - max(v(VIN), v(VREF))")
    figures, result = run(good_stage, cases, tmp_path, standin=falling)
    assert figures["tail_v_min"] == pytest.approx(0.1, abs=1e-4)


def test_falling_stage_has_its_greatest_output_at_the_bottom(good_stage, cases, tmp_path):
    # output logistic in VREF - VIN, so the greatest current lies at VIN = VREF - 0.2 V
    falling = (cases / "stage_standin.spice").read_text().replace(
        "exp(-(v(VIN) - v(VREF) - offset) / 0.035)", "exp(-(v(VREF) - v(VIN) - offset) / 0.035)")
    figures, result = run(good_stage, cases, tmp_path, standin=falling, offset=0.002)
    assert figures["iout_max_ua"] == pytest.approx(4 * logistic(0.198), rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(-2.0, abs=0.1)


# ----------------------------------------------------------------------------
# Output sweep
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("droop", [0.02, -0.02])
def test_output_droop_in_either_sense(good_stage, cases, tmp_path, droop):
    figures, result = run(good_stage, cases, tmp_path, droop=droop)

    # VOUT from 0 V to the case's top of 1.36 V at VIN = VREF + 0.2 V
    assert figures["ratio_bottom"] == pytest.approx(logistic(0.2), rel=1e-4)
    assert figures["ratio_top"] == pytest.approx((1 - droop * 1.36) * logistic(0.2), rel=1e-4)
    assert figures["droop_pct"] == pytest.approx(droop * 136, rel=1e-3), result.text


def test_output_ratio_divides_out_the_tail(good_stage, cases, tmp_path):
    # the tail is 2 % above 4 uA at VIN = VREF + 0.2 V
    figures, result = run(good_stage, cases, tmp_path, slope=0.1, droop=0.02)
    assert figures["ratio_bottom"] == pytest.approx(logistic(0.2), rel=1e-4)
    assert figures["droop_pct"] == pytest.approx(2.72, rel=1e-3)


def test_output_sweep_reaches_the_design_top(good_stage):
    deck = netlist.stage_bench(good_stage, "case")
    assert f"dc vout 0 {good_stage.vout_top:.3f} " in deck
    assert good_stage.vout_top == pytest.approx(1.36)
