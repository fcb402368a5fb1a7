# ----------------------------------------------------------------------------
# test_measure.py    bench figures of the neuron on synthetic files
# ----------------------------------------------------------------------------

import json
import math
import re
import tomllib
import warnings
from pathlib import Path

import numpy as np
import pytest
from scipy.special import expit

from awagm import design, measure

ROOT    = Path(__file__).parent.parent
LIMITS  = ROOT / "signoff" / "sigmoid_neuron.limits.toml"
FORMAT  = Path(__file__).parent / "cases" / "measure"
CURRENT = measure.SWEEP_FIRST + measure.SWEEP_STEP * np.arange(measure.SWEEP_POINTS)   # uA
NOISE   = 1e3 * 10 ** (np.arange(measure.NOISE_POINTS) / 20)                           # Hz
AC      = 1e3 * 10 ** (np.arange(measure.AC_POINTS) / 20)                              # Hz

# as ngspice wrdata writes them
HEADERS = {
    "dc":    " i-sweep         vout1           vout2           isupply        ",
    "noise": " frequency       onoise_spectrum",
    "ac":    " frequency       gain1           gain2          ",
    "peak":  " iin             dpeak           onoise_total   ",
}

DESIGN = """\
[gain]
lowest     = [1.8, 0.0]
nominal    = [1.7, 0.1]
ladder     = [[1.775, 0.025], [1.75, 0.05], [1.725, 0.075], [1.7, 0.1]]
held       = 3
held_ratio = 3.0
offset     = "lowest"
"""

# A of 40 /uA leaves ladder04's transition under four sweep steps wide, so
# that it fails and a corner's range ends inside the ladder.
# setting    A, 1/uA
GAINS = {
    "lowest":   1.0,
    "nominal":  2.5,
    "ladder01": 1.5,
    "ladder02": 2.5,
    "ladder03": 4.0,
    "ladder04": 40.0,
}
LOWEST_MIDPOINT = 0.3                              # uA
STEP            = 0.2                              # design step d, in n UT
RESISTOR        = 0.25                             # V/uA, each output's load
TAIL            = 4.0                              # uA, a stage's output current on its upper plateau
SWING           = RESISTOR * TAIL                  # V
PEAK            = SWING / 2 * math.tanh(STEP / 4)  # V, D at the mid crossing
RMS             = PEAK / 1000                      # V, so 60 dB
SUPPLY          = 5.0                              # uA
LOWEST_SNR      = 1e-3                             # dB
POLES           = (5e6, 8e6)                       # Hz, VOUT1 and VOUT2

# The lowest setting's plateaus lie partly outside the sweep, so the middle of
# its ends sits 8 nA below its midpoint and its snr 0.9 mdB below 60 dB.


# ----------------------------------------------------------------------------
# Synthetic bench files
# ----------------------------------------------------------------------------


def sigmoid(gain, midpoint=0.0, swing=1.0, offset=0.2, shift=0.0):
    return offset + swing * expit(gain * (CURRENT - midpoint) - shift)


def centred(gain, midpoint=0.0, step=STEP, offset=0.0, gains=(1.0, 1.0), resistors=(RESISTOR, RESISTOR)):
    """VOUT1 and VOUT2 of the centred output, stage 2 lying offset uA behind its design step."""
    first = TAIL * gains[0] * expit(gain * (CURRENT - midpoint) + step / 2)
    second = TAIL * gains[1] * expit(gain * (CURRENT - midpoint - offset) - step / 2)
    return resistors[0] * (first + second) / 2, resistors[1] * second


def write(path, kind, *columns):
    rows = ["".join(f"{value: .8e} " for value in values) for values in zip(*columns)]
    path.write_text("\n".join([HEADERS[kind]] + rows) + "\n")


def write_sweep(folder, name, vout1, vout2, supply=SUPPLY):
    write(folder / f"dc_{name}.txt", "dc", CURRENT * 1e-6, vout1, vout2,
          np.broadcast_to(supply, CURRENT.shape) * 1e-6)


def write_dc(folder, name, gain, midpoint=0.0, bump=0.0, dip=0.0, at=20, supply=SUPPLY, **shape):
    """One setting's sweep; a bump moves both outputs at one point, a dip lowers VOUT2 alone and raises D."""
    vout1, vout2 = centred(gain, midpoint, **shape)
    vout1[at] += bump
    vout2[at] += bump - dip
    write_sweep(folder, name, vout1, vout2, supply)


def mid_peak(folder, name):
    """Input of VOUT1's first crossing of the middle of its swing and D there, from the written sweep."""
    rows = np.loadtxt(folder / f"dc_{name}.txt", skiprows=1)
    current, vout1, difference = rows[:, 0] * 1e6, rows[:, 1], rows[:, 1] - rows[:, 2]
    middle = (vout1[0] + vout1[-1]) / 2
    index = int(np.argmax(np.sign(vout1[-1] - vout1[0]) * (vout1 - middle) >= 0))
    share = (middle - vout1[index - 1]) / (vout1[index] - vout1[index - 1])
    iin = current[index - 1] + share * (current[index] - current[index - 1])
    return iin, difference[index - 1] + share * (difference[index] - difference[index - 1])


def one_pole(pole, frequency=AC):
    return 1e5 / np.sqrt(1 + (frequency / pole) ** 2)


def write_peak(folder, name, rms=RMS, peak=None):
    """Peak file at the given input and D, or at the mid crossing of the setting's sweep."""
    current, difference = peak if peak is not None else mid_peak(folder, name)
    write(folder / f"peak_{name}.txt", "peak", [current * 1e-6], [difference], [rms])


def write_noise(folder, name, rms=RMS, poles=POLES):
    density = rms / math.sqrt(NOISE[-1] - NOISE[0])
    write(folder / f"noise_{name}.txt", "noise", NOISE, np.full(NOISE.shape, density))
    write(folder / f"ac_{name}.txt", "ac", AC, one_pole(poles[0]), one_pole(poles[1]))
    write_peak(folder, name, rms)


def write_mismatch(folder, text):
    (folder / measure.MISMATCH).write_text(text)


class Bench:
    """Run folder of good files for both benches, and a call of main that returns the figures."""

    def __init__(self, tmp_path, capsys):
        self.folder = tmp_path / "run"
        self.folder.mkdir()
        self.design = tmp_path / "sigmoid_neuron.json"
        self.capsys = capsys
        self.write_design()
        write_mismatch(self.folder, "mismatch\n0\n")
        for name, gain in GAINS.items():
            write_dc(self.folder, name, gain, LOWEST_MIDPOINT if name == "lowest" else 0.0)
            write_noise(self.folder, name)

    def write_design(self, **gain):
        """Sizing of the test settings, with [gain] keys changed and those given as None left out."""
        data = tomllib.loads(DESIGN)
        data["gain"].update(gain)
        data["gain"] = {key: value for key, value in data["gain"].items() if value is not None}
        self.design.write_text(json.dumps({"design": data, "step": STEP}))

    def sample(self, held, others="absent"):
        """Mismatch sample held at the given step; the other settings' files absent, garbled or kept."""
        self.write_design(held=held)
        write_mismatch(self.folder, "mismatch\n1\n")
        for name in GAINS:
            if name in ("lowest", "nominal", measure.ladder_name(held)) or others == "kept":
                continue
            for kind in ("dc", "noise", "ac", "peak"):
                path = self.folder / f"{kind}_{name}.txt"
                if others == "absent":
                    path.unlink()
                else:
                    path.write_text("garbled\n")

    def __call__(self, bench, limits=LIMITS):
        status = measure.main([bench, "--design", str(self.design), "--limits", str(limits)])
        output = self.capsys.readouterr()
        figures = {}
        for line in output.out.splitlines():
            name, equals, value = line.partition(" = ")
            assert equals and name not in figures, f"bad or repeated figure line {line!r}"
            figures[name] = float(value)
        return status, figures, output


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    bench = Bench(tmp_path, capsys)
    monkeypatch.setenv("SIGNOFF_DIR", str(bench.folder))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    return bench


def fit_error(vout):
    fit = measure.fit_sigmoid(CURRENT, vout)
    return fit, measure.sigmoid_error(fit, CURRENT, vout)


