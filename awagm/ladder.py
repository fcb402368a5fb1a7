# ----------------------------------------------------------------------------
# ladder.py    gain ladder balanced on R_AB's triode grid
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from awagm import design
from awagm import neuron as equations
from awagm.tables import TABLES

GATE_STEP      = 0.005        # V, grid of VN and VP
ANGLES         = 7            # directions from VN alone (0 deg) to VP alone (90 deg)
BISECTIONS     = 12           # of a step's travel
TRAVEL         = 0.5          # V, longest move of one step
RISE_RANGE     = (1.0, 2.0)   # of R_AB a step, the rises searched
RISE_HALVINGS  = 7            # of RISE_RANGE, 0.008 of rise
NOMINAL_CORNER = "ss_cold"    # corner whose balance picks the nominal setting


class LadderError(Exception):
    pass


@dataclass(frozen=True)
class Candidate:
    vn: float            # V
    vp: float            # V
    angle: float         # deg, 0 moves VN down alone, 90 moves VP up alone
    tilts: dict          # corner: tilt in %


# ----------------------------------------------------------------------------
# R_AB from the triode grid
# ----------------------------------------------------------------------------


def resistance(rab, vn, vp, corner, v_b=None, tables=TABLES):
    """Incremental R_AB in ohm at V_B, infinite where neither device conducts."""
    total = sum(equations.conductances(rab, design.Setting("step", vn, vp), corner, v_b, tables))
    return 1.0 / total if total > 0 else math.inf


def tilt(rab, vn, vp, corner, slope_voltage, tables=TABLES):
    """Incremental R_AB at the window's top less that at its bottom, in % of the centre's.

    The NMOS's conductance falls and the PMOS's rises as V_B rises, so
    their slopes cancel where the two are balanced and the tilt is zero.
    The window is the flatness window, VREF1 +- 2.2 n*UT.
    """
    span = equations.WINDOW * slope_voltage
    low, centre, high = (resistance(rab, vn, vp, corner, rab.vref1 + offset, tables)
                         for offset in (-span, 0.0, span))
    if not math.isfinite(low + centre + high):
        return math.inf
    return 100.0 * (high - low) / centre


def worst_tilt(candidate, corners):
    return max(abs(candidate.tilts[corner]) for corner in corners)


def choose(candidates, corners):
    """The candidate of least worst |tilt| over the corners, the first of equals."""
    if not candidates:
        raise LadderError("no candidate step to choose from")
    missing = [corner for candidate in candidates for corner in corners if corner not in candidate.tilts]
    if missing:
        raise LadderError(f"a candidate has no tilt at {missing[0]}")
    return min(candidates, key=lambda candidate: worst_tilt(candidate, corners))


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------


def directions():
    """(dVN, dVP) a volt of travel, VN falling and VP rising."""
    return [(angle, -math.cos(math.radians(angle)), math.sin(math.radians(angle)))
            for angle in (90.0 * index / (ANGLES - 1) for index in range(ANGLES))]


def on_grid(value):
    return round(round(value / GATE_STEP) * GATE_STEP, 6)


def travel_to(rise, start, direction, ratio_of, corners, vref1):
    """Travel along a direction that raises no corner's R_AB by more than rise, kept between the rails of the grid."""
    vn, vp = start
    _, move_n, move_p = direction
    limit = TRAVEL
    if move_n < 0:
        limit = min(limit, (vn - vref1) / -move_n)
    if move_p > 0:
        limit = min(limit, (vref1 - vp) / move_p)
    here = {corner: ratio_of(vn, vp, corner) for corner in corners}

    def too_far(travel):
        return any(ratio_of(vn + move_n * travel, vp + move_p * travel, corner) > rise * here[corner]
                   for corner in corners)

    near, far = 0.0, limit
    if not too_far(far):
        return far
    for _ in range(BISECTIONS):
        middle = 0.5 * (near + far)
        near, far = (near, middle) if too_far(middle) else (middle, far)
    return near


