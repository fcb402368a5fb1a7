# ----------------------------------------------------------------------------
# test_noise.py    noise prediction against the noise bench
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from awagm import measure, noise, operating, tables
from conftest import require_tables

CASES = Path(__file__).parent / "cases"
BENCH = CASES / "neuron_noise"
LOAD  = 250e3      # ohm, each output at tt
DB    = 2.0        # agreement with the bench


@pytest.fixture(scope="module")
def built():
    return require_tables(("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"), ("tt",))


@pytest.fixture(scope="module")
def neuron(first_cut):
    return first_cut


@pytest.fixture(scope="module")
def lowest(built, neuron):
    setting = neuron.settings[0]
    assert setting.name == "lowest"
    return noise.predict(neuron, "tt", LOAD, setting, root=built)


@pytest.fixture(scope="module")
def bench():
    """Peak, rms noise and spectrum of the noise bench at tt, lowest setting."""
    lines = (BENCH / "peak_lowest.txt").read_text().split("\n")
    assert tuple(lines[0].split()) == measure.COLUMNS["peak"]
    iin, d_peak, rms = (float(word) for word in lines[1].split())
    spectrum = np.loadtxt(BENCH / "noise_lowest.txt", skiprows=1)
    assert spectrum.shape == (measure.NOISE_POINTS, 2) and np.all(np.isfinite(spectrum))
    return {"iin": iin, "d_peak": d_peak, "rms": rms, "spectrum": spectrum}


# ----------------------------------------------------------------------------
# Against the bench
# ----------------------------------------------------------------------------


def decibels(ratio):
    return 20 * math.log10(ratio)


def test_snr_at_tt_lowest_follows_the_bench(lowest, bench):
    snr = decibels(bench["d_peak"] / bench["rms"])
    print(f"predicted {1e3 * lowest.rms:.3f} mV rms, {lowest.snr_db:.2f} dB; bench "
          f"{1e3 * bench['rms']:.3f} mV rms, {snr:.2f} dB")
    assert abs(decibels(lowest.rms / bench["rms"])) < DB
    assert abs(lowest.snr_db - snr) < DB


def test_spectrum_ends_follow_the_bench(lowest, bench):
    frequency, measured = bench["spectrum"][:, 0], bench["spectrum"][:, 1]
    predicted = np.sqrt(lowest.density())
    grid = lowest.sources[0].frequencies
    for index in (0, -1):
        at = np.interp(frequency[index], grid, predicted)
        assert abs(decibels(at / measured[index])) < 1.0, f"{frequency[index]:g} Hz"


def test_peak_sits_at_vref2(lowest, neuron, bench):
    # The centred difference peaks where both stages are equally far from balance.
    assert lowest.cell.vb == neuron.vref2
    assert abs(lowest.iin) < 0.1e-6 and abs(bench["iin"]) < 0.1e-6
    step = 2 * math.log(20 / 12)
    assert lowest.d_peak == pytest.approx(lowest.swing / 2 * math.tanh(step / 4), rel=1e-12)


def test_groups_add_up_to_the_total(lowest):
    groups = ("pair", "loads", "legs", "tail", "bias", "R_AB", "resistors")
    assert sum(lowest.group(name) for name in groups) == pytest.approx(lowest.variance, rel=1e-12)
    with pytest.raises(noise.NoiseError, match="no noise source in group 'cascode'"):
        lowest.group("cascode")


# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------


def test_pair_thermal_noise_is_near_shot_noise(lowest):
    # 4kT*(n/2)*gm with n*UT = ID/gm is 2qI. The kit's lvt model sits 1.7 times
    # above it here, and a factor of 2 in the width scaling would leave the band.
    entry = lowest.cell.points["s1_input"]
    assert 1.0 < entry.thermal / (2 * tables.CHARGE * entry.id) < 2.5


@pytest.mark.parametrize("stage, legs", [(1, ("s1_half", None)), (2, ("s2_half", "s2_full"))])
def test_tail_reaches_the_outputs_by_its_branch_share(lowest, stage, legs):
    # A tail current step splits as the sources' conductances, and each
    # output leg copies the input branch's share into its output.
    points = lowest.cell.points
    pair_input, reference, tail, load = (points[f"s{stage}_{name}"] for name in ("input", "reference", "tail", "load"))
    share = (pair_input.gm + pair_input.gmb) / (pair_input.gm + pair_input.gmb + reference.gm + reference.gmb
                                                + tail.gds)
    source = next(source for source in lowest.sources if source.name == f"s{stage}_tail")
    for gain, leg in zip(source.gains, legs):
        copy = points[leg].gm / (load.gm + load.gds) if leg else 0.0
        assert gain == pytest.approx(share * copy, rel=0.01, abs=1e-9)


def test_rab_noise_cancels_at_the_peak(lowest):
    # Both stages have the same slope at VREF2, so node B's noise leaves the difference.
    for name in ("rab_n", "rab_p"):
        source = next(source for source in lowest.sources if source.name == name)
        single = abs(source.gains[0]) * LOAD
        assert abs(source.transfer[0]) < 0.02 * single


def test_output_capacitance_makes_one_pole(built, neuron, lowest):
    capacitance = 1e-12
    poled = noise.predict(neuron, "tt", LOAD, neuron.settings[0], capacitance=capacitance, root=built)
    source = next(source for source in poled.sources if source.name == "load1")
    impedance = 1 / (1 / LOAD + poled.cell.points["s1_half"].gds + poled.cell.points["s2_half"].gds)
    pole = 1 / (2 * math.pi * impedance * capacitance)
    expected = impedance / np.sqrt(1 + (source.frequencies / pole) ** 2)
    assert np.abs(source.transfer) == pytest.approx(expected, rel=1e-6)
    assert poled.rms < lowest.rms


def test_flicker_exponents_are_the_kits(kit):
    cards = kit.models.parent / "continuous" / "models_fet.spice"
    assert cards.is_file(), f"no model cards at {cards}"
    text = cards.read_text()
    for flavour, exponent in noise.FLICKER_EXPONENT.items():
        start = text.index(f".subckt  {kit.model(flavour)} ")
        end = text.find(".subckt", start + 1)
        found = {float(value) for value in re.findall(r"\bef\s*=\s*(\S+)", text[start:end])}
        assert found == {exponent}, flavour


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------


def test_cell_without_rab_fails(built, neuron):
    cell = operating.solve(neuron, "tt", neuron.vref2, LOAD, root=built)
    with pytest.raises(noise.NoiseError, match="without rab_n, rab_p; give it a gain setting"):
        noise.transimpedances(neuron, cell, 0.0)


def test_missing_table_fails(neuron, tmp_path):
    with pytest.raises(tables.TablesError, match="no table for nfet_01v8 at tt"):
        noise.predict(neuron, "tt", LOAD, neuron.settings[0], root=tmp_path)
