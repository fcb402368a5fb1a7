# ----------------------------------------------------------------------------
# test_neuron_equations.py    R_AB and derivative against hand and ngspice
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from awagm import design, measure, neuron, tables
from awagm import kit as kits
from conftest import printed_values

ROOT   = Path(__file__).parent.parent
BUILT  = ROOT / "build" / "tables"
SIZING = ROOT / "build" / "design" / "sigmoid_neuron.json"
PAIR   = 27.0       # 1/V, the pair's gm/ID at balance at tt (Stage first cut, section 3.1)
STEP   = 1e-7       # A, central differences of the direct run
EDGE   = 1e-3       # V, just past a limit


@pytest.fixture(scope="module")
def built():
    # The tables come from make design; a missing one fails here, it is not skipped.
    for flavour in kits.FLAVOURS:
        assert tables.table_path(flavour, "tt", BUILT).is_file(), \
            f"no table for {flavour} at tt; run make design first"
    return BUILT


@pytest.fixture
def cell(kit):
    # the sizing that make design writes; a missing one fails, it is not skipped
    assert SIZING.is_file(), f"no sizing at {SIZING}; run make design first"
    return design.load_neuron(SIZING, kit)


@pytest.fixture
def rab(cell):
    return neuron.rab_of(cell)


@pytest.fixture
def lowest(cell):
    assert cell.settings[0].name == "lowest"
    return cell.settings[0]


# ----------------------------------------------------------------------------
# Direct run
# ----------------------------------------------------------------------------


def direct_voltages(folder, kit, rab, setting, corner, currents):
    """V_B of R_AB alone in ngspice, one operating point a current."""
    settings = tables.read_corners(ROOT / tables.LIMITS)[corner]
    nodes = {"VSS": "0"}
    lines = [
        "* R_AB alone",
        f'.lib "{kit.models}" {settings["process"]}',
        f".temp {settings['temp']:g}",
        f"vref1 vref1 0 dc {rab.vref1!r}",
        f"vn    vn    0 dc {setting.vn!r}",
        f"vp    vp    0 dc {setting.vp!r}",
        f"vdd   vdd   0 dc {settings['vdd']!r}",
        "iin   0     iin dc 0",
    ]

    # one instance a finger
    index = 0
    for device in (rab.nmos, rab.pmos):
        terminals = " ".join(nodes.get(net, net.lower()) for net in (device.drain, device.gate, device.source,
                                                                      device.body))
        for _ in range(device.fingers):
            index += 1
            lines.append(f"x{index} {terminals} {kit.model(device.flavour)} w={device.width:g} l={device.length:g}")

    # Print each value at once, because the next op makes a new plot.
    lines += [".control", "set numdgt=12"]
    for number, current in enumerate(currents):
        lines += [f"alter iin dc = {current!r}", "op", f"let vb{number} = v(iin)", f"print vb{number}"]
    lines += [".endc", ".end", ""]

    expected = [f"vb{number}" for number in range(len(currents))]
    values = printed_values(folder, "rab.sp", lines, expected)
    return np.array([values[name] for name in expected])


def test_table_resistance_matches_ngspice(built, kit, tmp_path, rab, lowest):
    # IIN at the middle and at both ends of the flatness window
    voltages, _ = neuron.incremental_resistances(rab, lowest, "tt", 1 / PAIR, points=3, tables=built)
    centres = [sum(neuron.branch_currents(rab, lowest, "tt", float(v_b), built)) for v_b in voltages]
    currents = [centre + offset for centre in centres for offset in (STEP, -STEP)]
    measured = direct_voltages(tmp_path, kit, rab, lowest, "tt", currents)

    # about 30.7 kOhm in the middle, within 0.1 % of ngspice at all three points
    direct = (measured[0::2] - measured[1::2]) / (2 * STEP)
    table = [1 / sum(neuron.conductances(rab, lowest, "tt", float(v_b), built)) for v_b in voltages]
    assert table[1] == pytest.approx(neuron.resistance(rab, lowest, "tt", built))
    assert table == pytest.approx(direct, rel=0.02)


def test_large_signal_matches_ngspice(built, kit, tmp_path, rab, lowest):
    currents = [-5e-6, -1e-7, 1e-7, 5e-6]
    measured = direct_voltages(tmp_path, kit, rab, lowest, "tt", currents)
    predicted = neuron.transfer(rab, lowest, "tt", currents, built)
    assert predicted == pytest.approx(measured, abs=1e-3)


# ----------------------------------------------------------------------------
# Equal-beta estimate
# ----------------------------------------------------------------------------