def candidates_from(start, rise, limiting, all_corners, ratio_of, tilt_of, vref1):
    """One candidate a direction, each a step that raises the limiting corners' R_AB by at most rise."""
    found = []
    for direction in directions():
        travel = travel_to(rise, start, direction, ratio_of, limiting, vref1)
        vn, vp = on_grid(start[0] + direction[1] * travel), on_grid(start[1] + direction[2] * travel)
        if (vn, vp) == tuple(start) or vn < vref1 or vp > vref1:
            continue
        found.append(Candidate(vn, vp, direction[0], {corner: tilt_of(vn, vp, corner) for corner in all_corners}))
    return found


def climb(start, rise, fine, reach, limit, corners, ratio_of, tilt_of, vref1):
    """Settings from start until every corner's R_AB is reach times its lowest; None past limit settings.

    The corners whose R_AB is below fine times their lowest set each step's
    length and its direction. Once all are above it, the corner of least
    R_AB does, because only the far end of that corner's range is left.
    """
    vn, vp = start
    steps = []
    while True:
        ratios = {corner: ratio_of(vn, vp, corner) for corner in corners}
        if all(ratios[corner] >= reach for corner in corners):
            return steps
        if len(steps) == limit:
            return None
        limiting = ([corner for corner in corners if ratios[corner] < fine]
                    or [min(corners, key=lambda corner: ratios[corner])])
        found = candidates_from((vn, vp), rise, limiting, corners, ratio_of, tilt_of, vref1)
        if not found:
            return None
        best = choose(found, limiting)
        vn, vp = best.vn, best.vp
        steps.append(best)


def least_rise(start, fine, reach, limit, corners, ratio_of, tilt_of, vref1):
    """The least rise a step, to RISE_RANGE's resolution, whose ladder reaches within limit settings."""
    low, high = RISE_RANGE
    steps = climb(start, high, fine, reach, limit, corners, ratio_of, tilt_of, vref1)
    if steps is None:
        raise LadderError(f"no ladder of at most {limit} settings brings every corner's R_AB to {reach:g} times "
                          f"its lowest with rises of up to {high:g} a step")
    for _ in range(RISE_HALVINGS):
        middle = 0.5 * (low + high)
        found = climb(start, middle, fine, reach, limit, corners, ratio_of, tilt_of, vref1)
        if found is None:
            low = middle
        else:
            high, steps = middle, found
    return high, steps


def nominal(start, rise, corner, ratio_corner, ratio_of, tilt_of, vref1):
    """The setting one step of rise at ratio_corner from start, the direction of least |tilt| at corner."""
    found = candidates_from(start, rise, [ratio_corner], [corner], ratio_of, tilt_of, vref1)
    return choose(found, [corner])


# ----------------------------------------------------------------------------
# Whole ladder
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Ladder:
    rise: float          # of R_AB a step, at most, at a limiting corner
    nominal: Candidate
    steps: list          # Candidate


def balanced(rab, corners, slopes, lowest, nominal_rise, fine, reach, limit, reference, tables=TABLES):
    """Nominal setting and ladder of R_AB from its lowest setting, balanced step by step."""
    missing = [corner for corner in (reference, NOMINAL_CORNER) if corner not in corners]
    if missing:
        raise LadderError(f"the limits file names no corner {missing[0]}")
    cache = {}

    def ratio_of(vn, vp, corner):
        key = ("ratio", vn, vp, corner)
        if key not in cache:
            cache[key] = resistance(rab, vn, vp, corner, tables=tables) / lowest[corner]
        return cache[key]

    def tilt_of(vn, vp, corner):
        key = ("tilt", vn, vp, corner)
        if key not in cache:
            cache[key] = tilt(rab, vn, vp, corner, slopes[corner], tables)
        return cache[key]

    start = (design.SUPPLY, 0.0)
    chosen = nominal(start, nominal_rise, NOMINAL_CORNER, reference, ratio_of, tilt_of, rab.vref1)
    rise, steps = least_rise(start, fine, reach, limit, list(corners), ratio_of, tilt_of, rab.vref1)
    return Ladder(rise, chosen, steps)
