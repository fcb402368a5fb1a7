# ----------------------------------------------------------------------------
# measure.py    figures of the dc and noise benches
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.special import expit

from awagm import design, spice, tables

# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

DESIGN   = "build/design/sigmoid_neuron.json"
LIMITS   = "signoff/sigmoid_neuron.limits.toml"
MISMATCH = "mismatch.txt"

SWEEP_FIRST     = -5.0         # uA
SWEEP_STEP      = 0.05         # uA
SWEEP_POINTS    = 201
GRID_TOLERANCE  = 1e-12        # A, one pA on IIN
OUTPUT_BOUNDS   = (-0.5, 2.5)  # V, beyond any rail of the limits file
DESIGN_MIDPOINT = 0.0          # uA

LOWEST_FREQUENCY = 1e3         # Hz
NOISE_POINTS     = 61          # 1 kHz to 1 MHz, 20 a decade
AC_POINTS        = 121         # 1 kHz to 1 GHz, 20 a decade
POINTS_A_DECADE  = 20
NOISE_AGREEMENT  = 0.02        # of the bench's total

# deck's mid crossing against the script's
PEAK_CURRENT  = 1e-3           # uA
PEAK_ABSOLUTE = 1e-6           # V
PEAK_RELATIVE = 1e-4           # of |D|

