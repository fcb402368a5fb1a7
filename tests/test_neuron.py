# ----------------------------------------------------------------------------
# test_neuron.py    whole-cell design, netlist and benches
# ----------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from awagm import design, measure, netlist
from conftest import edited_case


@pytest.fixture
def neuron(kit, cases):
    return design.load_neuron(cases / "neuron_good.toml", kit)


def edited(cases, tmp_path, old, new):
    return edited_case("neuron_good.toml", tmp_path, old, new)


# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------


def test_good_case_loads(neuron):
    names = [device.name for device in neuron.devices]
    assert names[:3] == ["rab_n", "rab_p", "bias"]
    assert names.count("bias") == 1
    assert [device.fingers for device in neuron.devices if device.name.endswith("_input")] == [5, 3]
    assert [device.fingers for device in neuron.devices if device.name.endswith("_reference")] == [3, 5]
    assert [setting.name for setting in neuron.settings] == ["lowest", "nominal", "ladder01", "ladder02", "ladder03"]


def test_step_is_the_log_of_both_pair_ratios(neuron):
    assert neuron.step == pytest.approx(2 * math.log(5 / 3))
    assert neuron.held == 2


def test_stage_two_sits_on_its_own_nets(neuron):
    nets = {device.name: (device.drain, device.gate, device.source) for device in neuron.devices}
    assert nets["s2_input"] == ("X21", "IIN", "TAIL2")
    assert nets["s2_reference"] == ("X22", "VREF2", "TAIL2")
    assert nets["s1_tail"] == ("TAIL1", "IBIAS", "VSS")
    assert nets["rab_p"] == ("IIN", "VP", "VREF1")


def test_output_legs_centre_vout1(neuron):
    # VOUT1 takes half of each stage's input branch and VOUT2 the whole of stage 2's.
    legs = {device.name: (device.drain, device.gate, device.fingers) for device in neuron.devices
            if device.name.endswith(("_half", "_full", "_mirror"))}
    assert legs == {"s1_half": ("VOUT1", "X11", 1), "s2_half": ("VOUT1", "X21", 1), "s2_full": ("VOUT2", "X21", 2)}


# edit of the good case              replaced by                              error
BAD_EDITS = (
    ("narrow_fingers       = 3",     "narrow_fingers       = 5",              "must be above narrow_fingers = 5"),
    ("narrow_fingers       = 3",     "narrow_fingers       = 6",              "must be above narrow_fingers = 6"),
    ("narrow_fingers       = 3",     "narrow_fingers       = 2.5",            "whole number"),
    ("wide_fingers         = 5\n",   "",                                      "missing key 'wide_fingers'"),
    ("held       = 2",               "held       = 4",                        "held = 4 must be at most 3"),
    ("held       = 2",               "held       = 0",                        "held = 0 must be above 0"),
    ("held       = 2",               "",                                      "missing key 'held'"),
    ("vref2                = 0.8",   "vref2                = 1.9",            "at most 1.8"),
    ("vref1                = 0.8",   "vref1                = 0.8\nvref3 = 1", "unknown key 'vref3'"),
    ('model      = "res_xhigh_po_0p69"', 'model      = "res_nokit"',           "no resistor 'res_nokit'"),
    ('model      = "res_xhigh_po_0p69"', "model      = 3",                     "not a resistor name"),
    ("l          = 50.0",            "l          = 50.0\nw          = 1",      "unknown key 'w'"),
    ('flavour    = "pfet_01v8_lvt"\nw          = 1.0\nl          = 4.0',
     'flavour    = "nfet_01v8_lvt"\nw          = 1.0\nl          = 4.0',     "body is VDD"),
    ("lowest     = [1.8, 0.0]",      "lowest     = [1.7, 0.0]",               "must be \\[1.8, 0\\]"),
    ("nominal    = [1.7, 0.1]",      "nominal    = [1.7, 1.81]",              "outside 0 to 1.8"),
    ("nominal    = [1.7, 0.1]",      "nominal    = [1.7]",                    "not a pair"),
    ("ladder     = [[1.75, 0.05], [1.70, 0.10], [1.65, 0.15]]", "ladder     = []", "1 to 24 settings"),
)