def sweep_of(vout1, vout2):
    return measure.Sweep(current=CURRENT, vout1=vout1, vout2=vout2, supply=np.full(CURRENT.shape, SUPPLY))


# ----------------------------------------------------------------------------
# Sigmoid fit
# ----------------------------------------------------------------------------


def test_fit_recovers_a_logistic():
    fit, error = fit_error(sigmoid(2.0, midpoint=0.3, swing=0.9, offset=0.25))
    assert (fit.gain, fit.midpoint, fit.swing, fit.offset) == pytest.approx((2.0, 0.3, 0.9, 0.25), abs=1e-6)
    assert error == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("first, last", [(0.02, 0.01), (0.01, 0.02), (-0.02, 0.01), (0.01, -0.02)])
def test_bump_at_either_end_sets_the_error(first, last):
    vout = sigmoid(2.0, swing=0.8)
    vout[0] += first
    vout[-1] += last

    # The fit takes up a little of a lone point, about 1.5 % at a plateau.
    _, error = fit_error(vout)
    assert error == pytest.approx(0.02 / 0.8 * 100, rel=0.03)


@pytest.mark.parametrize("end, inside", [(4.99, True), (5.01, False), (-4.99, True), (-5.01, False)])
def test_transition_at_the_sweep_ends(end, inside):
    # 10-90 % half width ln 9 / A, placed to end at the given input
    gain = 2.0
    midpoint = end - math.copysign(math.log(9) / gain, end)
    _, error = fit_error(sigmoid(gain, midpoint))
    assert (error < 1e-3) if inside else (error == measure.FAILED)


# At -1.7 uA the fitted A comes out a few parts in 1e16 high, which only the
# tolerance on the width lets pass.
@pytest.mark.parametrize("steps, midpoint, passes", [(4.0, 0.013, True), (4.0, -1.7, True), (3.9, 0.013, False)])
def test_transition_of_four_steps(steps, midpoint, passes):
    gain = 2 * math.log(9) / (steps * measure.SWEEP_STEP)
    fit, error = fit_error(sigmoid(gain, midpoint))
    assert fit.gain == pytest.approx(gain, rel=1e-6)
    assert (error < 1e-3) if passes else (error == measure.FAILED)


def test_step_function_prints_100():
    fit, error = fit_error(np.where(CURRENT > 0.025, 1.0, 0.0))
    assert error == measure.FAILED
    assert fit.failure


def test_fit_at_its_bound_prints_100(monkeypatch):
    # A bound of 20 /uA still allows a transition 4.4 steps wide.
    monkeypatch.setattr(measure, "GAIN_BOUND", 20.0)
    fit, error = fit_error(sigmoid(40.0))
    assert error == measure.FAILED
    assert "bound" in fit.failure
    assert not fit.determined


@pytest.mark.parametrize("vout", [1.4 - sigmoid(2.0), np.full(CURRENT.shape, 0.7)], ids=["falling", "flat"])
def test_falling_or_flat_output_prints_100(vout):
    fit, error = fit_error(vout)
    assert error == measure.FAILED
    assert not fit.determined


def test_small_falling_output_prints_100():
    # A swing of -0.5 mV would otherwise print a residual over S as -0.0.
    fit, error = fit_error(sigmoid(2.0, swing=-5e-4, offset=0.7))
    assert fit.failure == "the output falls"
    assert measure.number(error) == "100.000000"


# ----------------------------------------------------------------------------
# Derivative
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("shift", [0.1, 0.2])
def test_forward_difference_error_is_19_shift(shift):
    # D = S (sigma(x) - sigma(x - d)) is about d S sigma' at x - d / 2. The
    # steepest slope of sigma' is 1 / (6 sqrt 3) = 0.0962, so the half step
    # moves sigma' by at most 0.0962 d / 2, which is 0.0962 d / 2 / 0.25 =
    # 19.2 d % of its peak of 0.25.
    vout1 = sigmoid(1.5)
    fit = measure.fit_sigmoid(CURRENT, vout1)
    error = measure.derivative_error(fit, CURRENT, vout1 - sigmoid(1.5, shift=shift))
    assert error == pytest.approx(19.2 * shift, rel=0.1)


@pytest.mark.parametrize("first, last", [(0.01, 0.005), (0.005, 0.01), (-0.01, 0.005), (0.005, -0.01)])
def test_derivative_error_at_either_end(first, last):
    vout1 = sigmoid(1.5)
    fit = measure.fit_sigmoid(CURRENT, vout1)
    difference = vout1 - sigmoid(1.5, shift=0.2)
    difference[0] += first
    difference[-1] += last

    # D peaks at sigma(0.1) - sigma(-0.1) = 0.05 V.
    error = measure.derivative_error(fit, CURRENT, difference)
    assert error == pytest.approx(0.01 / 0.05 * 100, rel=0.02)


def test_error_is_in_percent_of_the_scaled_slope():
    # A plateau point 0.1 V above the fit leaves k alone and errs by twice the
    # 0.05 V peak of k dVOUT1/dIIN, though D itself now peaks at 0.1 V.
    vout1 = sigmoid(1.5)
    fit = measure.fit_sigmoid(CURRENT, vout1)
    difference = vout1 - sigmoid(1.5, shift=0.2)
    difference[10] += 0.1
    assert measure.derivative_error(fit, CURRENT, difference) == pytest.approx(200.0, rel=0.01)


def test_negative_derivative_prints_100():
    # VOUT2 shifted toward lower IIN makes D negative.
    vout1 = sigmoid(1.5)
    fit = measure.fit_sigmoid(CURRENT, vout1)
    assert measure.derivative_error(fit, CURRENT, vout1 - sigmoid(1.5, shift=-0.2)) == measure.FAILED


# A spike on a plateau beyond the whole peak, of the other sign, decides the
# extreme of D but barely moves k. Against the 0.05 V peak of k dVOUT1/dIIN
# a spike of -0.06 V errs by 120 %.
@pytest.mark.parametrize("sign, error", [(1, 120.0), (-1, measure.FAILED)], ids=["negative extreme", "negative k"])
def test_negative_d_prints_at_least_100(sign, error):
    vout1 = sigmoid(1.5)
    fit = measure.fit_sigmoid(CURRENT, vout1)
    difference = sign * (vout1 - sigmoid(1.5, shift=0.2))
    difference[10] = -sign * 0.06
    assert measure.derivative_error(fit, CURRENT, difference) == pytest.approx(error, rel=0.01)


def test_negative_extreme_under_100_prints_100():
    # The slope of a logistic in x has area 1, squared area 1 / 6 and peak
    # 1 / 4, so k fitted to a flat D of 0.05 V peaks at 0.05 * 6 / 4 = 0.075 V.
    # A plateau point of -0.06 V then errs by 0.06 / 0.075 = 80 %.
    fit = measure.fit_sigmoid(CURRENT, sigmoid(1.5))
    difference = np.full(CURRENT.shape, 0.05)
    difference[10] = -0.06
    assert measure.peak_of(difference) == -0.06
    assert measure.derivative_error(fit, CURRENT, difference) == measure.FAILED


@pytest.mark.parametrize("values, extreme", [([0.05, -0.06], -0.06), ([-0.05, 0.06], 0.06)])
def test_extreme_of_d_in_either_order(values, extreme):
    assert measure.peak_of(np.array(values)) == extreme


def test_failed_fit_fails_the_derivative():
    vout1 = sigmoid(2 * math.log(9) / (3.9 * measure.SWEEP_STEP))
    fit = measure.fit_sigmoid(CURRENT, vout1)
    difference = vout1 - sigmoid(fit.gain, shift=0.2)
    assert measure.sigmoid_error(fit, CURRENT, vout1) == measure.FAILED
    assert measure.derivative_error(fit, CURRENT, difference) == measure.FAILED


def test_centred_difference_errs_far_less_than_a_forward_one():
    # D of the centred output is a central difference of the stages, so its
    # error is of second order in d where the forward one is 19.2 d %.
    vout1, vout2 = centred(1.5, step=0.6)
    fit = measure.fit_sigmoid(CURRENT, vout1)
    assert measure.derivative_error(fit, CURRENT, vout1 - vout2) < 0.1 * 19.2 * 0.6


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

LIMIT = measure.Limits(sigmoid=4.0, derivative=8.0)


