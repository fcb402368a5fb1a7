# ----------------------------------------------------------------------------
# test_ladder.py    balanced gain ladder on made-up R_AB
# ----------------------------------------------------------------------------

import math

import pytest

from awagm import ladder
from awagm import neuron as equations

CORNERS = ("tt", "ss_cold")
VREF1   = 0.8       # V


def candidate(vn, tilts):
    return ladder.Candidate(vn, 0.0, 0.0, tilts)


# ----------------------------------------------------------------------------
# Choice of a step
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("order", [0, 1])
def test_choice_takes_the_least_worst_tilt_in_either_order(order):
    # the first is worse at ss_cold, the second at tt, and the second's worst is less
    pair = [candidate(1.70, {"tt": 3.0, "ss_cold": -5.0}), candidate(1.65, {"tt": 4.0, "ss_cold": 1.0})]
    if order:
        pair.reverse()
    assert ladder.choose(pair, CORNERS).vn == 1.65


@pytest.mark.parametrize("order", [0, 1])
def test_choice_looks_only_at_the_limiting_corners(order):
    pair = [candidate(1.70, {"tt": 3.0, "ss_cold": -50.0}), candidate(1.65, {"tt": 4.0, "ss_cold": 1.0})]
    if order:
        pair.reverse()
    assert ladder.choose(pair, ["tt"]).vn == 1.70


def test_choice_of_equals_takes_the_first():
    pair = [candidate(1.70, {"tt": -2.0}), candidate(1.65, {"tt": 2.0})]
    assert ladder.choose(pair, ["tt"]).vn == 1.70


@pytest.mark.parametrize("candidates, match", [
    ([],                                  "no candidate step"),
    ([candidate(1.70, {"tt": 1.0})],      "no tilt at ss_cold"),
])
def test_choice_without_candidates_or_tilts_fails(candidates, match):
    with pytest.raises(ladder.LadderError, match=match):
        ladder.choose(candidates, CORNERS)


# ----------------------------------------------------------------------------
# Tilt against a hand calculation
# ----------------------------------------------------------------------------


def test_tilt_of_unbalanced_square_law_devices(monkeypatch):
    # Square-law devices in triode with their sources at A have conductances
    # gn = bn (VN - VT - V_B) and gp = bp (V_B - VP - VT), so the sum moves by
    # x = (bn - bp) w across half the window w = 2.2 * 40 mV. At VN 1.8 V, VP
    # 0, VT 0.4 V and V_B 0.8 V the sum is g0 = 0.6 bn + 0.4 bp, and the
    # tilt is 1/(g0 - x) - 1/(g0 + x) over 1/g0, or 2 x g0 / (g0^2 - x^2).
    beta_n, beta_p, threshold = 2e-5, 1e-5, 0.4

    def conductances(rab, setting, corner, v_b=None, tables=None):
        v_b = rab.vref1 if v_b is None else v_b
        return (beta_n * (setting.vn - threshold - v_b), beta_p * (v_b - setting.vp - threshold))

    monkeypatch.setattr(equations, "conductances", conductances)
    rab = equations.Rab(None, None, VREF1)
    shift = (beta_n - beta_p) * 2.2 * 0.04
    total = 0.6 * beta_n + 0.4 * beta_p
    expected = 100 * 2 * shift * total / (total ** 2 - shift ** 2)
    assert expected == pytest.approx(11.03, abs=0.01)
    assert ladder.tilt(rab, 1.8, 0.0, "tt", 0.04) == pytest.approx(expected, rel=1e-9)

    # balanced devices do not tilt, and the sign follows the stronger device
    beta_n = beta_p
    assert ladder.tilt(rab, 1.8, 0.0, "tt", 0.04) == pytest.approx(0.0, abs=1e-9)
    beta_n = 0.5 * beta_p
    assert ladder.tilt(rab, 1.8, 0.0, "tt", 0.04) < 0


def test_tilt_where_no_device_conducts_is_infinite(monkeypatch):
    monkeypatch.setattr(equations, "conductances", lambda *arguments, **keywords: (0.0, 0.0))
    assert ladder.tilt(equations.Rab(None, None, VREF1), 1.8, 0.0, "tt", 0.04) == math.inf


# ----------------------------------------------------------------------------
# Climb on a made-up R_AB
# ----------------------------------------------------------------------------


def made_up(rates=(4.0, 8.0)):
    """R_AB ratio and tilt at each corner; the tilt asks for VN alone above 1.5 V, VP alone below."""
    def ratio_of(vn, vp, corner):
        rate = dict(zip(CORNERS, rates))[corner]
        return math.exp(rate * ((1.8 - vn) + vp))

    def tilt_of(vn, vp, corner):
        return 100 * vp if vn > 1.5 + 1e-9 else 100 * (1.5 - vn) + 0.1 * vp
    return ratio_of, tilt_of


