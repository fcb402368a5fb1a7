# ----------------------------------------------------------------------------
# test_stage_bench.py    figures of the stage bench on a stand-in
# ----------------------------------------------------------------------------

import re
import subprocess

import pytest

from awagm import netlist


def run(good_stage, cases, tmp_path, offset, standin=None):
    # The bench with the stand-in in place of the kit's models and the cell.
    text = netlist.stage_bench(good_stage, "case")
    body = (standin or (cases / "stage_standin.spice").read_text())
    deck = text.replace("* supplies and references",
                        f".param vdd = 1.8\n{body}\n.param offset = {offset}\n\n* supplies and references", 1)
    path = tmp_path / "bench.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result


@pytest.mark.parametrize("offset_mv", [3.0, -3.0])
def test_offset_has_its_sign_and_size(good_stage, cases, tmp_path, offset_mv):
    figures, result = run(good_stage, cases, tmp_path, offset_mv / 1000)
    # the ends of the sweep lie 5.7 slopes out, which leaves 0.04 mV of error
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=0.1), result.stdout


def test_full_output_and_tail_figures(good_stage, cases, tmp_path):
    figures, result = run(good_stage, cases, tmp_path, 0.0)

    # at VIN = VREF + 0.2 V the logistic is 1/(1 + exp(-0.2/0.035)) of 4 uA
    assert figures["iout_max_ua"] == pytest.approx(4 / (1 + 2.718281828 ** (-0.2 / 0.035)), rel=1e-3)

    # the tail node is lowest where VIN is lowest: VREF less 0.5 V
    assert figures["tail_v_min"] == pytest.approx(0.3, abs=1e-4)

    # the stand-in's tail current is constant
    assert figures["tail_drop_pct"] == pytest.approx(0.0, abs=1e-3)


def test_stage_that_never_switches_gives_no_offset(good_stage, cases, tmp_path):
    stuck = (cases / "stage_standin.spice").read_text().replace(
        "bout   VDD   VOUT i = 4u / (1 + exp(-(v(VIN) - v(VREF) - offset) / 0.035))",
        "bout   VDD   VOUT i = 0")
    figures, result = run(good_stage, cases, tmp_path, 0.0, standin=stuck)
    assert "offset_mv" not in figures
    assert "failed" in result.stdout + result.stderr


@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_tail_drop_in_either_sense(good_stage, cases, tmp_path, slope):
    # tail current linear in VIN, 4 uA at VREF, either rising or falling
    sloped = (cases / "stage_standin.spice").read_text().replace(
        "bdrain VDD   VSS  i = 4u", f"bdrain VDD   VSS  i = 4u * (1 + {slope} * (v(VIN) - 0.8))")
    figures, result = run(good_stage, cases, tmp_path, 0.0, standin=sloped)
    assert figures["tail_drop_pct"] == pytest.approx(0.16 / 4.08 * 100, rel=1e-3)


def test_tail_lowest_at_the_top_of_the_sweep(good_stage, cases, tmp_path):
    falling = (cases / "stage_standin.spice").read_text().replace(
        "btail  TAIL  VSS  v = max(v(VIN), v(VREF)) - 0.5", "btail  TAIL  VSS  v = 1.1 - max(v(VIN), v(VREF))")
    figures, result = run(good_stage, cases, tmp_path, 0.0, standin=falling)
    assert figures["tail_v_min"] == pytest.approx(0.1, abs=1e-4)


def test_falling_stage_has_its_greatest_output_at_the_bottom(good_stage, cases, tmp_path):
    # output logistic in VREF - VIN, so the greatest current lies at VIN = VREF - 0.2 V
    falling = (cases / "stage_standin.spice").read_text().replace(
        "exp(-(v(VIN) - v(VREF) - offset) / 0.035)", "exp(-(v(VREF) - v(VIN) - offset) / 0.035)")
    figures, result = run(good_stage, cases, tmp_path, 0.002, standin=falling)
    assert figures["iout_max_ua"] == pytest.approx(4 / (1 + 2.718281828 ** (-0.198 / 0.035)), rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(-2.0, abs=0.1)