@pytest.mark.parametrize("ladder, step", [
    ([(1, 3), (1, 3), (5, 3), (1, 3)],  2),
    ([(1, 3), (1, 9), (1, 3), (1, 3)],  1),
    ([(5, 3), (1, 3), (1, 3)],          0),
    ([(1, 3), (1, 3), (1, 3)],          3),
    ([(4, 8), (4.000001, 3)],           1),
    ([(4, 8), (1, 8.000001)],           1),
])
def test_highest_step(ladder, step):
    assert measure.highest_step(ladder, LIMIT) == step


def test_gain_ratio_of_two_settings():
    lowest = measure.fit_sigmoid(CURRENT, sigmoid(1.5))
    highest = measure.fit_sigmoid(CURRENT, sigmoid(6.0))
    assert measure.gain_ratio(highest, lowest, 3) == pytest.approx(4.0, rel=1e-6)
    assert measure.gain_ratio(lowest, lowest, 0) == 1.0


def test_undetermined_lowest_setting_at_step_0_prints_the_worst_ratio():
    flat = measure.fit_sigmoid(CURRENT, np.full(CURRENT.shape, 0.7))
    assert measure.gain_ratio(flat, flat, 0) == measure.RATIO_FAILED


def test_limits_are_read_by_row_name():
    assert measure.read_limits(LIMITS) == measure.Limits(sigmoid=4.0, derivative=8.0)


@pytest.mark.parametrize("value", ["inf", "nan", "0", "-4"])
def test_limit_that_is_not_a_positive_finite_number_fails(tmp_path, value):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace("max    = 4\n", f"max    = {value}\n", 1))
    with pytest.raises(measure.MeasureError, match="sigmoid_error: max .* is not a positive finite number"):
        measure.read_limits(path)


def test_limits_without_a_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace('name   = "derivative_error"', 'name   = "slope_error"'))
    with pytest.raises(measure.MeasureError, match="0 \\[\\[spec\\]\\] rows named derivative_error"):
        measure.read_limits(path)


SETTINGS = tuple(design.Setting(name, 1.8, 0.0) for name in GAINS)


def test_held_step_is_taken_without_a_search():
    # ladder02 fails its sigmoid limit, which the held step 3 does not look at
    errors = {"lowest": 1.0, "nominal": 1.0, "ladder01": 1.0, "ladder02": 5.0, "ladder03": 1.0, "ladder04": 1.0}
    measured = {name: measure.Measured(None, None, value, 3.0) for name, value in errors.items()}
    assert measure.pick(SETTINGS, measured, LIMIT, None)[0] == 1
    step, roles = measure.pick(SETTINGS, measured, LIMIT, 3)
    assert step == 3 and roles == {"lowest": "lowest", "nominal": "nominal", "highest": "ladder03"}


@pytest.mark.parametrize("held, names", [
    (2, ["lowest", "nominal", "ladder02"]),
    (3, ["lowest", "nominal", "ladder03"]),
])
def test_held_settings_are_lowest_nominal_and_the_held_step(held, names):
    assert [setting.name for setting in measure.held_settings(SETTINGS, held)] == names


# ----------------------------------------------------------------------------
# Mismatch file
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("text, sample", [
    ("mismatch\n0\n",                       False),
    ("mismatch\n1\n",                       True),
    ("mismatch\n1",                         True),
    (" mismatch\n 1.00000000e+00 \n",       True),
])
def test_mismatch_file_is_read(tmp_path, text, sample):
    path = tmp_path / "mismatch.txt"
    path.write_text(text)
    assert measure.read_mismatch(path) is sample


@pytest.mark.parametrize("text, error", [
    ("switch\n1\n",        ":1: header 'switch', expected 'mismatch'"),
    ("mismatch 1\n",       ":1: header 'mismatch 1'"),
    ("",                   ":1: header ''"),
    ("mismatch\n",         ":2: 0 value lines, expected one"),
    ("mismatch\n0.5\n",    ":2: mismatch '0.5' is neither 0 nor 1"),
    ("mismatch\n2\n",      ":2: mismatch '2' is neither 0 nor 1"),
    ("mismatch\none\n",    ":2: mismatch 'one' is neither 0 nor 1"),
    ("mismatch\nnan\n",    ":2: mismatch 'nan' is neither 0 nor 1"),
    ("mismatch\n0 1\n",    ":2: mismatch '0 1' is neither 0 nor 1"),
    ("mismatch\n\n",       ":2: mismatch '' is neither 0 nor 1"),
    ("mismatch\n1\n0\n",   ":3: 2 value lines, expected one"),
    ("mismatch\n1\n\n",    ":3: 2 value lines, expected one"),
], ids=["header", "header and value", "empty", "no value", "half", "two", "text", "nan", "two words",
        "blank value", "extra line", "blank extra line"])
def test_garbled_mismatch_file_fails(tmp_path, text, error):
    path = tmp_path / "mismatch.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=re.escape(f"{path}{error}")):
        measure.read_mismatch(path)


def test_missing_mismatch_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match=f"no file {re.escape(str(tmp_path))}.*mismatch.txt"):
        measure.read_mismatch(tmp_path / "mismatch.txt")


# ----------------------------------------------------------------------------
# Noise and bandwidth
# ----------------------------------------------------------------------------


def test_snr_of_a_known_peak_and_rms():
    assert measure.snr_db(0.05, 5e-5) == pytest.approx(60.0)
    assert measure.snr_db(0.0, 5e-5) == measure.SNR_FAILED
    assert measure.snr_db(-0.05, 5e-5) == measure.SNR_FAILED


@pytest.mark.parametrize("pole", [4.7e5, 3.3e6, 1.23e8])
def test_one_pole_bandwidth(pole):
    assert measure.corner_frequency(AC, one_pole(pole), "test") == pytest.approx(pole, rel=0.005)


@pytest.mark.parametrize("first, second", [(2e6, 7e6), (7e6, 2e6)])
def test_bandwidth_is_the_lower_gain(first, second):
    assert measure.bandwidth_mhz(AC, one_pole(first), one_pole(second), "test") == pytest.approx(2.0, rel=0.005)


def test_gain_that_never_falls_is_an_error():
    with pytest.raises(measure.MeasureError, match="never falls by 3 dB"):
        measure.corner_frequency(AC, one_pole(2e9), "test")


def test_flat_noise_integrates_to_its_rms():
    density = np.full(NOISE.shape, 1e-8)
    assert measure.integrated_noise(NOISE, density) == pytest.approx(1e-8 * math.sqrt(1e6 - 1e3), rel=1e-9)


def test_flicker_noise_integrates_to_the_logarithm():
    density = 1e-6 / np.sqrt(NOISE)
    assert measure.integrated_noise(NOISE, density) == pytest.approx(math.sqrt(1e-12 * math.log(1000)), rel=1e-9)


def test_zero_density_point_gives_a_finite_total():
    # trapezoid up to the zero, flat beyond it
    density = np.full(NOISE.shape, 1e-8)
    density[0] = 0.0
    total = 1e-16 * ((NOISE[1] - NOISE[0]) / 2 + NOISE[-1] - NOISE[1])
    assert measure.integrated_noise(NOISE, density) == pytest.approx(math.sqrt(total), rel=1e-9)


# ----------------------------------------------------------------------------
# Files as ngspice writes them
# ----------------------------------------------------------------------------


def test_ngspice_dc_file_is_read():
    sweep = measure.read_dc(FORMAT / "dc_format.txt")
    assert sweep.current[[0, -1]] == pytest.approx([-5.0, 5.0])
    assert measure.supply([sweep]) == pytest.approx(1.8)


def test_ngspice_noise_files_are_read():
    frequency, density = measure.read_noise(FORMAT / "noise_format.txt")
    peak = measure.read_peak(FORMAT / "peak_format.txt")
    assert measure.integrated_noise(frequency, density) == pytest.approx(peak.noise, rel=1e-4)

    # 100 k against 110 k to ground, and 1 pF
    pole = 1 / (2 * math.pi * (100e3 * 110e3 / 210e3) * 1e-12)
    frequency, gain1, gain2 = measure.read_ac(FORMAT / "ac_format.txt")
    assert measure.bandwidth_mhz(frequency, gain1, gain2, "format") == pytest.approx(pole / 1e6, rel=0.005)