def test_equal_beta_resistance_hand_calculation():
    # VN 1.8 V, VP 0, VT1 0.60 V, |VT2| 0.65 V; with VREF1 0.8 V both
    # overdrives are positive, 0.40 V and 0.15 V. The bracket is
    # 1.8 - 1.25 = 0.55 V and R = 1/(25 uA/V^2 * 0.55 V) = 72 727 ohm.
    assert neuron.equal_beta_resistance(25e-6, 1.8, 0.0, 0.60, 0.65) == pytest.approx(72727.27, rel=1e-6)
    assert neuron.equal_beta_resistance(25e-6, 1.8, 0.0, 0.60, -0.65) == pytest.approx(72727.27, rel=1e-6)


@pytest.mark.parametrize("offset, passes", [(EDGE, True), (-EDGE, False)])
def test_equal_beta_bracket_limit(offset, passes):
    vt2 = 1.8 - 0.60 - offset
    if passes:
        assert neuron.equal_beta_resistance(25e-6, 1.8, 0.0, 0.60, vt2) == pytest.approx(1 / (25e-6 * EDGE))
    else:
        with pytest.raises(neuron.SizingError, match="not positive"):
            neuron.equal_beta_resistance(25e-6, 1.8, 0.0, 0.60, vt2)


def test_equal_beta_beside_the_tables(built, rab, lowest):
    estimate = neuron.equal_beta(rab, lowest, "tt", built)
    conductance_n, conductance_p = neuron.conductances(rab, lowest, "tt", tables=built)
    overdrive_n, overdrive_p = neuron.overdrives(rab, lowest, "tt", built)
    assert estimate.beta_n == pytest.approx(conductance_n / overdrive_n)
    assert estimate.beta_p == pytest.approx(conductance_p / overdrive_p)
    assert estimate.beta == pytest.approx(0.5 * (estimate.beta_n + estimate.beta_p))

    # The overdrives sum to Eq. 8's bracket, so the mean beta misses the
    # table conductance by exactly (beta_n - beta_p)(Vov_n - Vov_p)/2.
    gap = 1 / estimate.resistance - 1 / neuron.resistance(rab, lowest, "tt", built)
    assert gap == pytest.approx(-0.5 * (estimate.beta_n - estimate.beta_p) * (overdrive_n - overdrive_p), rel=1e-6)


# ----------------------------------------------------------------------------
# Limits of the sizing
# ----------------------------------------------------------------------------


def test_standard_devices_at_low_reference_fail(built):
    # At VREF1 0.6 V the standard PMOS sees VSG 0.6 V against a threshold near 1.2 V.
    nmos = design.Device("rab_n", "nfet_01v8", 1.0, 1.0, 1, "IIN", "VN", "VREF1", "VSS")
    pmos = design.Device("rab_p", "pfet_01v8", 1.0, 1.0, 1, "IIN", "VP", "VREF1", "VDD")
    rab = neuron.Rab(nmos, pmos, 0.6)
    setting = design.Setting("lowest", 1.8, 0.0)
    with pytest.raises(neuron.SizingError, match="at tt, setting lowest .*PMOS overdrive"):
        neuron.resistance(rab, setting, "tt", built)
    with pytest.raises(neuron.SizingError, match="at tt, setting lowest .*PMOS overdrive"):
        neuron.equal_beta(rab, setting, "tt", built)

    # Eq. 8's own bracket is negative here too
    vt1, vt2 = neuron.thresholds(rab, setting, "tt", built)
    with pytest.raises(neuron.SizingError, match="not positive"):
        neuron.equal_beta_resistance(1e-4, setting.vn, setting.vp, vt1, vt2)


@pytest.mark.parametrize("offset", [EDGE, -EDGE])
@pytest.mark.parametrize("device", ["NMOS", "PMOS"])
def test_overdrive_limit(built, rab, device, offset):
    v_a = rab.vref1
    if device == "NMOS":
        vth = tables.lookup("nfet_01v8_lvt", "tt", "vth", vgs=1.0, vds=0.0, vsb=v_a, length=4.0, tables=built)
        setting = design.Setting("edge", v_a + vth + offset, 0.0)
    else:
        vsb = neuron.well_bias(rab.pmos, 1.8, v_a)
        vth = tables.lookup("pfet_01v8_lvt", "tt", "vth", vgs=0.8, vds=0.0, vsb=vsb, length=4.0, tables=built)
        setting = design.Setting("edge", 1.8, v_a - vth - offset)
    overdrive = neuron.overdrives(rab, setting, "tt", built)[device == "PMOS"]
    assert overdrive == pytest.approx(offset, abs=1e-6)

    if offset > 0:
        assert 0 < neuron.resistance(rab, setting, "tt", built) < math.inf
    else:
        with pytest.raises(neuron.SizingError, match=f"at tt, setting edge .*{device} overdrive is -1.0 mV"):
            neuron.resistance(rab, setting, "tt", built)