def test_climb_follows_the_least_tilt():
    ratio_of, tilt_of = made_up()
    steps = ladder.climb((1.8, 0.0), 1.3, 8.0, 16.0, 24, CORNERS, ratio_of, tilt_of, VREF1)
    assert steps is not None
    angles = [step.angle for step in steps]

    # VN falls alone to 1.5 V, one step crosses it, and then VP rises alone.
    turn = next(index for index, step in enumerate(steps) if step.vn <= 1.5 + 1e-9)
    assert 0 < turn < len(steps) - 1
    assert all(angle == 0.0 for angle in angles[:turn])
    assert all(step.vn == steps[turn].vn for step in steps[turn:])
    assert all(angle == 90.0 for angle in angles[turn + 1:])
    assert all(ratio_of(steps[-1].vn, steps[-1].vp, corner) >= 16.0 for corner in CORNERS)


def test_step_rises_no_limiting_corner_by_more_than_the_rise():
    ratio_of, tilt_of = made_up()
    start = (1.8, 0.0)
    steps = ladder.climb(start, 1.3, 8.0, 16.0, 24, CORNERS, ratio_of, tilt_of, VREF1)
    previous = start
    for step in steps:
        limiting = [corner for corner in CORNERS if ratio_of(*previous, corner) < 8.0] or ["tt"]
        for corner in limiting:
            # the 5 mV grid may round a step up by half a grid step
            rise = ratio_of(step.vn, step.vp, corner) / ratio_of(*previous, corner)
            allowed = 1.3 * math.exp(8.0 * ladder.GATE_STEP)
            assert rise <= allowed, (step, corner)
        previous = (step.vn, step.vp)


def test_least_rise_is_the_least_that_reaches():
    ratio_of, tilt_of = made_up()
    rise, steps = ladder.least_rise((1.8, 0.0), 8.0, 16.0, 10, CORNERS, ratio_of, tilt_of, VREF1)
    assert len(steps) <= 10
    finer = rise - (ladder.RISE_RANGE[1] - ladder.RISE_RANGE[0]) / 2 ** ladder.RISE_HALVINGS
    assert ladder.climb((1.8, 0.0), finer, 8.0, 16.0, 10, CORNERS, ratio_of, tilt_of, VREF1) is None


def test_unreachable_ladder_fails():
    ratio_of, tilt_of = made_up(rates=(0.01, 0.01))
    with pytest.raises(ladder.LadderError, match="no ladder of at most 24 settings"):
        ladder.least_rise((1.8, 0.0), 8.0, 16.0, 24, CORNERS, ratio_of, tilt_of, VREF1)


def test_steps_keep_the_gates_on_their_side_of_vref1():
    # R_AB that barely rises drives every step to the longest travel
    ratio_of, tilt_of = made_up(rates=(0.5, 0.5))
    steps = ladder.climb((1.8, 0.0), 1.2, 8.0, 1e9, 24, CORNERS, ratio_of, tilt_of, VREF1)
    assert steps is None
    found = ladder.candidates_from((0.82, 0.78), 2.0, CORNERS, CORNERS, ratio_of, tilt_of, VREF1)
    assert found and all(each.vn >= VREF1 and each.vp <= VREF1 for each in found)


def test_nominal_takes_the_direction_least_tilted_at_its_corner():
    ratio_of, _ = made_up()

    # ss_cold is least tilted where VP rises alone, tt where VN falls alone
    def tilt_of(vn, vp, corner):
        return 100 * (1.8 - vn) if corner == "ss_cold" else 100 * vp

    chosen = ladder.nominal((1.8, 0.0), 1.3, "ss_cold", "tt", ratio_of, tilt_of, VREF1)
    assert chosen.angle == 90.0 and chosen.vn == 1.8
    assert ratio_of(chosen.vn, chosen.vp, "tt") == pytest.approx(1.3, rel=0.02)


def test_balanced_needs_the_reference_and_nominal_corners():
    rab = equations.Rab(None, None, VREF1)
    with pytest.raises(ladder.LadderError, match="no corner ss_cold"):
        ladder.balanced(rab, {"tt": {}}, {"tt": 0.04}, {"tt": 1e5}, 1.3, 8.0, 16.0, 24, "tt")


def test_grid_and_directions():
    assert ladder.on_grid(1.7123) == 1.71
    angles = [angle for angle, _, _ in ladder.directions()]
    assert angles[0] == 0.0 and angles[-1] == 90.0 and len(angles) == ladder.ANGLES
    assert all(move_n <= 0 <= move_p for _, move_n, move_p in ladder.directions())