# ----------------------------------------------------------------------------
# Mid crossing
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("midpoint", [0.0, LOWEST_MIDPOINT])
def test_mid_crossing_of_matched_stages_is_the_midpoint(midpoint):
    # VOUT1 is odd about the midpoint, and D there is S/2 tanh(d/4). At
    # 0.3 uA the plateaus' tails at the sweep ends move the middle by 5 pA.
    current, difference = measure.mid_crossing(sweep_of(*centred(2.5, midpoint)))
    assert current == pytest.approx(midpoint, abs=1e-5)
    assert difference == pytest.approx(0.5 * math.tanh(0.05), rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1], ids=["rising", "falling"])
def test_mid_crossing_is_the_first(sign):
    # VOUT1 crosses its middle of 0.5 V at -3.505 uA, between two sweep points,
    # and twice more beyond -2 uA. D rises by 0.01 V a uA from 0 at -5 uA.
    vout1 = 0.6 + sign * (np.interp(CURRENT, [-5, -2.01, -1, 1, 5], [0, 1, 0.2, 0.2, 1]) - 0.5)
    difference = 0.01 * (CURRENT + 5)
    current, peak = measure.mid_crossing(sweep_of(vout1, vout1 - difference))
    assert current == pytest.approx(-3.505, abs=1e-9)
    assert peak == pytest.approx(0.01495, abs=1e-9)


def test_mid_crossing_of_a_long_vout1_resistor():
    # VOUT1 at 1.1 R stays odd about 0, where it is 0.55 S and VOUT2 is
    # S sigma(-d/2), so D = 0.55 - 0.47502081 = 0.07497919 V.
    vout1, vout2 = centred(2.5, resistors=(1.1 * RESISTOR, RESISTOR))
    current, difference = measure.mid_crossing(sweep_of(vout1, vout2))
    assert current == pytest.approx(0.0, abs=1e-9)
    assert difference == pytest.approx(0.07497919, abs=1e-8)


# ----------------------------------------------------------------------------
# Dc bench
# ----------------------------------------------------------------------------

DC_FIGURES = {
    "sigmoid_error_pct", "derivative_error_pct", "gain_ratio", "midpoint_shift_ua", "supply_ua",
    "sigmoid_error_pct_lowest", "sigmoid_error_pct_nominal", "sigmoid_error_pct_highest",
    "derivative_error_pct_lowest", "derivative_error_pct_nominal", "derivative_error_pct_highest",
    "gain_a_lowest", "gain_a_highest", "highest_step", "stage_offset_ua", "step_top_pct", "stage_gain_pct",
}
BEYOND = {"sigmoid_error_pct_beyond", "derivative_error_pct_beyond"}

# D raised by 0.003 V at a plateau point, 12 % of its 0.025 V peak
DIP = 0.003


def test_dc_bench_figures(run):
    # The mean of two logistics d/A apart fits with an A up to 0.3 % low, and
    # at the lowest setting with its I0 35 pA off.
    status, figures, output = run("dc")
    assert status == 0, output.err

    # ladder04 fails and is the step beyond.
    assert set(figures) == DC_FIGURES | BEYOND
    assert figures["highest_step"] == 3
    assert figures["derivative_error_pct_beyond"] == measure.FAILED
    assert figures["gain_ratio"] == pytest.approx(GAINS["ladder03"] / GAINS["lowest"], rel=5e-3)
    assert figures["gain_a_lowest"] == pytest.approx(1.0, rel=5e-3)
    assert figures["midpoint_shift_ua"] == pytest.approx(LOWEST_MIDPOINT, abs=1e-4)
    assert figures["supply_ua"] == pytest.approx(SUPPLY)
    assert figures["sigmoid_error_pct"] < 0.01
    assert figures["derivative_error_pct"] < 0.1


@pytest.mark.parametrize("broken, failure, step", [
    ("ladder02", dict(bump=0.05), 1),
    ("ladder03", dict(bump=0.05), 2),
    ("ladder02", dict(dip=DIP),   1),
    ("ladder01", dict(dip=DIP),   0),
])
def test_highest_setting_stops_at_the_first_failing_step(run, broken, failure, step):
    write_dc(run.folder, broken, GAINS[broken], **failure)
    status, figures, output = run("dc")
    assert status == 0, output.err
    assert figures["highest_step"] == step
    highest = measure.ladder_name(step)
    assert figures["gain_a_highest"] == pytest.approx(GAINS[highest], rel=5e-3)
    assert figures["gain_ratio"] == pytest.approx(GAINS[highest] / GAINS["lowest"] if step else 1.0, rel=5e-3)

    # the step beyond is the broken one
    if "bump" in failure:
        broken = "sigmoid_error_pct"
        assert figures["sigmoid_error_pct_beyond"] == pytest.approx(5.0, rel=0.03)
    else:
        broken = "derivative_error_pct"
        assert figures["derivative_error_pct_beyond"] == pytest.approx(DIP / PEAK * 100, rel=0.03)

    # worst of the three roles, the broken step left out
    for figure in ("sigmoid_error_pct", "derivative_error_pct"):
        assert figures[figure] == max(figures[f"{figure}_{role}"] for role in measure.ROLES)
    assert figures[broken] < figures[f"{broken}_beyond"]


def test_limits_move_the_highest_step(run, tmp_path):
    # 6 % of derivative error at ladder02 passes the limit of 8 % and fails one of 3 %.
    write_dc(run.folder, "ladder02", GAINS["ladder02"], dip=DIP / 2)
    status, figures, output = run("dc")
    assert status == 0, output.err
    assert figures["highest_step"] == 3
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace("max    = 8\n", "max    = 3\n", 1))
    status, figures, output = run("dc", limits)
    assert status == 0, output.err
    assert figures["highest_step"] == 1


def check_largest_at(figures, role):
    # 3 % of sigmoid error from the bump and 6 % of derivative error from the dip
    for figure, value in (("sigmoid_error_pct", 3.0), ("derivative_error_pct", 0.0015 / PEAK * 100)):
        assert figures[figure] == figures[f"{figure}_{role}"] == pytest.approx(value, rel=0.05)
        others = [figures[f"{figure}_{other}"] for other in measure.ROLES if other != role]
        assert max(others) < figures[figure] - 1.0


@pytest.mark.parametrize("role, name", [("lowest", "lowest"), ("nominal", "nominal"), ("highest", "ladder03")])
def test_largest_error_at_each_setting(run, role, name):
    write_dc(run.folder, name, GAINS[name], LOWEST_MIDPOINT if name == "lowest" else 0.0,
             bump=0.03, dip=0.0015, at=5)
    status, figures, output = run("dc")
    assert status == 0, output.err
    check_largest_at(figures, role)


@pytest.mark.parametrize("first, last", [(12.5, 11.25), (11.25, 13.75)])
def test_supply_is_the_largest_of_all_settings(run, first, last):
    supply = np.full(CURRENT.shape, SUPPLY)
    write_dc(run.folder, "lowest", GAINS["lowest"], LOWEST_MIDPOINT,
             supply=np.where(CURRENT == CURRENT[0], first, supply))
    write_dc(run.folder, "ladder03", GAINS["ladder03"], supply=np.where(CURRENT == CURRENT[-1], last, supply))
    status, figures, output = run("dc")
    assert status == 0, output.err
    assert figures["supply_ua"] == pytest.approx(max(first, last))


# A spike of the other sign on the plateau of nominal's D, as in the
# derivative cases above.
@pytest.mark.parametrize("sign, note", [
    (1,  "nominal prints [0-9.]+ for the derivative: D does not peak positive"),
    (-1, "nominal prints 100 for the derivative: D runs against the sigmoid's slope"),
], ids=["negative extreme", "negative k"])
def test_derivative_notes(run, sign, note):
    vout1, vout2 = centred(GAINS["nominal"])
    difference = sign * (vout1 - vout2)
    difference[10] = -sign * 0.06
    write_sweep(run.folder, "nominal", vout1, vout1 - difference)
    status, figures, output = run("dc")
    assert status == 0, output.err
    assert figures["derivative_error_pct"] == figures["derivative_error_pct_nominal"] >= measure.FAILED
    assert re.search(note, output.err), output.err