@pytest.mark.parametrize("conductances, passes", [((1e-12, 0.0), True), ((0.0, 1e-12), True), ((0.0, 0.0), False)])
def test_conductance_limit(conductances, passes):
    setting = design.Setting("edge", 1.8, 0.0)
    if passes:
        neuron.check_bias("tt", setting, (0.1, 0.1), conductances)
    else:
        with pytest.raises(neuron.SizingError, match="at tt, setting edge .*conductance is 0 S"):
            neuron.check_bias("tt", setting, (0.1, 0.1), conductances)


@pytest.mark.parametrize("offset", [0.299, -0.299, 0.301, -0.301])
def test_triode_grid_edge(built, rab, lowest, offset):
    v_b = rab.vref1 + offset
    if abs(offset) < 0.3:
        assert all(math.isfinite(value) for value in neuron.branch_currents(rab, lowest, "tt", v_b, built))
    else:
        with pytest.raises(neuron.SizingError, match="at tt, setting lowest .*outside the triode grid"):
            neuron.branch_currents(rab, lowest, "tt", v_b, built)


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("scale, passes", [(0.999, True), (1.001, False)])
def test_input_current_at_the_grid_edge(built, rab, lowest, side, scale, passes):
    edge = sum(neuron.branch_currents(rab, lowest, "tt", rab.vref1 + side * 0.3, built))
    if passes:
        v_b = neuron.node_voltage(rab, lowest, "tt", scale * edge, built)
        assert 0.29 < side * (v_b - rab.vref1) < 0.3
    else:
        with pytest.raises(neuron.SizingError, match="at tt, setting lowest .*outside the triode grid"):
            neuron.node_voltage(rab, lowest, "tt", scale * edge, built)


# ----------------------------------------------------------------------------
# Large signal
# ----------------------------------------------------------------------------


def test_branch_currents_flow_from_the_higher_node(built, rab, lowest):
    assert all(value > 0 for value in neuron.branch_currents(rab, lowest, "tt", rab.vref1 + 0.1, built))
    assert all(value < 0 for value in neuron.branch_currents(rab, lowest, "tt", rab.vref1 - 0.1, built))

    # NMOS with B as its source, below A, carries the same current
    v_b = rab.vref1 - 0.1
    swapped = tables.lookup("nfet_01v8_lvt", "tt", "id", vgs=lowest.vn - v_b, vds=0.1, vsb=v_b, length=4.0,
                            tables=built) * rab.nmos.total_width
    assert neuron.branch_currents(rab, lowest, "tt", v_b, built)[0] == pytest.approx(-swapped, rel=0.01)


def test_current_near_zero_drain_voltage(built, rab, lowest):
    # 5 mV lies between VDS = 0, where only leakage flows, and the first grid point.
    current = sum(neuron.branch_currents(rab, lowest, "tt", rab.vref1 + 5e-3, built))
    assert current == pytest.approx(5e-3 / neuron.resistance(rab, lowest, "tt", built), rel=0.01)