@pytest.mark.parametrize("old, new, error", BAD_EDITS)
def test_bad_edit_fails(kit, cases, tmp_path, old, new, error):
    with pytest.raises(design.DesignError, match=error):
        design.load_neuron(edited(cases, tmp_path, old, new), kit)


@pytest.mark.parametrize("count, loads", [(24, True), (25, False)])
def test_ladder_length_limit(kit, cases, tmp_path, count, loads):
    ladder = ", ".join(f"[{1.8 - 0.01 * step:.2f}, {0.01 * step:.2f}]" for step in range(1, count + 1))
    path = edited(cases, tmp_path, "ladder     = [[1.75, 0.05], [1.70, 0.10], [1.65, 0.15]]",
                  f"ladder     = [{ladder}]")
    if loads:
        assert len(design.load_neuron(path, kit).settings) == count + 2
    else:
        with pytest.raises(design.DesignError, match="1 to 24 settings"):
            design.load_neuron(path, kit)


def test_missing_neuron_table_fails(kit, cases, tmp_path):
    path = tmp_path / "stage.toml"
    path.write_text((cases / "stage_good.toml").read_text())
    with pytest.raises(design.DesignError, match="no \\[neuron\\] table"):
        design.load_neuron(path, kit)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------


def test_netlist_has_one_instance_a_finger(neuron, kit):
    text = netlist.neuron_netlist(neuron, "neuron_good.toml", kit)
    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    transistors = sum(device.fingers for device in neuron.devices)
    assert len(instances) == transistors + 2
    assert sum(1 for words in instances if words[0].startswith("Xs2_input_")) == 3
    assert sum(1 for words in instances if words[0].startswith("Xbias_")) == 1


def test_netlist_ports_follow_the_pin_order(neuron, kit):
    text = netlist.neuron_netlist(neuron, "neuron_good.toml", kit)
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == list(design.NEURON_PORTS)


def test_loads_are_poly_resistors_to_ground(neuron, kit):
    text = netlist.neuron_netlist(neuron, "neuron_good.toml", kit)
    loads = [line.split() for line in text.splitlines() if line.startswith("Xload")]
    assert [words[1:5] for words in loads] == [["VOUT1", "VSS", "VSS", "sky130_fd_pr__res_xhigh_po_0p69"],
                                               ["VOUT2", "VSS", "VSS", "sky130_fd_pr__res_xhigh_po_0p69"]]
    assert all(words[5] == "l=50" for words in loads)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------


def test_dc_bench_sweeps_every_setting_in_order(neuron):
    # A sample sweeps the held code, a corner run every ladder step.
    text = netlist.dc_bench(neuron, "neuron_good.toml")
    order = ["lowest", "nominal", "ladder02", "ladder01", "ladder02", "ladder03"]
    written = re.findall(r"^wrdata dc_(\w+)\.txt vout1 vout2 isupply$", text, flags=re.M)
    assert written == order
    settings = {setting.name: setting for setting in neuron.settings}
    gates = re.findall(r"^alter vn dc = (\S+)\nalter vp dc = (\S+)$", text, flags=re.M)
    assert [(float(vn), float(vp)) for vn, vp in gates] == [(settings[name].vn, settings[name].vp) for name in order]
    assert text.count("tran 1e+06 2e+08 0 1e+06\nlinearize\n") == len(order)
    assert "dc iin" not in text


def test_samples_take_the_held_branch(neuron):
    text = netlist.dc_bench(neuron, "neuron_good.toml")
    assert "vsample sample  0        {mc_mm_switch}" in text
    branch = text[text.index("if $sample > 0.5"):]
    held, whole = branch.split("\nelse\n")
    assert re.findall(r"wrdata dc_(\w+)\.txt", held) == ["ladder02"]
    assert re.findall(r"wrdata dc_(\w+)\.txt", whole) == ["ladder01", "ladder02", "ladder03"]
    assert text.index('echo "mismatch" > mismatch.txt') < text.index("wrdata dc_nominal.txt")


def test_benches_write_the_columns_the_measurement_reads(neuron):
    text = netlist.noise_bench(neuron, "neuron_good.toml")
    assert "wrdata noise_lowest.txt onoise_spectrum" in text
    assert "wrdata ac_lowest.txt gain1 gain2" in text
    header = re.search(r'echo "(.*)" > peak_lowest.txt', text).group(1)
    assert tuple(header.split()) == measure.COLUMNS["peak"]
    assert tuple(measure.COLUMNS["dc"][1:]) == ("vout1", "vout2", "isupply")