def test_falling_lowest_setting_prints_the_worst(run):
    vout = 1.4 - sigmoid(GAINS["lowest"])
    write_sweep(run.folder, "lowest", vout, vout - 0.01)
    status, figures, output = run("dc")
    assert status == 0, output.err
    assert figures["sigmoid_error_pct"] == figures["derivative_error_pct"] == measure.FAILED
    assert figures["gain_ratio"] == measure.RATIO_FAILED
    assert figures["midpoint_shift_ua"] == measure.SHIFT_FAILED
    assert figures["stage_offset_ua"] == measure.SHIFT_FAILED
    assert "lowest prints 100: the output falls" in output.err


# ----------------------------------------------------------------------------
# Noise bench
# ----------------------------------------------------------------------------

NOISE_FIGURES = {
    "snr_db", "bandwidth_mhz", "snr_db_lowest", "snr_db_nominal", "snr_db_highest",
    "bandwidth_mhz_lowest", "bandwidth_mhz_nominal", "bandwidth_mhz_highest", "highest_step",
}


def test_noise_bench_figures(run):
    # D at the mid crossing is S/2 tanh(d/4), 1000 times the rms noise
    status, figures, output = run("noise")
    assert status == 0, output.err
    assert set(figures) == NOISE_FIGURES
    assert figures["snr_db"] == pytest.approx(60.0, abs=LOWEST_SNR)
    assert figures["bandwidth_mhz"] == pytest.approx(5.0, rel=0.005)
    assert figures["highest_step"] == 3


@pytest.mark.parametrize("noisy, slow", [
    ("lowest", "ladder03"),
    ("ladder03", "nominal"),
    ("nominal", "lowest"),
])
def test_least_snr_and_bandwidth_at_different_settings(run, noisy, slow):
    write_noise(run.folder, noisy, rms=2 * RMS)
    write_noise(run.folder, slow, poles=(6e6, 2e6))
    status, figures, output = run("noise")
    assert status == 0, output.err
    role = {"ladder03": "highest"}
    snr = pytest.approx(20 * math.log10(500), abs=LOWEST_SNR)
    assert figures["snr_db"] == figures[f"snr_db_{role.get(noisy, noisy)}"] == snr
    assert figures["bandwidth_mhz"] == figures[f"bandwidth_mhz_{role.get(slow, slow)}"] == pytest.approx(2.0, rel=0.005)
    assert figures["snr_db"] < 59 and figures["bandwidth_mhz"] < 4.9


def spike_on_a_negative_lobe():
    # D of 0.05 V at the mid crossing, on a wide lobe that runs against the slope
    vout1, _ = centred(GAINS["nominal"])
    lobe = expit(GAINS["nominal"] * CURRENT)
    return vout1, vout1 - 0.1 * np.exp(-(CURRENT / 0.05) ** 2) + 0.2 * lobe * (1 - lobe)


@pytest.mark.parametrize("outputs", [
    centred(GAINS["nominal"], step=-STEP),
    centred(GAINS["nominal"], step=0.0),
    centred(GAINS["nominal"], resistors=(0.9 * RESISTOR, RESISTOR)),
    spike_on_a_negative_lobe(),
], ids=["stages swapped", "no step", "short vout1 resistor", "against the slope"])
def test_negative_peak_gives_the_worst_snr(run, outputs):
    write_sweep(run.folder, "nominal", *outputs)
    write_noise(run.folder, "nominal")
    status, figures, output = run("noise")
    assert status == 0, output.err
    assert figures["snr_db"] == figures["snr_db_nominal"] == measure.SNR_FAILED
    assert figures["snr_db_lowest"] == pytest.approx(60.0, abs=LOWEST_SNR)


def test_gain_step_at_the_top_keeps_the_peak_snr(run):
    # stage 2 swings 6 % more, so D ends on a step of -0.03 V, larger than its
    # 0.011 V at the mid crossing
    write_dc(run.folder, "nominal", GAINS["nominal"], gains=(1.0, 1.06))
    write_noise(run.folder, "nominal")
    current, difference = mid_peak(run.folder, "nominal")
    status, figures, output = run("noise")
    assert status == 0, output.err
    assert 0 < difference < 0.03
    assert figures["snr_db_nominal"] == pytest.approx(20 * math.log10(difference / RMS), abs=1e-4)

    measured = measure.measure(measure.read_dc(run.folder / "dc_nominal.txt"))
    assert measured.derivative_pct >= measure.FAILED


def test_snr_signal_is_d_at_the_mid_crossing(run):
    # A 10 % long VOUT1 resistor puts D at 0.07497919 V at the mid crossing and
    # 0.1 V on the plateau at +5 uA, which the largest D would take.
    write_dc(run.folder, "nominal", GAINS["nominal"], resistors=(1.1 * RESISTOR, RESISTOR))
    write_noise(run.folder, "nominal")
    status, figures, output = run("noise")
    assert status == 0, output.err
    assert figures["snr_db_nominal"] == pytest.approx(20 * math.log10(0.07497919 / RMS), abs=1e-5)
    assert figures["snr_db_nominal"] < 20 * math.log10(0.1 / RMS) - 2


# A peak file at the largest |D|, on the plateau at +5 uA, as the bench once
# wrote it. A long VOUT1 resistor makes that plateau +0.1 V and a short one
# -0.1 V, both beyond the D of the mid crossing.
@pytest.mark.parametrize("resistor", [1.1, 0.9], ids=["long", "short"])
@pytest.mark.parametrize("wrong, error", [
    ("both",  "iin 5 uA differs from the -?[0-9.e-]+ uA at which vout1 of .*dc_nominal.txt crosses the middle"),
    ("dpeak", "dpeak -?0.0999[0-9]* V differs from the -?0.0[27][0-9]* V of vout1 - vout2 at"),
])
def test_peak_at_the_largest_d_fails(run, resistor, wrong, error):
    vout1, vout2 = centred(GAINS["nominal"], resistors=(resistor * RESISTOR, RESISTOR))
    write_sweep(run.folder, "nominal", vout1, vout2)
    largest = measure.peak_of(vout1 - vout2)
    assert abs(largest) > 0.09
    current = 5.0 if wrong == "both" else mid_peak(run.folder, "nominal")[0]
    write_peak(run.folder, "nominal", peak=(current, largest))
    status, figures, output = run("noise")
    assert status != 0 and output.out == ""
    assert re.search(f"peak_nominal.txt:2: {error}", output.err), output.err


TOLERANCE = measure.PEAK_ABSOLUTE + measure.PEAK_RELATIVE * PEAK   # V


@pytest.mark.parametrize("shift, passes", [
    ((0.9e-3, 0.0),         True),
    ((-0.9e-3, 0.0),        True),
    ((1.1e-3, 0.0),         False),
    ((-1.1e-3, 0.0),        False),
    ((0.0, 0.9 * TOLERANCE),  True),
    ((0.0, -0.9 * TOLERANCE), True),
    ((0.0, 1.1 * TOLERANCE),  False),
    ((0.0, -1.1 * TOLERANCE), False),
], ids=["iin above inside", "iin below inside", "iin above past", "iin below past",
        "dpeak above inside", "dpeak below inside", "dpeak above past", "dpeak below past"])
def test_peak_is_checked_against_the_sweep(run, shift, passes):
    # The deck's peak of ladder02 lies at 0 uA and PEAK.
    write_peak(run.folder, "ladder02", peak=(0.0 + shift[0], PEAK + shift[1]))
    status, figures, output = run("noise")
    assert (status == 0) == passes, output.err
    if not passes:
        name = "iin" if shift[0] else "dpeak"
        assert re.search(f"peak_ladder02.txt:2: {name} .* differs", output.err), output.err


@pytest.mark.parametrize("factor, agrees", [
    (2.0,   False),
    (0.5,   False),
    (1.021, False),
    (0.979, False),
    (1.019, True),
    (0.981, True),
])
def test_noise_total_agrees_with_the_spectrum_on_both_sides(run, factor, agrees):
    write_peak(run.folder, "ladder01", RMS * factor)
    status, _, output = run("noise")
    assert (status == 0) == agrees, output.err
    if not agrees:
        assert re.search("peak_ladder01.txt:2: onoise_total .* differs .*noise_ladder01.txt", output.err)