def test_transfer_over_input_range(built, rab, lowest):
    currents = np.linspace(*neuron.INPUT_RANGE, neuron.INPUT_POINTS)
    voltages = neuron.transfer(rab, lowest, "tt", tables=built)
    assert np.all(np.diff(voltages) > 0)
    assert voltages[len(voltages) // 2] == pytest.approx(rab.vref1, abs=1e-6)
    for current, v_b in zip(currents, voltages):
        assert sum(neuron.branch_currents(rab, lowest, "tt", float(v_b), built)) == pytest.approx(current, abs=1e-12)


def test_incremental_resistance_is_the_slope_of_the_transfer(built, rab, lowest):
    voltages, resistances = neuron.incremental_resistances(rab, lowest, "tt", 1 / PAIR, points=3, tables=built)
    for v_b, value in zip(voltages, resistances):
        current = sum(neuron.branch_currents(rab, lowest, "tt", float(v_b), built))
        high, low = (neuron.node_voltage(rab, lowest, "tt", current + offset, built) for offset in (STEP, -STEP))
        assert (high - low) / (2 * STEP) == pytest.approx(value, rel=0.01)


# ----------------------------------------------------------------------------
# Flatness
# ----------------------------------------------------------------------------


def test_flatness_at_lowest_setting(built, rab, lowest):
    result = neuron.flatness(rab, lowest, "tt", 1 / PAIR, tables=built)
    voltages, resistances = neuron.incremental_resistances(rab, lowest, "tt", 1 / PAIR, tables=built)
    assert voltages[0] == pytest.approx(rab.vref1 - 2.2 / PAIR)
    assert voltages[-1] == pytest.approx(rab.vref1 + 2.2 / PAIR)
    assert result.centre == pytest.approx(neuron.resistance(rab, lowest, "tt", built))
    assert result.above == pytest.approx(100 * (resistances.max() / result.centre - 1))
    assert result.below == pytest.approx(100 * (resistances.min() / result.centre - 1))
    assert result.below <= 0 <= result.above


# resistances          centre  above   below
SPREADS = [
    ([0.90, 1.00, 1.20],  1.00,   20.0,  -10.0),
    ([1.20, 1.00, 0.90],  1.00,   20.0,  -10.0),
    ([0.95, 1.00, 0.97],  1.00,    0.0,   -5.0),
    ([1.04, 1.00, 1.03],  1.00,    4.0,    0.0),
]


@pytest.mark.parametrize("resistances, centre, above, below", SPREADS)
def test_spread_picks_greatest_and_least(resistances, centre, above, below):
    assert neuron.spread(resistances, centre) == pytest.approx((above, below))


# ----------------------------------------------------------------------------
# Derivative
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("step", [0.05, 0.2, 1.0, 3.0])
def test_derivative_peak_matches_two_logistics(step):
    # VOUT1 is the mean of both stages and VOUT2 stage 2 alone.
    gain, swing = 8.1e5, 1.3
    x = np.linspace(-step - 2.0, step + 2.0, 400001)
    first, second = 1 / (1 + np.exp(-(x + step / 2))), 1 / (1 + np.exp(-(x - step / 2)))
    values = swing * ((first + second) / 2 - second)
    assert neuron.derivative_peak(step, swing) == pytest.approx(values.max(), rel=1e-6)
    assert neuron.derivative(0.0, gain, step, swing) == pytest.approx(values.max(), rel=1e-6)
    assert x[values.argmax()] == pytest.approx(0.0, abs=1e-4)


def test_shape_error_against_direct_fit():
    # The slope is that of a four-parameter logistic fitted to the mean, as the bench fits VOUT1.
    step, span = 1.0, 3.5
    x = np.linspace(-span, span, 4001)
    first, second = 1 / (1 + np.exp(-(x + step / 2))), 1 / (1 + np.exp(-(x - step / 2)))
    fit = measure.fit_sigmoid(x, (first + second) / 2)
    slope = measure.slope(fit, x)
    difference = (first - second) / 2
    (scale,), *_ = np.linalg.lstsq(slope[:, None], difference, rcond=None)
    direct = 100 * np.abs(difference - scale * slope).max() / (scale * slope).max()
    assert neuron.shape_error(step, span) == pytest.approx(direct, rel=0.01)


@pytest.mark.parametrize("step, low, high", [(1.0, 1.9, 2.5), (1.2, 2.8, 3.6), (1.5, 4.5, 5.8)])
def test_shape_error_at_the_lowest_gains_spans(step, low, high):
    # The lowest gain's sweep spans +-3.0 to +-4.1 n*UT over the corners.
    assert low < neuron.shape_error(step, 4.1) < neuron.shape_error(step, 3.0) < high


def test_step_and_gain_from_the_pair(cell):
    ratio = (cell.wide_fingers / cell.narrow_fingers) ** 2
    step, shift = neuron.pair_step(PAIR, ratio)
    assert step == pytest.approx(cell.step)
    assert shift == pytest.approx(math.log(ratio) / PAIR)

    # The shift in V_B is d in x = A*IIN, whatever R_AB.
    r_ab = 30.7e3
    assert neuron.normalised_gain(r_ab, PAIR) * shift / r_ab == pytest.approx(step)

    # weak inversion, n = 1.226 at 27 C
    thermal = tables.BOLTZMANN * 300.15 / tables.CHARGE
    assert neuron.pair_step(1 / (1.226 * thermal), ratio)[1] == pytest.approx(1.226 * thermal * math.log(ratio))


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------


def test_missing_tables_fail(tmp_path, rab, lowest):
    with pytest.raises(tables.TablesError, match="no table for"):
        neuron.resistance(rab, lowest, "tt", tmp_path)
    with pytest.raises(tables.TablesError, match="no table for"):
        neuron.node_voltage(rab, lowest, "tt", 1e-6, tmp_path)


def test_nokit_fails():
    with pytest.raises(kits.KitError, match="nokit"):
        kits.load("nokit")