# file     header names
COLUMNS = {
    "dc":    ("i-sweep", "vout1", "vout2", "isupply"),
    "noise": ("frequency", "onoise_spectrum"),
    "ac":    ("frequency", "gain1", "gain2"),
    "peak":  ("iin", "dpeak", "onoise_total"),
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# printed by a setting that fails outright
FAILED       = 100.0           # %
SNR_FAILED   = -100.0          # dB
RATIO_FAILED = 0.0
SHIFT_FAILED = 100.0           # uA, far outside the sweep

GAIN_BOUND    = 100 / SWEEP_STEP   # 1/uA, A at most 100 a sweep step
WIDTH_STEPS   = 4                  # narrowest 10-90 % transition, in sweep steps
TEN_NINETY    = math.log(9)        # A (I - I0) at the 90 % point
FIT_TOLERANCE = 1e-6               # relative, on A at its bound and on the width

ROLES       = ("lowest", "nominal", "highest")
HELD_CORNER = "tt"             # corner whose run finds the held step again


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Sweep:
    current: np.ndarray    # uA
    vout1: np.ndarray      # V
    vout2: np.ndarray      # V
    supply: np.ndarray     # uA

    @property
    def difference(self):
        return self.vout1 - self.vout2


@dataclass(frozen=True)
class Peak:
    current: float         # uA
    difference: float      # V
    noise: float           # V rms


@dataclass(frozen=True)
class Fit:
    offset: float          # V0, V
    swing: float           # S, V
    gain: float            # A, 1/uA
    midpoint: float        # I0, uA
    failure: str           # why the fit prints 100, empty when it does not
    determined: bool       # converged, A below its bound and S positive


@dataclass(frozen=True)
class Limits:
    sigmoid: float         # %
    derivative: float      # %


@dataclass(frozen=True)
class Measured:
    sweep: Sweep
    fit: Fit
    sigmoid_pct: float
    derivative_pct: float


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------


def read_columns(path, names):
    """Rows of a wrdata file whose header holds exactly the names given."""
    try:
        return spice.read_wrdata(path, names)
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from None


def check_rows(path, rows, expected):
    if len(rows) != expected:
        raise MeasureError(f"{path}: {len(rows)} rows, expected {expected}")


def check_at_least(path, rows, column, name, lowest, strict):
    """First row whose value in the column falls below the lowest allowed."""
    values = rows[:, column]
    bad = values <= lowest if strict else values < lowest
    if np.any(bad):
        row = int(np.argmax(bad))
        relation = "above" if strict else "at least"
        raise MeasureError(f"{path}:{row + 2}: {name} {values[row]:g} must be {relation} {lowest:g}")


def read_dc(path):
    rows = read_columns(path, COLUMNS["dc"])
    check_rows(path, rows, SWEEP_POINTS)

    # IIN grid in A
    grid = (SWEEP_FIRST + SWEEP_STEP * np.arange(SWEEP_POINTS)) * 1e-6
    off = np.abs(rows[:, 0] - grid) > GRID_TOLERANCE
    if np.any(off):
        row = int(np.argmax(off))
        raise MeasureError(f"{path}:{row + 2}: i-sweep {rows[row, 0]:.8e} A is off the grid point "
                           f"{grid[row]:.8e} A")

    # The bench writes the current drawn, bias included, so a value at or below
    # zero means that it wrote ngspice's own sign of i(vdd).
    check_at_least(path, rows, 3, "isupply", 0.0, strict=True)

    # An output beyond the rails is a point on which the simulation failed.
    for column, name in ((1, "vout1"), (2, "vout2")):
        outside = (rows[:, column] < OUTPUT_BOUNDS[0]) | (rows[:, column] > OUTPUT_BOUNDS[1])
        if np.any(outside):
            row = int(np.argmax(outside))
            raise MeasureError(f"{path}:{row + 2}: {name} of {rows[row, column]:g} V lies outside "
                               f"{OUTPUT_BOUNDS[0]:g} to {OUTPUT_BOUNDS[1]:g} V, a point the simulation got wrong")
    return Sweep(current=rows[:, 0] * 1e6, vout1=rows[:, 1], vout2=rows[:, 2], supply=rows[:, 3] * 1e6)


def check_frequencies(path, rows, expected):
    check_rows(path, rows, expected)
    grid = LOWEST_FREQUENCY * 10 ** (np.arange(expected) / POINTS_A_DECADE)
    off = np.abs(rows[:, 0] / grid - 1) > 1e-6
    if np.any(off):
        row = int(np.argmax(off))
        raise MeasureError(f"{path}:{row + 2}: frequency {rows[row, 0]:g} Hz is off the grid point "
                           f"{grid[row]:g} Hz")


def read_noise(path):
    """Frequency in Hz and output noise density in V/sqrt(Hz)."""
    rows = read_columns(path, COLUMNS["noise"])
    check_frequencies(path, rows, NOISE_POINTS)
    check_at_least(path, rows, 1, "onoise_spectrum", 0.0, strict=False)
    return rows[:, 0], rows[:, 1]


def read_ac(path):
    """Frequency in Hz and the magnitudes of VOUT1 and VOUT2 per A of IIN."""
    rows = read_columns(path, COLUMNS["ac"])
    check_frequencies(path, rows, AC_POINTS)
    check_at_least(path, rows, 1, "gain1", 0.0, strict=False)
    check_at_least(path, rows, 2, "gain2", 0.0, strict=False)
    return rows[:, 0], rows[:, 1], rows[:, 2]


def read_peak(path):
    rows = read_columns(path, COLUMNS["peak"])
    check_rows(path, rows, 1)
    current, difference, noise = rows[0]
    last = SWEEP_FIRST + SWEEP_STEP * (SWEEP_POINTS - 1)
    if not SWEEP_FIRST * 1e-6 - GRID_TOLERANCE <= current <= last * 1e-6 + GRID_TOLERANCE:
        raise MeasureError(f"{path}:2: iin {current:g} A lies outside the sweep")
    if noise <= 0:
        raise MeasureError(f"{path}:2: onoise_total {noise:g} V must be above 0")
    return Peak(current=current * 1e6, difference=difference, noise=noise)


def read_mismatch(path):
    """True in a mismatch sample, False in a corner run, as the deck read MC_MM_SWITCH."""
    path = Path(path)
    try:
        lines = spice.read_lines(path)
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from None

    # header and one value, nothing more
    if not lines or lines[0].split() != ["mismatch"]:
        header = lines[0].strip() if lines else ""
        raise MeasureError(f"{path}:1: header {header!r}, expected 'mismatch'")
    if len(lines) != 2:
        line = min(len(lines) + 1, 3)
        raise MeasureError(f"{path}:{line}: {len(lines) - 1} value lines, expected one")
    words = lines[1].split()
    try:
        value = float(words[0]) if len(words) == 1 else math.nan
    except ValueError:
        value = math.nan
    if value not in (0.0, 1.0):
        raise MeasureError(f"{path}:2: mismatch {lines[1].strip()!r} is neither 0 nor 1")
    return value == 1.0


def read_limits(path):
    """Largest sigmoid and derivative errors, from the limits rows of those names."""
    path = Path(path)
    try:
        data = tables.read_limits(path)
    except tables.TablesError as error:
        raise MeasureError(str(error)) from None
    return limits_of(data, path)


def limits_of(data, path):
    """Largest sigmoid and derivative errors from a limits file's tables."""
    rows = data.get("spec", [])
    if not isinstance(rows, list):
        raise MeasureError(f"{path}: spec is not a list of [[spec]] tables")

    values = {}
    for name in ("sigmoid_error", "derivative_error"):
        found = [row for row in rows if isinstance(row, dict) and row.get("name") == name]
        if len(found) != 1:
            raise MeasureError(f"{path}: {len(found)} [[spec]] rows named {name}, expected one")
        value = found[0].get("max")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise MeasureError(f"{path} [[spec]] {name}: max {value!r} is not a positive finite number")
        values[name] = float(value)
    return Limits(sigmoid=values["sigmoid_error"], derivative=values["derivative_error"])


def read_step(path):
    """Design step d between the stages, from the sizing that lists the settings."""
    path = Path(path)
    try:
        step = json.loads(path.read_text()).get("step")
    except (OSError, json.JSONDecodeError, AttributeError) as error:
        raise MeasureError(f"no design step in {path}: {error}") from None
    if isinstance(step, bool) or not isinstance(step, (int, float)) or not math.isfinite(step) or step <= 0:
        raise MeasureError(f"no design step in {path}: step = {step!r} is not a positive number")
    return float(step)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


# ----------------------------------------------------------------------------
# Sigmoid fit
# ----------------------------------------------------------------------------


def logistic(current, offset, swing, gain, midpoint):
    return offset + swing * expit(gain * (current - midpoint))


def slope(fit, current):
    """dVOUT1/dIIN of the fitted sigmoid, in V/uA."""
    share = expit(fit.gain * (current - fit.midpoint))
    return fit.swing * fit.gain * share * (1 - share)


def crossing(current, values, level):
    """First input at which the values reach the level, linear between points."""
    index = int(np.argmax(values >= level))
    if index == 0:
        return float(current[0])
    below, above = values[index - 1], values[index]
    return float(current[index - 1] + (level - below) / (above - below) * (current[index] - current[index - 1]))


def start(current, vout):
    """Deterministic first guess of V0, S, A and I0."""
    low, high = float(np.min(vout)), float(np.max(vout))
    swing = high - low

    # A falling output starts falling, so that the fit ends on a negative S.
    rising = vout[-1] >= vout[0]
    sign = 1.0 if rising else -1.0
    middle = crossing(current, sign * vout, sign * (low + high) / 2)

    # The steepest slope of a logistic is A S / 4.
    steepest = float(np.max(np.abs(np.diff(vout)) / np.diff(current)))
    gain = min(4 * steepest / swing, GAIN_BOUND / 2)
    return np.array([low if rising else high, sign * swing, gain, middle])


def fit_sigmoid(current, vout):
    """Least-squares logistic through VOUT1, with A bounded above."""
    current = np.asarray(current, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if float(np.max(vout) - np.min(vout)) <= 0:
        return Fit(float(vout[0]), 0.0, 0.0, float(current[0]), "the output is flat", False)

    def residuals(parameters):
        return logistic(current, *parameters) - vout

    def jacobian(parameters):
        _, swing, gain, midpoint = parameters
        share = expit(gain * (current - midpoint))
        bend = swing * share * (1 - share)
        return np.column_stack([np.ones_like(current), share, bend * (current - midpoint), -bend * gain])

    result = least_squares(residuals, start(current, vout), jac=jacobian, x_scale="jac",
                           bounds=([-np.inf, -np.inf, 0.0, -np.inf], [np.inf, np.inf, GAIN_BOUND, np.inf]),
                           ftol=1e-12, xtol=1e-12, gtol=1e-12, max_nfev=2000)
    offset, swing, gain, midpoint = (float(value) for value in result.x)

    # first failing rule names the fit's failure
    width = 2 * TEN_NINETY / gain if gain > 0 else math.inf
    rules = (
        (result.status <= 0,                                 "the fit did not converge"),
        (gain >= GAIN_BOUND * (1 - FIT_TOLERANCE),           f"A ran to its bound of {GAIN_BOUND:g} /uA"),
        (swing <= 0,                                         "the output falls"),
        (width == math.inf,                                  "the fit found no transition"),
        (midpoint - width / 2 < current[0] or midpoint + width / 2 > current[-1],
         f"the 10-90 % transition {midpoint - width / 2:.4g} to {midpoint + width / 2:.4g} uA "
         "leaves the sweep"),

        # A fit recovers A only as far as the file's nine digits allow, so a
        # transition of exactly four steps may fall short by a part in a million.
        (width < WIDTH_STEPS * SWEEP_STEP * (1 - FIT_TOLERANCE),
         f"the 10-90 % transition is {width / SWEEP_STEP:.3g} sweep steps wide, under {WIDTH_STEPS}"),
    )
    failure = next((reason for failed, reason in rules if failed), "")
    determined = result.status > 0 and 0 < gain < GAIN_BOUND * (1 - FIT_TOLERANCE) and swing > 0
    return Fit(offset, swing, gain, midpoint, failure, determined)


def sigmoid_error(fit, current, vout):
    """Largest |VOUT1 - fit| over the sweep, in % of S."""
    if fit.failure:
        return FAILED
    residual = vout - logistic(current, fit.offset, fit.swing, fit.gain, fit.midpoint)
    return float(np.max(np.abs(residual)) / fit.swing * 100)


def peak_of(difference):
    """Extreme of D with the largest magnitude, sign kept."""
    return float(difference[int(np.argmax(np.abs(difference)))])


def derivative_error(fit, current, difference):
    """Largest |D - k dVOUT1/dIIN| over the sweep, in % of the peak of k dVOUT1/dIIN."""
    if fit.failure:
        return FAILED

    # scale without shift, by linear least squares
    ideal = slope(fit, current)
    scale = float(np.dot(ideal, difference) / np.dot(ideal, ideal))
    if scale <= 0:
        return FAILED
    ideal = scale * ideal
    error = float(np.max(np.abs(difference - ideal)) / np.max(ideal) * 100)

    # A D whose extreme is negative prints the larger of 100 and its error, so
    # that a statistic over mismatch samples is not clipped at 100.
    if peak_of(difference) <= 0:
        return max(FAILED, error)
    return error


def measure(sweep):
    fit = fit_sigmoid(sweep.current, sweep.vout1)
    return Measured(sweep, fit, sigmoid_error(fit, sweep.current, sweep.vout1),
                    derivative_error(fit, sweep.current, sweep.difference))


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------


def highest_step(ladder, limits):
    """Last step of the unbroken run of passing ladder steps, 0 when ladder01 fails."""
    step = 0
    for sigmoid_pct, derivative_pct in ladder:
        if sigmoid_pct > limits.sigmoid or derivative_pct > limits.derivative:
            break
        step += 1
    return step


def ladder_name(step):
    return f"ladder{step:02d}" if step else "lowest"


def gain_ratio(highest, lowest, step):
    """A at the highest setting over A at the lowest, 1 when they are one setting."""

    # A lowest setting whose fit fails any rule leaves the ratio undecided, and
    # an undecided ratio prints its worst. A converged fit whose transition
    # leaves the sweep counts too, since its A is extrapolated.
    if lowest.failure:
        return RATIO_FAILED
    if step == 0:
        return 1.0
    return highest.gain / lowest.gain


def midpoint_shift(lowest):
    if lowest.failure:
        return SHIFT_FAILED
    return lowest.midpoint - DESIGN_MIDPOINT


def stage_offset(first, second, step):
    """Offset of stage 2 against stage 1 in uA of IIN, less the design step, from the fits of VOUT1 and VOUT2.

    VOUT1 is the mean of both stages, so its midpoint lies halfway between
    theirs, and VOUT2's is stage 2's. The design step d is in units of n*UT
    and spans d/A of IIN, with A that of VOUT2.
    """

    # Refuse a fit that fails any rule, not only one left undetermined, because
    # a converged fit whose transition leaves the sweep gives an extrapolated offset.
    if first.failure or second.failure:
        return SHIFT_FAILED
    return 2 * (second.midpoint - first.midpoint) - step / second.gain


def stage_gain(sweep):
    """Step of D across the sweep in % of VOUT1's span, and stage 1's gain over stage 2's less 1 in %.

    VOUT1 is the mean of both stages, so stage 1's gain over stage 2's is
    1 + 2 (S1/S2 - 1), with S1 and S2 the spans of VOUT1 and VOUT2 between
    the sweep ends.
    """
    first = float(sweep.vout1[-1] - sweep.vout1[0])
    second = float(sweep.vout2[-1] - sweep.vout2[0])
    if not (first > 0 and second > 0):
        return FAILED, FAILED
    top = float(sweep.difference[-1] - sweep.difference[0])
    return 100 * top / first, 200 * (first / second - 1)


def supply(sweeps):
    """Largest supply current over all sweeps, in uA."""
    return max(float(np.max(sweep.supply)) for sweep in sweeps)


def measure_settings(folder, settings):
    return {setting.name: measure(read_dc(folder / f"dc_{setting.name}.txt")) for setting in settings}


def pick(settings, measured, limits, held):
    """Highest ladder step and the setting of each role, the held step in a mismatch sample."""
    if held is None:
        ladder = [measured[setting.name] for setting in settings[2:]]
        step = highest_step([(entry.sigmoid_pct, entry.derivative_pct) for entry in ladder], limits)
    else:
        step = held
    return step, {"lowest": "lowest", "nominal": "nominal", "highest": ladder_name(step)}


def held_settings(settings, held):
    """Lowest, nominal and the held ladder step, the settings of a mismatch sample."""
    names = {"lowest", "nominal", ladder_name(held)}
    return tuple(setting for setting in settings if setting.name in names)


def held_from(measured, ratio):
    """Lowest ladder step whose A is at least ratio times the lowest setting's, 0 where none is."""
    lowest = measured["lowest"].fit
    if lowest.failure:
        return 0
    step = 1
    while ladder_name(step) in measured:
        entry = measured[ladder_name(step)].fit
        if not entry.failure and entry.gain >= ratio * lowest.gain:
            return step
        step += 1
    return 0


def check_held(measured, held, ratio, path):
    found = held_from(measured, ratio)
    if found != held:
        raise MeasureError(f"the lowest step whose A is {ratio:g} times the lowest setting's is {found} at "
                           f"{HELD_CORNER}, not the held step {held} of {path}")


def check_end(step, settings):
    """A corner whose every ladder step passes has a range that may go on past the ladder."""
    length = len(settings) - 2
    if step >= length:
        raise MeasureError(f"every one of the {length} ladder steps passes, so the range may reach past the "
                           f"ladder's end and gain_ratio is not known")


def failures(measured, report):
    for name, entry in measured.items():
        if entry.fit.failure:
            report(f"{name} prints {FAILED:g}: {entry.fit.failure}")
        elif peak_of(entry.sweep.difference) <= 0:
            report(f"{name} prints {entry.derivative_pct:g} for the derivative: D does not peak positive")
        elif entry.derivative_pct == FAILED:
            report(f"{name} prints {FAILED:g} for the derivative: D runs against the sigmoid's slope")


# ----------------------------------------------------------------------------
# Noise and bandwidth
# ----------------------------------------------------------------------------


def integrated_noise(frequency, density):
    """Rms of a noise density, as a power law between points like ngspice."""
    power = density ** 2
    total = 0.0
    for index in range(len(frequency) - 1):
        first, second = power[index], power[index + 1]
        ratio = frequency[index + 1] / frequency[index]
        if first <= 0 or second <= 0:
            total += (first + second) / 2 * (frequency[index + 1] - frequency[index])
            continue

        # Take the exponent from the logarithms of the densities, because the
        # quotient of two powers of a garbled spectrum can overflow or reach zero.
        exponent = 2 * (math.log(density[index + 1]) - math.log(density[index])) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            total += first * frequency[index] * math.log(ratio)
        else:
            total += first * frequency[index] / (exponent + 1) * (ratio ** (exponent + 1) - 1)
    return math.sqrt(total)


def snr_db(peak, noise):
    """D peak over rms noise, in dB; a peak that is not positive prints the worst."""
    if peak <= 0:
        return SNR_FAILED
    return 20 * math.log10(peak / noise)


def corner_frequency(frequency, gain, source):
    """-3 dB frequency against the gain at the file's lowest frequency, in Hz."""
    if gain[0] <= 0:
        raise MeasureError(f"{source}: no gain at {frequency[0]:g} Hz, so no -3 dB frequency")
    target = gain[0] / math.sqrt(2)
    below = gain < target
    if not np.any(below):
        raise MeasureError(f"{source}: the gain never falls by 3 dB up to {frequency[-1]:g} Hz")

    # log-log interpolation across the first crossing
    index = int(np.argmax(below))
    tiny = np.finfo(float).tiny
    first, second = math.log(max(gain[index - 1], tiny)), math.log(max(gain[index], tiny))
    share = (math.log(target) - first) / (second - first)
    low, high = math.log(frequency[index - 1]), math.log(frequency[index])
    return math.exp(low + share * (high - low))


def bandwidth_mhz(frequency, gain1, gain2, source):
    """Lower -3 dB frequency of the gains to VOUT1 and VOUT2, in MHz."""
    return min(corner_frequency(frequency, gain1, f"{source} gain1"),
               corner_frequency(frequency, gain2, f"{source} gain2")) / 1e6


def mid_crossing(sweep):
    """Input at which VOUT1 first crosses the middle of its swing, and D there, both linear between points."""
    middle = (sweep.vout1[0] + sweep.vout1[-1]) / 2
    sign = 1.0 if sweep.vout1[-1] >= sweep.vout1[0] else -1.0
    current = crossing(sweep.current, sign * sweep.vout1, sign * middle)
    return current, float(np.interp(current, sweep.current, sweep.difference))


def check_peak(peak, sweep, peak_path, dc_path):
    """Deck's input and D at the mid crossing against the script's, from the same setting's sweep."""
    current, difference = mid_crossing(sweep)
    if abs(peak.current - current) > PEAK_CURRENT:
        raise MeasureError(f"{peak_path}:2: iin {peak.current:.6g} uA differs from the {current:.6g} uA at "
                           f"which vout1 of {dc_path} crosses the middle of its swing")
    if abs(peak.difference - difference) > PEAK_ABSOLUTE + PEAK_RELATIVE * abs(difference):
        raise MeasureError(f"{peak_path}:2: dpeak {peak.difference:.8g} V differs from the {difference:.8g} V "
                           f"of vout1 - vout2 at {current:.6g} uA in {dc_path}")


def setting_snr(peak, measured):
    # A D that runs against the sigmoid's slope is a derivative of the wrong
    # sign and gets the worst snr. A gain difference between the stages can
    # instead leave a step at the top of the sweep larger than the peak, and
    # that step belongs to the derivative error.
    fit, sweep = measured.fit, measured.sweep
    if fit.failure:
        sound = peak_of(sweep.difference) > 0
    else:
        ideal = slope(fit, sweep.current)
        sound = float(np.dot(ideal, sweep.difference)) > 0
    return snr_db(peak.difference, peak.noise) if sound else SNR_FAILED


def read_noise_files(folder, name, sweep):
    noise_path, ac_path, peak_path = (folder / f"{kind}_{name}.txt" for kind in ("noise", "ac", "peak"))
    frequency, density = read_noise(noise_path)
    ac = read_ac(ac_path)
    peak = read_peak(peak_path)

    # The signal is D where VOUT1 crosses the middle of its swing. The largest
    # D would move onto the step that a gain difference between the stages
    # leaves at the top of the sweep.
    check_peak(peak, sweep, peak_path, folder / f"dc_{name}.txt")

    # The total must come from the same spectrum; a V^2 total or another band
    # would leave this agreement by far.
    total = integrated_noise(frequency, density)
    if not math.isfinite(total):
        raise MeasureError(f"{noise_path}: the spectrum integrates to {total:g} V rms, not a finite total")
    if abs(total - peak.noise) > NOISE_AGREEMENT * peak.noise:
        raise MeasureError(f"{peak_path}:2: onoise_total {peak.noise:.4g} V differs from the "
                           f"{total:.4g} V rms of {noise_path}")
    return ac, peak


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------


def dc_figures(folder, settings, limits, design_step, offset_name, held=None, report=lambda line: None):
    """Figures of the dc bench, at the held step when held is given and at the step found otherwise."""
    measured = measure_settings(folder, settings)
    step, roles = pick(settings, measured, limits, held)
    chosen = {role: measured[name] for role, name in roles.items()}
    lowest, highest = chosen["lowest"].fit, chosen["highest"].fit
    failures(measured, report)

    figures = [
        ("sigmoid_error_pct",    max(entry.sigmoid_pct for entry in chosen.values())),
        ("derivative_error_pct", max(entry.derivative_pct for entry in chosen.values())),
        ("gain_ratio",           gain_ratio(highest, lowest, step)),
        ("midpoint_shift_ua",    midpoint_shift(lowest)),
        ("supply_ua",            supply(entry.sweep for entry in measured.values())),
    ]
    figures += [(f"sigmoid_error_pct_{role}", chosen[role].sigmoid_pct) for role in ROLES]
    figures += [(f"derivative_error_pct_{role}", chosen[role].derivative_pct) for role in ROLES]

    # A sample has no search and so no step beyond. When the highest is the
    # last ladder step there is none either, and neither figure is printed.
    beyond = ladder_name(step + 1)
    if held is None and beyond in measured:
        figures += [("sigmoid_error_pct_beyond",    measured[beyond].sigmoid_pct),
                    ("derivative_error_pct_beyond", measured[beyond].derivative_pct)]

    # Take the offset between the stages at the sizing's setting, whose fits
    # stay inside the sweep at every corner.
    first = measured[offset_name]
    second = fit_sigmoid(first.sweep.current, first.sweep.vout2)
    offset = stage_offset(first.fit, second, design_step)

    # Take the gain difference from the plateaus at the highest gain, because
    # the lowest gain's plateaus lie outside the sweep and its fits extrapolate them.
    top, gain = stage_gain(chosen["highest"].sweep)

    figures += [
        ("gain_a_lowest",   lowest.gain),
        ("gain_a_highest",  highest.gain),
        ("highest_step",    step),
        ("stage_offset_ua", offset),
        ("step_top_pct",    top),
        ("stage_gain_pct",  gain),
    ]
    return figures


def noise_figures(folder, settings, limits, held=None, report=lambda line: None):
    """Figures of the noise bench, at the held step when held is given and at the step found otherwise."""
    measured = measure_settings(folder, settings)
    step, roles = pick(settings, measured, limits, held)
    files = {setting.name: read_noise_files(folder, setting.name, measured[setting.name].sweep)
             for setting in settings}
    failures(measured, report)

    snr, bandwidth = {}, {}
    for role, name in roles.items():
        (frequency, gain1, gain2), peak = files[name]
        snr[role] = setting_snr(peak, measured[name])
        bandwidth[role] = bandwidth_mhz(frequency, gain1, gain2, folder / f"ac_{name}.txt")

    figures = [
        ("snr_db",        min(snr.values())),
        ("bandwidth_mhz", min(bandwidth.values())),
    ]
    figures += [(f"snr_db_{role}", snr[role]) for role in ROLES]
    figures += [(f"bandwidth_mhz_{role}", bandwidth[role]) for role in ROLES]
    figures.append(("highest_step", step))
    return figures


def number(value):
    if isinstance(value, int):
        return str(value)

    # Fixed decimals keep a midpoint near zero from printing as 1e-07, which
    # reads as a figure that lost its unit's prefix.
    return f"{round(value, 6) + 0.0:.6f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m awagm.measure",
                                     description="figures of the sigmoid neuron's dc and noise benches")
    parser.add_argument("bench", choices=("dc", "noise"), help="bench whose run folder SIGNOFF_DIR holds")
    parser.add_argument("--design", default=DESIGN, help="sizing that lists the gain settings and the held step")
    parser.add_argument("--limits", default=LIMITS, help="limits file of the error rows")
    arguments = parser.parse_args(argv)
    notes = []

    # every figure computed before the first is printed
    try:
        folder = run_folder()
        sample = read_mismatch(folder / MISMATCH)
        settings = design.load_gain(arguments.design)
        limits = read_limits(arguments.limits)

        # Measure a mismatch sample at the gain code held from the run without
        # mismatch, because a code searched again in each sample would pick
        # one at which that sample passes.
        corner = os.environ.get("SIGNOFF_CORNER")
        held = design.held_step(arguments.design)
        code = held if sample else None
        if sample:
            settings = held_settings(settings, held)
        if arguments.bench == "dc":
            figures = dc_figures(folder, settings, limits, read_step(arguments.design),
                                 design.offset_setting(arguments.design), code, notes.append)
        else:
            figures = noise_figures(folder, settings, limits, code, notes.append)

        # A corner run's range must end inside the ladder. The tests and the
        # project's own runs set no SIGNOFF_CORNER, and skip only the held
        # step's comparison.
        if not sample:
            check_end(dict(figures)["highest_step"], settings)
        if not sample and corner == HELD_CORNER:
            check_held(measure_settings(folder, settings), held, design.held_ratio(arguments.design),
                       arguments.design)
        names = [name for name, _ in figures]
        if len(set(names)) != len(names):
            raise MeasureError(f"a figure is named twice in {', '.join(names)}")
    except (MeasureError, design.DesignError) as error:
        print(f"awagm measure {arguments.bench}: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"awagm measure {arguments.bench}: {note}", file=sys.stderr)
    print("\n".join(f"{name} = {number(value)}" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