@pytest.mark.parametrize("factor, agrees", [(1.0, True), (2.0, False)])
def test_zero_density_point_is_checked_against_the_total(run, factor, agrees):
    density = np.full(NOISE.shape, RMS / math.sqrt(NOISE[-1] - NOISE[0]))
    density[0] = 0.0

    # trapezoids, exact where the density is flat
    total = math.sqrt(float(np.sum((density[1:] ** 2 + density[:-1] ** 2) / 2 * np.diff(NOISE))))
    write(run.folder / "noise_nominal.txt", "noise", NOISE, density)
    write_peak(run.folder, "nominal", total * factor)
    status, _, output = run("noise")
    assert (status == 0) == agrees, output.err


# A density of 1e-160 V/sqrt(Hz) next to 1 V/sqrt(Hz) overflowed the quotient
# of their powers into a NaN total, which passed the agreement check. Two of
# 1e200 V/sqrt(Hz) overflow the powers themselves.
@pytest.mark.filterwarnings("ignore:overflow encountered:RuntimeWarning")
@pytest.mark.parametrize("densities", [("1.0e-160", "1.0e+00"), ("1.0e+200", "1.0e+200")],
                         ids=["quotient overflows", "powers overflow"])
def test_spectrum_of_no_finite_total_stops_the_noise_bench(run, densities):
    path = run.folder / "noise_nominal.txt"
    for number, density in zip((20, 21), densities):
        replace_line(path, number, second_word(density))
    status, _, output = run("noise")
    assert status != 0 and output.out == ""
    assert "noise_nominal.txt: the spectrum integrates to inf V rms, not a finite total" in output.err


@pytest.mark.parametrize("total", [math.nan, math.inf])
def test_total_that_is_not_finite_names_the_spectrum(run, monkeypatch, total):
    monkeypatch.setattr(measure, "integrated_noise", lambda frequency, density: total)
    sweep = measure.read_dc(run.folder / "dc_lowest.txt")
    with pytest.raises(measure.MeasureError, match="noise_lowest.txt: .* not a finite total"):
        measure.read_noise_files(run.folder, "lowest", sweep)


def test_least_snr_leaves_out_the_step_beyond(run):
    # ladder03 fails its sigmoid limit, so its low snr is no role's
    write_dc(run.folder, "ladder03", GAINS["ladder03"], bump=0.05, at=20)
    write_noise(run.folder, "ladder03", rms=10 * RMS)
    status, figures, output = run("noise")
    assert status == 0, output.err
    assert figures["highest_step"] == 2
    assert figures["snr_db"] == pytest.approx(60.0, abs=LOWEST_SNR)


def test_gain_that_never_falls_stops_the_noise_bench(run):
    write_noise(run.folder, "nominal", poles=(5e6, 2e9))
    status, figures, output = run("noise")
    assert status != 0 and output.out == ""
    assert "ac_nominal.txt gain2: the gain never falls by 3 dB" in output.err


# ----------------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("others", ["absent", "garbled", "kept"])
def test_sample_is_measured_at_the_held_step(run, others):
    run.sample(2, others)
    status, figures, output = run("dc")
    assert status == 0, output.err

    # no search, so no step beyond, though ladder03 would pass
    assert set(figures) == DC_FIGURES
    assert figures["highest_step"] == 2
    assert figures["gain_a_highest"] == pytest.approx(GAINS["ladder02"], rel=5e-3)
    assert figures["gain_ratio"] == pytest.approx(GAINS["ladder02"] / GAINS["lowest"], rel=5e-3)

    status, figures, output = run("noise")
    assert status == 0, output.err
    assert set(figures) == NOISE_FIGURES
    assert figures["highest_step"] == 2
    assert figures["snr_db"] == pytest.approx(60.0, abs=LOWEST_SNR)


def test_held_step_prints_no_step_beyond(run):
    # every setting's sweep, with ladder03 after the held step passing
    settings = design.load_gain(run.design)
    figures = dict(measure.dc_figures(run.folder, settings, LIMIT, STEP, "lowest", held=2))
    assert figures["highest_step"] == 2
    assert not BEYOND & set(figures)


@pytest.mark.parametrize("failure, figure, value", [
    (dict(bump=0.05), "sigmoid_error_pct",    5.0),
    (dict(dip=DIP),   "derivative_error_pct", DIP / PEAK * 100),
])
def test_sample_failing_at_the_held_step_prints_that_step(run, failure, figure, value):
    # ladder03 fails and ladder02 passes, so a search would stop at 2.
    write_dc(run.folder, "ladder03", GAINS["ladder03"], **failure)
    write_noise(run.folder, "ladder03", rms=10 * RMS)
    status, figures, output = run("dc")
    assert status == 0, output.err
    assert figures["highest_step"] == 2
    assert figures[figure] < 0.1

    run.sample(3)
    status, figures, output = run("dc")
    assert status == 0, output.err
    assert figures["highest_step"] == 3
    assert figures[figure] == figures[f"{figure}_highest"] == pytest.approx(value, rel=0.03)
    assert "sigmoid_error_pct_beyond" not in figures

    status, figures, output = run("noise")
    assert status == 0, output.err
    assert figures["snr_db"] == figures["snr_db_highest"] == pytest.approx(40.0, abs=1e-4)


@pytest.mark.parametrize("role, name", [("lowest", "lowest"), ("nominal", "nominal"), ("highest", "ladder02")])
def test_largest_error_in_a_sample_at_each_setting(run, role, name):
    write_dc(run.folder, name, GAINS[name], LOWEST_MIDPOINT if name == "lowest" else 0.0,
             bump=0.03, dip=0.0015, at=5)
    run.sample(2)
    status, figures, output = run("dc")
    assert status == 0, output.err
    check_largest_at(figures, role)


def test_sample_takes_the_stage_gain_at_the_held_step(run):
    # gains 1.02 and 1.00 at ladder02 fail its derivative limit, and the
    # sample prints them all the same
    write_dc(run.folder, "ladder02", GAINS["ladder02"], gains=(1.02, 1.0))
    write_dc(run.folder, "ladder03", GAINS["ladder03"], gains=(1.0, 1.05))
    run.sample(2, "kept")
    status, figures, output = run("dc")
    assert status == 0, output.err
    assert figures["derivative_error_pct_highest"] > 8
    assert figures["step_top_pct"] == pytest.approx(100 * 0.01 / 1.01, abs=1e-5)
    assert figures["stage_gain_pct"] == pytest.approx(2.0, abs=1e-5)


@pytest.mark.parametrize("held, error", [
    (None,    "missing key 'held'"),
    ("three", "held = 'three' is not a number"),
    (2.5,     "held = 2.5 is not a whole number"),
    (5,       "held = 5 must be at most 4"),
])
@pytest.mark.parametrize("bench", ["dc", "noise"])
def test_sample_without_a_held_step_fails(run, bench, held, error):
    run.sample(2)
    run.write_design(held=held)
    status, figures, output = run(bench)
    assert status != 0 and output.out == ""
    assert error in output.err, output.err


# ----------------------------------------------------------------------------
# Held step at tt
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("bench", ["dc", "noise"])
def test_held_step_equal_to_the_step_found_at_tt_passes(run, monkeypatch, bench):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    status, figures, output = run(bench)
    assert status == 0, output.err
    assert figures["highest_step"] == 3


@pytest.mark.parametrize("bench", ["dc", "noise"])
@pytest.mark.parametrize("held, ratio, found", [(2, 3.0, 3), (3, 2.5, 2)], ids=["held below", "held above"])
def test_held_step_other_than_the_step_found_at_tt_fails(run, monkeypatch, bench, held, ratio, found):
    run.write_design(held=held, held_ratio=ratio)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    status, figures, output = run(bench)
    assert status != 0 and output.out == ""
    assert (f"the lowest step whose A is {ratio:g} times the lowest setting's is {found} at tt, not the held "
            f"step {held} of {run.design}") in output.err, output.err


def fitted(gain, failure=""):
    return measure.Measured(None, measure.Fit(0.0, 1.0, gain, 0.0, failure, not failure), 1.0, 1.0)


