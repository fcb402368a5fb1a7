# ----------------------------------------------------------------------------
# test_operating.py    operating points and headroom of the neuron
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from awagm import operating, tables
from awagm import kit as kits
from conftest import require_tables

LOAD    = 250e3      # ohm, each output at tt
CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")

# pair's gm/ID at balance by ngspice on the stage (Stage first cut, section 3.1)
PAIR_RUN = {
    "tt":      27.0,
    "ss_cold": 32.1,
    "ff_hot":  23.3,
}


@pytest.fixture(scope="module")
def built():
    return require_tables(("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"), CORNERS)


@pytest.fixture(scope="module")
def neuron(first_cut):
    return first_cut


@pytest.fixture(scope="module")
def ends(built, neuron):
    """Cells at both ends of the swing and at balance, at tt."""
    return [operating.solve(neuron, "tt", vb, LOAD, neuron.settings[0], built)
            for vb in operating.swing(neuron, "tt", LOAD, built)]


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------


def test_bias_diode_carries_ibias(ends):
    for cell in ends:
        bias = cell.points["bias"]
        assert bias.id == pytest.approx(1e-6, rel=1e-6)
        assert bias.vds == bias.vgs


def test_pair_shares_the_tail_current(ends):
    for cell in ends:
        for stage in operating.STAGES:
            pair = cell.points[f"s{stage}_input"].id + cell.points[f"s{stage}_reference"].id
            assert pair == pytest.approx(cell.tail(stage), rel=1e-6)
            assert cell.points[f"s{stage}_tail"].vds == cell.nodes[f"TAIL{stage}"]


def test_pairs_are_ratioed_in_opposite_senses(ends):
    # At VREF2 each pair splits its tail near its 20:12 width ratio in weak
    # inversion, stage 1 toward its input and stage 2 toward its reference.
    middle = ends[1].points
    assert middle["s1_input"].id / middle["s1_reference"].id == pytest.approx(20 / 12, rel=0.05)
    assert middle["s2_reference"].id / middle["s2_input"].id == pytest.approx(20 / 12, rel=0.05)
    assert middle["s1_input"].id == pytest.approx(middle["s2_reference"].id, rel=1e-3)


def test_loads_and_outputs_are_consistent(ends):
    for cell in ends:
        for stage in operating.STAGES:
            load = cell.points[f"s{stage}_load"]
            assert load.id == pytest.approx(cell.points[f"s{stage}_input"].id, rel=1e-6)
            assert cell.nodes[f"X{stage}1"] == pytest.approx(cell.vdd - load.vgs, abs=1e-6)
        legs = {name: cell.points[name] for name in ("s1_half", "s2_half", "s2_full")}
        for name, leg in legs.items():
            assert leg.vgs == cell.points[f"{name[:2]}_load"].vgs
        assert cell.nodes["VOUT1"] == pytest.approx((legs["s1_half"].id + legs["s2_half"].id) * LOAD, rel=1e-6)
        assert cell.nodes["VOUT2"] == pytest.approx(legs["s2_full"].id * LOAD, rel=1e-6)
        assert legs["s2_full"].vds == pytest.approx(cell.vdd - cell.nodes["VOUT2"], abs=1e-9)
        assert legs["s1_half"].vds == pytest.approx(cell.vdd - cell.nodes["VOUT1"], abs=1e-9)


def test_vout1_is_the_mean_of_both_stages(ends):
    # Half legs of half the fingers copy half of each input branch, taken at
    # VREF2, where both branches carry a good part of their tails. A leg's
    # VDS of about 1.3 V against the diode's 0.65 V lifts its copy by 5 %.
    points = ends[1].points
    for stage in operating.STAGES:
        assert points[f"s{stage}_half"].id == pytest.approx(0.5 * points[f"s{stage}_load"].id, rel=0.1)
    assert points["s2_half"].id / points["s2_full"].id == pytest.approx(0.5, rel=0.05)


def test_diodes_are_left_out_of_the_headroom(ends, neuron):
    judged = {entry.device for entry in operating.margins(ends[0], neuron)}
    assert {"s1_load", "s1_load_ref", "s2_load", "s2_load_ref", "bias"}.isdisjoint(judged)
    assert {"s1_tail", "s1_input", "s1_half", "s2_full", "rab_n"} & judged == {"s1_tail", "s1_input", "s1_half",
                                                                             "s2_full"}


def test_output_rises_over_the_swing(ends):
    low, middle, high = (cell.nodes["VOUT1"] for cell in ends)
    assert low < middle < high


@pytest.mark.parametrize("corner", sorted(PAIR_RUN))
def test_pair_gm_id_follows_the_run(built, neuron, corner):
    slope = operating.pair_slope(neuron, corner, LOAD, built)
    assert 1 / slope == pytest.approx(PAIR_RUN[corner], rel=0.05)