def test_noise_bench_runs_every_setting(neuron):
    # lowest, nominal, the held code of a sample, then the ladder of a corner run
    text = netlist.noise_bench(neuron, "neuron_good.toml")
    runs = 3 + len(neuron.settings) - 2
    assert len(re.findall(r"^noise v\(vout1,vout2\) iin dec 20 1k 1meg$", text, flags=re.M)) == runs
    assert len(re.findall(r"^ac dec 20 1k 1g$", text, flags=re.M)) == runs


# ----------------------------------------------------------------------------
# Noise integral, second computation
# ----------------------------------------------------------------------------


def test_bench_noise_total_matches_the_spectrum_integrated_here(cases):
    # The spectrum and total come from a noise bench run on the schematic at tt.
    spectrum = np.loadtxt(cases / "neuron_noise" / "noise_lowest.txt", skiprows=1)
    total = np.loadtxt(cases / "neuron_noise" / "peak_lowest.txt", skiprows=1)[2]
    frequency, density = spectrum[:, 0], spectrum[:, 1]
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e6)
    integral = math.sqrt(np.trapezoid(density ** 2, frequency))
    assert total == pytest.approx(integral, rel=0.05)


# ----------------------------------------------------------------------------
# Ramp, second computation
# ----------------------------------------------------------------------------


def test_ramp_has_a_corner_at_every_sweep_point():
    lines = netlist.ramp_points().rstrip(")").splitlines()
    words = [word for line in lines for word in line.removeprefix("+ ").split()]
    times, currents = (np.array([float(word) for word in words[start::2]]) for start in (0, 1))
    assert len(times) == netlist.INPUT_POINTS == measure.SWEEP_POINTS
    assert np.allclose(np.diff(times), netlist.RAMP_STEP, rtol=0, atol=1e-3)
    expected = (measure.SWEEP_FIRST + measure.SWEEP_STEP * np.arange(measure.SWEEP_POINTS)) * 1e-6
    assert np.abs(currents - expected).max() < 1e-15
    assert currents[100] == 0.0


def test_ramp_gives_the_dc_sweep(tmp_path):
    # A diode, a capacitor and a supply current that follows IIN, swept once
    # by the benches' ramp and once by dc at the ramp's tolerances, in one
    # ngspice process. At the default tolerances the dc sweep itself moves
    # by 5 uV here.
    from awagm import spice
    setting = design.Setting("ramp", 1.8, 0.0)
    deck = "\n".join([
        "* ramp against dc",
        "vdd    vdd   0     1.8",
        "vn     vn    0     1.8",
        "vp     vp    0     0",
        f"iin    0     iin   dc 0 ac 1 pwl(\n{netlist.ramp_points()}",
        "rin    iin   0     200k",
        "din    iin   0     diode",
        "cin    iin   0     10p",
        "rout   iin   vout1 1k",
        "rload  vout1 0     1meg",
        "gcopy  vdd   vout2 iin 0 1e-6",
        "rcopy  vout2 0     100k",
        ".model diode d is=1e-15",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        netlist.sweep_lines(setting),
        "option reltol=1e-7 vntol=1e-11 abstol=1e-17",
        "dc iin -5e-06 5e-06 5e-08",
        "wrdata dc_direct.txt v(vout1) v(vout2) i(vdd)",
        ".endc",
        ".end",
        "",
    ])
    run = spice.run(tmp_path / "ramp.sp", deck, ["dc_ramp.txt", "dc_direct.txt"])
    ramp = spice.read_wrdata(tmp_path / "dc_ramp.txt", measure.COLUMNS["dc"])
    direct = spice.read_wrdata(tmp_path / "dc_direct.txt", ("i-sweep", "v(vout1)", "v(vout2)", "i(vdd)"))
    assert run is not None
    assert np.abs(ramp[:, 0] - direct[:, 0]).max() < 1e-15
    assert np.abs(ramp[:, 1] - direct[:, 1]).max() < 1e-7
    assert np.abs(ramp[:, 2] - direct[:, 2]).max() < 1e-7
    assert np.abs(ramp[:, 3] + direct[:, 3]).max() < 1e-12
    assert ramp[:, 1].max() - ramp[:, 1].min() > 0.3