@pytest.mark.parametrize("ratio, step", [(4.41, 2), (4.39, 3)])
def test_held_step_at_a_ratio_just_either_side(ratio, step):
    # ladder02 is the candidate, with A ratio times the lowest's against 4.4
    measured = {"lowest": fitted(1.0), "nominal": fitted(1.3), "ladder01": fitted(2.0), "ladder02": fitted(ratio),
                "ladder03": fitted(5.0)}
    assert measure.held_from(measured, 4.4) == step


def test_held_step_skips_a_failed_fit_and_needs_a_lowest():
    measured = {"lowest": fitted(0.5), "nominal": fitted(0.6), "ladder01": fitted(2.5, "the output falls"),
                "ladder02": fitted(2.4)}
    assert measure.held_from(measured, 4.4) == 2
    assert measure.held_from(measured, 5.0) == 0
    measured["lowest"] = fitted(0.5, "the fit did not converge")
    assert measure.held_from(measured, 4.4) == 0


@pytest.mark.parametrize("bench", ["dc", "noise"])
def test_corner_range_at_the_ladders_end_fails(run, bench):
    write_dc(run.folder, "ladder04", 5.0)
    write_noise(run.folder, "ladder04")
    status, figures, output = run(bench)
    assert status != 0 and output.out == ""
    assert "every one of the 4 ladder steps passes" in output.err, output.err


def test_sample_passing_at_every_step_is_not_a_range(run):
    write_dc(run.folder, "ladder04", 5.0)
    run.sample(3, others="kept")
    status, figures, output = run("dc")
    assert status == 0, output.err


@pytest.mark.parametrize("corner", [None, "ss_cold"])
def test_held_step_is_compared_only_at_tt(run, monkeypatch, corner):
    if corner:
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
    run.write_design(held=2)
    status, figures, output = run("dc")
    assert status == 0, output.err
    assert figures["highest_step"] == 3

    # the other checks still run
    write_peak(run.folder, "nominal", peak=(1.0, PEAK))
    status, figures, output = run("noise")
    assert status != 0 and "peak_nominal.txt:2: iin" in output.err


def test_held_step_missing_at_tt_fails(run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    run.write_design(held=None)
    status, figures, output = run("dc")
    assert status != 0 and output.out == ""
    assert "missing key 'held'" in output.err


# ----------------------------------------------------------------------------
# Broken run folders
# ----------------------------------------------------------------------------


def replace_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number - 1] = change(lines[number - 1])
    path.write_text("\n".join(lines) + "\n")


def second_word(word):
    return lambda line: " ".join([line.split()[0], word] + line.split()[2:])


def off_grid(shift):
    def change(line):
        words = line.split()
        return " ".join([f"{float(words[0]) + shift: .8e}"] + words[1:])
    return change


def square_volts(line):
    return line.replace(f"{RMS:.8e}", f"{RMS ** 2:.8e}")


#    case                bench    file                 line  change                                     error after the line
BREAKS = [
    ("missing dc",       "dc",    "dc_ladder02.txt",   None, None,                                      "no file"),
    ("garbled",          "dc",    "dc_nominal.txt",    51,   second_word("-2.6190x762e-01"),            "unparsed line"),
    ("nan",              "dc",    "dc_nominal.txt",    51,   second_word("nan"),                        "not finite"),
    ("inf",              "dc",    "dc_lowest.txt",     202,  second_word("inf"),                        "not finite"),
    ("header",           "dc",    "dc_lowest.txt",     1,    lambda line: line.replace("vout1", "v"),   "header"),
    ("empty line",       "dc",    "dc_lowest.txt",     100,  lambda line: "",                           "0 columns"),
    ("5 columns",        "dc",    "dc_lowest.txt",     100,  lambda line: line + " 1.0",                "5 columns"),
    ("above grid",       "dc",    "dc_lowest.txt",     100,  off_grid(2e-12),                           "i-sweep .* off the grid"),
    ("below grid",       "dc",    "dc_lowest.txt",     100,  off_grid(-2e-12),                          "i-sweep .* off the grid"),
    ("supply sign",      "dc",    "dc_ladder01.txt",   30,   lambda line: line.replace(" 5.0", "-5.0"), "isupply"),
    ("vout2 far",        "dc",    "dc_ladder01.txt",   40,   lambda line: " ".join(line.split()[:2] + ["-4.03973275e+03"] + line.split()[3:]), "vout2 of -4039.73 V lies outside"),
    ("vout1 high",       "dc",    "dc_nominal.txt",    60,   second_word("2.50100000e+00"),             "vout1 of 2.501 V lies outside"),
    ("missing mismatch", "dc",    "mismatch.txt",      None, None,                                      "no file"),
    ("mismatch header",  "dc",    "mismatch.txt",      1,    lambda line: "switch",                     "header 'switch'"),
    ("mismatch half",    "dc",    "mismatch.txt",      2,    lambda line: "0.5",                        "neither 0 nor 1"),
    ("noise nan",        "noise", "dc_ladder03.txt",   2,    second_word("NaN"),                        "not finite"),
    ("missing ac",       "noise", "ac_nominal.txt",    None, None,                                      "no file"),
    ("noise line",       "noise", "noise_lowest.txt",  10,   second_word("1.0e-08.5"),                  "unparsed line"),
    ("ac nan",           "noise", "ac_ladder02.txt",   121,  lambda line: line.split()[0] + " 1 nan",   "not finite"),
    ("peak above",       "noise", "peak_nominal.txt",  2,    lambda line: " 5.1e-06" + line[15:],       "iin .* outside the sweep"),
    ("peak below",       "noise", "peak_nominal.txt",  2,    lambda line: "-5.1e-06" + line[15:],       "iin .* outside the sweep"),
    ("peak off mid",     "noise", "peak_ladder02.txt", 2,    lambda line: " 1.0e-07" + line[15:],       "iin 0.1 uA differs"),
    ("peak garbled",     "noise", "peak_ladder02.txt", 2,    second_word("2.4x9e-02"),                  "unparsed line"),
    ("missing peak",     "noise", "peak_lowest.txt",   None, None,                                      "no file"),
    ("noise below",      "noise", "noise_ladder02.txt", 30,  second_word("-1.0e-12"),                   "onoise_spectrum .* at least 0"),
    ("gain below",       "noise", "ac_lowest.txt",     40,   lambda line: line.split()[0] + " 1 -1",    "gain2 .* at least 0"),
    ("total in V2",      "noise", "peak_ladder01.txt", 2,    square_volts,                              "onoise_total .* differs"),
    ("missing mismatch", "noise", "mismatch.txt",      None, None,                                      "no file"),
    ("mismatch text",    "noise", "mismatch.txt",      2,    lambda line: "one",                        "neither 0 nor 1"),
    ("mismatch extra",   "noise", "mismatch.txt",      3,    None,                                      "2 value lines"),
]


@pytest.mark.parametrize("bench, name, number, change, error", [row[1:] for row in BREAKS],
                         ids=[f"{row[1]} {row[0]}" for row in BREAKS])
def test_broken_file_prints_no_figure(run, bench, name, number, change, error):
    path = run.folder / name
    if number is None:
        path.unlink()
        pattern = f"{error} .*{re.escape(name)}"
    else:
        if change is None:
            path.write_text(path.read_text() + "0\n")
        else:
            replace_line(path, number, change)
        pattern = f"{re.escape(name)}:{number}: .*{error}"
    status, figures, output = run(bench)
    assert status != 0
    assert output.out == ""
    assert re.search(pattern, output.err), output.err


@pytest.mark.parametrize("shift", [0.9e-12, -0.9e-12])
def test_sweep_within_its_grid_tolerance_is_read(run, shift):
    path = run.folder / "dc_lowest.txt"
    replace_line(path, 100, off_grid(shift))
    assert measure.read_dc(path).current[98] == pytest.approx(-0.1 + shift * 1e6, abs=1e-9)


def test_short_sweep_prints_no_figure(run):
    path = run.folder / "dc_nominal.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    status, _, output = run("dc")
    assert status != 0 and output.out == ""
    assert "dc_nominal.txt: 200 rows, expected 201" in output.err


@pytest.mark.parametrize("folder", [None, "absent"])
def test_run_folder_unset_or_missing_fails(run, monkeypatch, tmp_path, folder):
    if folder is None:
        monkeypatch.delenv("SIGNOFF_DIR")
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / folder))
    status, _, output = run("dc")
    assert status != 0 and output.out == ""
    assert "SIGNOFF_DIR" in output.err