@pytest.mark.parametrize("offset", (-0.004, 0.004))
def test_rab_current_follows_its_conductance(built, neuron, offset):
    # Between VDS = 0 and the next grid point a logarithmic blend in VDS gives a quarter of this.
    cell = operating.solve(neuron, "tt", neuron.vref1 + offset, LOAD, neuron.settings[0], built)
    rab = 1 / (cell.points["rab_n"].gds + cell.points["rab_p"].gds)
    assert rab == pytest.approx(30e3, rel=0.1)
    assert cell.iin == pytest.approx(offset / rab, rel=0.02)


def test_device_without_current_has_no_gm_id(ends):
    with pytest.raises(operating.OperatingError, match="rab_p: gm/ID is not defined"):
        ends[2].points["rab_p"].gm_id


# ----------------------------------------------------------------------------
# Headroom
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("gm_id", (10.0, 25.0))
def test_headroom_just_short_fails(gm_id):
    with pytest.raises(operating.OperatingError, match=r"s1_tail at ss_cold, V_B = 0\.7200 V: VDS = \d+\.\d mV, needs"):
        operating.headroom("s1_tail", "ss_cold", 0.72, 2 / gm_id + 0.049, gm_id)


@pytest.mark.parametrize("gm_id", (10.0, 25.0))
def test_headroom_just_clear_passes(gm_id):
    entry = operating.headroom("s1_tail", "ss_cold", 0.72, 2 / gm_id + 0.051, gm_id)
    assert entry.margin == pytest.approx(0.001, abs=1e-9)


def test_least_margin_is_picked_in_either_order():
    tight = operating.Margin("s1_tail", "ss_cold", 0.73, 0.26, 10.0)
    loose = operating.Margin("s1_load", "ff_hot", 0.70, 0.30, 10.0)
    assert operating.least([tight, loose]) is tight
    assert operating.least([loose, tight]) is tight


def test_no_margin_to_judge_fails():
    with pytest.raises(operating.OperatingError, match="no device margin"):
        operating.least([])


def test_cell_at_ss_cold_clears_with_the_tail_tightest(built, neuron):
    worst = operating.check_headroom(neuron, ["ss_cold"], LOAD, built)
    print(f"least margin at ss_cold: {worst.device} at V_B = {worst.vb:.4f} V, {1e3 * worst.margin:.1f} mV")
    assert worst.device.endswith("_tail")
    assert worst.corner == "ss_cold"
    assert worst.vb < neuron.vref2
    assert worst.margin > 0


def test_cell_short_of_a_wider_headroom_fails(built, neuron, monkeypatch):
    monkeypatch.setattr(operating, "HEADROOM", 0.100)
    with pytest.raises(operating.OperatingError,
                       match=r"s\d_tail at ss_cold, V_B = 0\.6\d+ V: VDS = \d+\.\d mV, needs \d+\.\d mV"):
        operating.check_headroom(neuron, ["ss_cold"], LOAD, built)


# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------


def test_load_a_corner_is_taken():
    assert operating.resistance({"tt": 250e3, "ss_cold": 340e3}, "ss_cold") == 340e3
    assert operating.resistance(250e3, "ff_hot") == 250e3


@pytest.mark.parametrize("load, error", [
    ({"tt": 250e3}, "no load resistance for corner ss_cold"),
    (0.0,           "not a positive number"),
    (float("nan"),  "not a positive number"),
    ("250k",        "not a positive number"),
])
def test_bad_load_fails(load, error):
    with pytest.raises(operating.OperatingError, match=error):
        operating.resistance(load, "ss_cold")


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------


def test_missing_tables_fail(neuron, tmp_path):
    with pytest.raises(tables.TablesError, match="no table for nfet_01v8 at tt"):
        operating.solve(neuron, "tt", 0.8, LOAD, root=tmp_path)


def test_one_missing_table_fails(built, neuron, tmp_path):
    (tmp_path / "nfet_01v8").symlink_to(built / "nfet_01v8")
    (tmp_path / "pfet_01v8_lvt").symlink_to(built / "pfet_01v8_lvt")
    with pytest.raises(tables.TablesError, match="no table for nfet_01v8_lvt at tt"):
        operating.solve(neuron, "tt", 0.8, LOAD, root=tmp_path)


def test_tables_of_nokit_fail(built, neuron, tmp_path):
    stored = dict(np.load(tables.table_path("nfet_01v8", "tt", built)))
    stored["kit"] = np.array("nokit")
    path = tables.table_path("nfet_01v8", "tt", tmp_path)
    path.parent.mkdir(parents=True)
    np.savez(path, **stored)
    with pytest.raises(operating.OperatingError, match="built for 'nokit'; awagm knows only sky130A"):
        operating.solve(neuron, "tt", 0.8, LOAD, root=tmp_path)


def test_kit_nokit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kits.KitError, match="kit 'nokit' is not supported"):
        kits.load()