# ----------------------------------------------------------------------------
# Difference between the stages
# ----------------------------------------------------------------------------


# VOUT1 at I0 = 0.05 uA and VOUT2 at 0.2 uA with A = 2 /uA: 2 (0.2 - 0.05)
# less 0.2 / 2 is 0.2 uA. Each case swaps a midpoint or a slope, and the
# slope taken is VOUT2's.
@pytest.mark.parametrize("first, second, offset", [
    ((1.6, 0.05), (2.0, 0.2),  0.2),
    ((1.6, 0.2),  (2.0, 0.05), -0.4),
    ((2.0, 0.05), (1.6, 0.2),  0.3 - 0.2 / 1.6),
    ((2.0, 0.2),  (1.6, 0.05), -0.3 - 0.2 / 1.6),
])
def test_stage_offset_hand_calculation(first, second, offset):
    fits = [measure.fit_sigmoid(CURRENT, sigmoid(gain, midpoint)) for gain, midpoint in (first, second)]
    assert measure.stage_offset(*fits, 0.2) == pytest.approx(offset, abs=1e-6)


@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_stage_offset_of_the_centred_output(offset):
    # At A = 1 /uA the plateaus lie partly outside the sweep, and the
    # fit of the mean of two logistics finds the offset within 3e-4 uA.
    vout1, vout2 = centred(1.0, LOWEST_MIDPOINT, offset=offset)
    first, second = measure.fit_sigmoid(CURRENT, vout1), measure.fit_sigmoid(CURRENT, vout2)
    assert measure.stage_offset(first, second, STEP) == pytest.approx(offset, abs=3e-4)


def test_undetermined_stage_prints_its_failure():
    first = measure.fit_sigmoid(CURRENT, sigmoid(1.6))
    flat = measure.fit_sigmoid(CURRENT, np.full(CURRENT.shape, 0.7))
    assert measure.stage_offset(first, flat, STEP) == measure.SHIFT_FAILED
    assert measure.stage_offset(flat, first, STEP) == measure.SHIFT_FAILED


# A converged fit whose transition leaves the sweep, or is under four steps
# wide, is determined but fails.
@pytest.mark.parametrize("vout", [
    sigmoid(1.6, 3.8),
    sigmoid(2 * math.log(9) / (3.9 * measure.SWEEP_STEP)),
], ids=["leaves the sweep", "narrow"])
@pytest.mark.parametrize("stage", ["first", "second"])
def test_failed_stage_fit_prints_the_failed_offset(vout, stage):
    failed = measure.fit_sigmoid(CURRENT, vout)
    sound = measure.fit_sigmoid(CURRENT, sigmoid(1.6, 0.2))
    assert failed.determined and failed.failure
    fits = (failed, sound) if stage == "first" else (sound, failed)
    assert measure.stage_offset(*fits, STEP) == measure.SHIFT_FAILED


def test_lowest_fit_leaving_the_sweep_prints_the_worst_ratio_and_shift():
    # converged at A = 1.6 /uA, 3.8 uA off centre, so its 10-90 % points lie past +5 uA
    lowest = measure.fit_sigmoid(CURRENT, sigmoid(1.6, 3.8))
    highest = measure.fit_sigmoid(CURRENT, sigmoid(6.4))
    assert lowest.determined and "leaves the sweep" in lowest.failure
    assert measure.gain_ratio(highest, lowest, 5) == measure.RATIO_FAILED
    assert measure.midpoint_shift(lowest) == measure.SHIFT_FAILED


# Stage gains 1.02 and 1.00 into 250 kOhm at 4 uA give spans of 1.01 V at
# VOUT1 and 1.00 V at VOUT2, and a step of 0.01 V in D: 0.990099 % of the
# swing and 200 (1.01 - 1) = 2 %. The other way round, 1.01 V over 1.02 V
# gives -1.960784 %.
@pytest.mark.parametrize("gains, top, gain", [
    ((1.02, 1.00), 0.990099, 2.0),
    ((1.00, 1.02), -0.990099, -1.960784),
])
def test_stage_gain_hand_calculation(gains, top, gain):
    sweep = sweep_of(*centred(4.0, gains=gains))
    assert measure.stage_gain(sweep) == pytest.approx((top, gain), abs=1e-6)


@pytest.mark.parametrize("outputs", [
    (sigmoid(2.0), np.full(CURRENT.shape, 0.7)),
    (sigmoid(2.0), 1.4 - sigmoid(2.0)),
    (np.full(CURRENT.shape, 0.7), sigmoid(2.0)),
    (1.4 - sigmoid(2.0), sigmoid(2.0)),
], ids=["vout2 flat", "vout2 falls", "vout1 flat", "vout1 falls"])
def test_span_that_is_not_positive_prints_the_failed_gain(outputs):
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        assert measure.stage_gain(sweep_of(*outputs)) == (measure.FAILED, measure.FAILED)


def test_bench_prints_no_stage_difference_for_equal_stages(run):
    status, figures, _ = run("dc")
    assert status == 0
    assert figures["stage_offset_ua"] == pytest.approx(0.0, abs=3e-4)
    assert figures["step_top_pct"] == pytest.approx(0.0, abs=1e-5)
    assert figures["stage_gain_pct"] == pytest.approx(0.0, abs=1e-5)


# Gains of 1.002 and 1.000 leave a step of 0.001 V in D at the top, 4 % of
# the derivative, which every ladder step passes.
@pytest.mark.parametrize("gains, top, gain", [
    ((1.002, 1.0), 100 * 0.001 / 1.001, 0.2),
    ((1.0, 1.002), -100 * 0.001 / 1.001, 200 * (1.001 / 1.002 - 1)),
])
def test_bench_takes_the_stage_gain_at_the_highest_step(run, gains, top, gain):
    for name in ("ladder01", "ladder02", "ladder03"):
        write_dc(run.folder, name, GAINS[name], gains=gains)
    write_dc(run.folder, "nominal", GAINS["nominal"], gains=(1.0, 1.05))
    status, figures, output = run("dc")
    assert status == 0, output.err
    assert figures["highest_step"] == 3
    assert figures["step_top_pct"] == pytest.approx(top, abs=1e-5)
    assert figures["stage_gain_pct"] == pytest.approx(gain, abs=1e-5)


@pytest.mark.parametrize("offset", [0.03, -0.03])
@pytest.mark.parametrize("setting, other", [("lowest", "nominal"), ("nominal", "lowest")])
def test_bench_takes_the_stage_offset_at_the_sizings_setting(run, offset, setting, other):
    midpoints = {"lowest": LOWEST_MIDPOINT, "nominal": 0.0}
    write_dc(run.folder, setting, GAINS[setting], midpoints[setting], offset=offset)
    write_dc(run.folder, other, GAINS[other], midpoints[other], offset=-offset)
    write_dc(run.folder, "ladder03", GAINS["ladder03"], offset=-offset)
    run.write_design(offset=setting)
    status, figures, output = run("dc")
    assert status == 0, output.err
    assert figures["stage_offset_ua"] == pytest.approx(offset, abs=3e-4)


@pytest.mark.parametrize("offset, match", [("ladder01", "offset = 'ladder01' is none of"),
                                           (None, "offset = None is none of")])
def test_offset_setting_that_a_sample_does_not_run_fails(run, offset, match):
    run.write_design(offset=offset)
    status, figures, output = run("dc")
    assert status != 0 and output.out == ""
    assert match in output.err, output.err


@pytest.mark.parametrize("text, match", [
    ("{}", "step = None"),
    ('{"step": -0.2}', "step = -0.2"),
    ('{"step": "d"}', "step = 'd'"),
    ("{", "no design step"),
])
def test_sizing_without_a_step_fails(run, text, match):
    sizing = json.loads(run.design.read_text()) if text != "{" else None
    if sizing is not None:
        sizing.pop("step")
        sizing.update(json.loads(text))
        run.design.write_text(json.dumps(sizing))
    else:
        run.design.write_text(text)
    status, figures, output = run("dc")
    assert status == 1 and not figures
    assert re.search(match if text != "{" else "no design step|Expecting", output.err)
