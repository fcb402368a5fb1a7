# ----------------------------------------------------------------------------
# test_tables.py    gm/ID tables against direct ngspice runs
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from awagm import cli, spice, tables
from awagm import kit as kits

BUILT = Path(__file__).parent.parent / "build" / "tables"
DELTA = 1e-4      # V, central differences of the direct runs


@pytest.fixture(scope="module")
def built():
    # The tables come from make design; a missing one fails here, it is not skipped.
    for flavour in kits.FLAVOURS:
        for corner in ("tt", "ss_cold", "ff_hot"):
            assert tables.table_path(flavour, corner, BUILT).is_file(), \
                f"no table for {flavour} at {corner}; run make design first"
    return BUILT


@pytest.fixture(scope="module")
def corners():
    return tables.read_corners(Path(__file__).parent.parent / tables.LIMITS)


# ----------------------------------------------------------------------------
# Direct runs
# ----------------------------------------------------------------------------


def run_ngspice(folder, text, names):
    return spice.run(folder / "direct.sp", text).printed(names)


def direct(folder, kit, flavour, settings, vgs, vds, vsb, length):
    """Drain current and its terminal derivatives by central differences."""
    sign = -1 if kit.is_pmos(flavour) else 1
    model = kit.model(flavour)
    steps = []
    for name, source, bias in (("gm", "vg", vgs), ("gds", "vd", vds), ("gmb", "vb", -vsb)):
        # Print each value at once, because the next op makes a new plot.
        for end, offset in (("high", DELTA / 2), ("low", -DELTA / 2)):
            steps += [f"alter {source} dc = {sign * (bias + offset)!r}", "op",
                      f"let {name}_{end} = {sign} * i(vd)", f"print {name}_{end}"]
        steps.append(f"alter {source} dc = {sign * bias!r}")
    text = "\n".join([
        "* direct operating point",
        f'.lib "{kit.models}" {settings["process"]}',
        f".temp {settings['temp']:g}",
        f"vg g 0 dc {sign * vgs!r}",
        f"vd d 0 dc {sign * vds!r}",
        f"vb b 0 dc {-sign * vsb!r}",
        f"x1 d g 0 b {model} w=1 l={length:g}",
        ".control",
        "set numdgt=12",
        "op",
        f"let id = {sign} * i(vd)",
        f"let vth = abs(@m.x1.m{model}[vth])",
        "print id vth",
        *steps,
        ".endc",
        ".end",
        "",
    ])
    names = ["id", "vth"] + [f"{name}_{end}" for name in ("gm", "gds", "gmb") for end in ("high", "low")]
    values = run_ngspice(folder, text, names)

    # ngspice's i(vd) is the current out of the drain
    result = {"id": -values["id"], "vth": values["vth"]}
    for name in ("gm", "gds", "gmb"):
        result[name] = -(values[f"{name}_high"] - values[f"{name}_low"]) / DELTA
    return result


def direct_small_signal(folder, kit, flavour, settings, vgs, vds, vsb, length, frequency=1e5):
    """Capacitances from ac currents and drain noise from a noise run."""
    sign = -1 if kit.is_pmos(flavour) else 1
    model = kit.model(flavour)
    omega = 2 * math.pi * frequency
    text = "\n".join([
        "* direct small signal",
        f'.lib "{kit.models}" {settings["process"]}',
        f".temp {settings['temp']:g}",
        f"vg g 0 dc {sign * vgs!r} ac 0",
        f"vd d 0 dc {sign * vds!r} ac 0",
        "vs s 0 dc 0 ac 0",
        f"vb b 0 dc {-sign * vsb!r}",
        f"x1 d g s b {model} w=1 l={length:g}",
        f"vg2 g2 0 dc {sign * vgs!r} ac 1",
        f"vd2 d2 0 dc {sign * vds!r}",
        f"x2 n2 g2 0 b {model} w=1 l={length:g}",
        "vsense d2 n2 dc 0",
        "hout out 0 vsense 1",
        ".control",
        "set numdgt=12",
        "alter vg ac = 1",
        f"ac lin 1 {frequency} {frequency}",
        f"let cgg = -imag(i(vg)) / {omega!r}",
        "print cgg",
        "alter vg ac = 0",
        "alter vs ac = 1",
        f"ac lin 1 {frequency} {frequency}",
        f"let cgs = imag(i(vg)) / {omega!r}",
        "print cgs",
        "alter vs ac = 0",
        "alter vd ac = 1",
        f"ac lin 1 {frequency} {frequency}",
        f"let cgd = imag(i(vg)) / {omega!r}",
        f"let cdd = -imag(i(vd)) / {omega!r}",
        "print cgd cdd",
        "noise v(out) vg2 lin 1 1 1 1",
        f"let flicker = onoise.m.x2.m{model}.1overf ^ 2",
        f"let thermal = onoise.m.x2.m{model} ^ 2 - flicker",
        "print thermal flicker",
        ".endc",
        ".end",
        "",
    ])
    return run_ngspice(folder, text, ["cgg", "cgs", "cgd", "cdd", "thermal", "flicker"])


# ----------------------------------------------------------------------------
# Lookup against direct runs
# ----------------------------------------------------------------------------

# one biased point a flavour, between grid points in VGS, VDS and VSB
POINTS = {
    "nfet_01v8":     dict(vgs=0.5125, vds=0.85, vsb=0.45, length=1.0),
    "nfet_01v8_lvt": dict(vgs=0.3625, vds=0.85, vsb=0.45, length=1.0),
    "pfet_01v8":     dict(vgs=0.8875, vds=0.75, vsb=0.25, length=2.0),
    "pfet_01v8_lvt": dict(vgs=0.5125, vds=0.75, vsb=0.25, length=2.0),
}


@pytest.mark.parametrize("flavour", sorted(POINTS))
def test_lookup_matches_direct_operating_point(built, corners, kit, tmp_path, flavour):
    point = POINTS[flavour]
    measured = direct(tmp_path, kit, flavour, corners["tt"], **point)
    for quantity in ("id", "gm", "gds", "gmb", "vth"):
        value = tables.lookup(flavour, "tt", quantity, tables=built, **point)
        assert value == pytest.approx(measured[quantity], rel=0.01, abs=0), quantity


@pytest.mark.parametrize("flavour", sorted(POINTS))
def test_threshold_is_a_positive_magnitude(built, flavour):
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert tables.lookup(flavour, corner, "vth", vgs=0.9, vds=0.9, length=1.0, tables=built) > 0.1


@pytest.mark.parametrize("flavour", ("nfet_01v8_lvt", "pfet_01v8"))
def test_small_signal_matches_second_simulation(built, corners, kit, tmp_path, flavour):
    # at a grid point, so that only the table's making is judged
    point = dict(vgs=0.7, vds=0.9, vsb=0.3, length=1.0)
    measured = direct_small_signal(tmp_path, kit, flavour, corners["tt"], **point)
    for quantity in ("cgg", "cgs", "cgd", "cdd"):
        value = tables.lookup(flavour, "tt", quantity, tables=built, **point)
        assert value == pytest.approx(measured[quantity], rel=0.02, abs=0), quantity
    for quantity in ("thermal", "flicker"):
        value = tables.lookup(flavour, "tt", quantity, tables=built, **point)
        assert value == pytest.approx(measured[quantity], rel=0.02, abs=0), quantity


# R_AB sits at negative VDS on one side of the transition and its PMOS far
# above its source in body bias.
TRIODE_POINTS = [
    ("nfet_01v8_lvt", dict(vgs=0.9125, vds=-0.125, vsb=0.8, length=1.0)),
    ("nfet_01v8_lvt", dict(vgs=0.9125, vds=0.055, vsb=1.5, length=1.0)),
    ("pfet_01v8_lvt", dict(vgs=0.8125, vds=-0.085, vsb=1.0, length=4.0)),
    ("pfet_01v8_lvt", dict(vgs=0.8125, vds=0.125, vsb=1.5, length=4.0)),
]


@pytest.mark.parametrize("flavour, point", TRIODE_POINTS)
def test_triode_grid_matches_direct_run(built, corners, kit, tmp_path, flavour, point):
    measured = direct(tmp_path, kit, flavour, corners["tt"], **point)
    for quantity in ("id", "gds", "gm"):
        value = tables.lookup(flavour, "tt", quantity, tables=built, **point)
        assert value == pytest.approx(measured[quantity], rel=0.01, abs=0), quantity


# Off-grid on one axis at a time, a quarter or three quarters of a step from
# the lower neighbour, where weights that are swapped give another value.
QUARTER_POINTS = [
    ("id",  "vgs", dict(vgs=0.5, vds=0.9, vsb=0.3)),
    ("cgg", "vgs", dict(vgs=0.5, vds=0.9, vsb=0.3)),
    ("id",  "vds", dict(vgs=0.5, vds=0.9, vsb=0.3)),
    ("id",  "vsb", dict(vgs=0.5, vds=0.9, vsb=0.3)),
    ("cgg", "vsb", dict(vgs=0.5, vds=0.9, vsb=0.3)),
    ("id",  "vds", dict(vgs=0.9, vds=0.1, vsb=0.8)),
    ("gds", "vds", dict(vgs=0.9, vds=-0.1, vsb=0.8)),
]


def blend_by_hand(table, quantity, axis, bias, fraction):
    """The stored neighbours of a bias on one axis, weighted by hand."""
    name, drain_axis = table.grid(quantity, bias["vds"])
    axes = {"vsb": table.data["vsb"], "vgs": table.data["vgs"], "vds": drain_axis}
    index = {key: int(np.argmin(np.abs(axes[key] - bias[key]))) for key in axes}
    values = table.data[name][table.nearest_length(1.0)]
    low = values[index["vsb"], index["vgs"], index["vds"]]
    index[axis] += 1
    high = values[index["vsb"], index["vgs"], index["vds"]]
    step = axes[axis][index[axis]] - axes[axis][index[axis] - 1]
    if quantity in tables.LOGARITHMIC and axis != "vds":
        return math.exp((1 - fraction) * math.log(low) + fraction * math.log(high)), step
    return (1 - fraction) * low + fraction * high, step


@pytest.mark.parametrize("fraction", [0.25, 0.75])
@pytest.mark.parametrize("quantity, axis, bias", QUARTER_POINTS)
def test_quarter_step_follows_the_blend_by_hand(built, quantity, axis, bias, fraction):
    table = tables.load("nfet_01v8", "tt", built)
    expected, step = blend_by_hand(table, quantity, axis, bias, fraction)
    point = {**bias, axis: bias[axis] + fraction * step}
    value = tables.lookup("nfet_01v8", "tt", quantity, length=1.0, tables=built, **point)
    assert value == pytest.approx(expected, rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("corner", ("tt", "ss_cold", "ff_hot"))
@pytest.mark.parametrize("flavour", ("nfet_01v8", "pfet_01v8_lvt"))
def test_weak_inversion_gm_id_is_one_over_n_ut(built, flavour, corner):
    table = tables.load(flavour, corner, built)
    thermal_voltage = kits_thermal_voltage(table.temperature)

    # slope factor from the table's own current, where it rises fastest
    current = table.data["id"][table.nearest_length(1.0), 0, :, list(table.data["vds"]).index(0.9)]
    gates = table.data["vgs"]
    logarithm = np.log(np.clip(current, 1e-30, None))
    middle = int(np.argmax(logarithm[2:] - logarithm[:-2])) + 1
    slope = (gates[middle + 1] - gates[middle - 1]) / (logarithm[middle + 1] - logarithm[middle - 1])
    factor = slope / thermal_voltage
    assert 1.0 < factor < 2.0

    ratio = tables.lookup(flavour, corner, "gm_id", vgs=gates[middle], vds=0.9, vsb=0.0, length=1.0,
                          tables=built)
    assert ratio == pytest.approx(1 / (factor * thermal_voltage), rel=0.03)


def kits_thermal_voltage(celsius):
    return tables.BOLTZMANN * (celsius + 273.15) / tables.CHARGE


def test_thermal_noise_is_near_shot_noise_in_weak_inversion(built):
    # A factor of 2 between amplitude and density, or per finger and per um, would leave this band.
    point = dict(vgs=0.35, vds=0.9, vsb=0.0, length=1.0)
    current = tables.lookup("nfet_01v8", "tt", "id", tables=built, **point)
    density = tables.lookup("nfet_01v8", "tt", "thermal", tables=built, **point)
    assert 1.0 < density / (2 * tables.CHARGE * current) < 2.5


# ----------------------------------------------------------------------------
# Grid bounds and picks
# ----------------------------------------------------------------------------

EDGE = 1e-3


@pytest.mark.parametrize("bias", [
    dict(vgs=1.8 + EDGE, vds=0.9),
    dict(vgs=-EDGE, vds=0.9),
    dict(vgs=0.9, vds=1.8 + EDGE),
    dict(vgs=0.9, vds=-0.3 - EDGE),
    dict(vgs=0.9, vds=0.9, vsb=1.8 + EDGE),
    dict(vgs=0.9, vds=0.9, vsb=-EDGE),
])
def test_points_just_outside_the_grid_fail(built, bias):
    with pytest.raises(tables.OutsideGrid, match="outside the table"):
        tables.lookup("nfet_01v8", "tt", "id", length=1.0, tables=built, **bias)


@pytest.mark.parametrize("bias", [
    dict(vgs=1.8, vds=0.9),
    dict(vgs=0.0, vds=0.9),
    dict(vgs=0.9, vds=1.8),
    dict(vgs=0.9, vds=-0.3),
    dict(vgs=0.9, vds=0.9, vsb=1.8),
])
def test_points_on_the_grid_edge_pass(built, bias):
    assert math.isfinite(tables.lookup("nfet_01v8", "tt", "id", length=1.0, tables=built, **bias))


# Half of what the grid check lets through as rounding, which puts the point
# past the last stored interval.
@pytest.mark.parametrize("axis", ["vgs", "vds", "vsb"])
def test_point_a_rounding_step_above_the_top_gives_the_top(built, axis):
    table = tables.load("nfet_01v8", "tt", built)
    bias = dict(vgs=0.9, vds=0.9, vsb=0.9)
    bias[axis] = 1.8 + tables.ROUNDING / 2
    on_grid = {key: list(table.data[key]).index(min(value, 1.8)) for key, value in bias.items()}
    stored = table.data["id"][table.nearest_length(1.0), on_grid["vsb"], on_grid["vgs"], on_grid["vds"]]
    value = tables.lookup("nfet_01v8", "tt", "id", length=1.0, tables=built, **bias)
    assert value == pytest.approx(stored, rel=1e-12, abs=0)


def test_capacitance_at_negative_drain_voltage_is_outside(built):
    with pytest.raises(tables.OutsideGrid, match="vds=-0.1"):
        tables.lookup("nfet_01v8", "tt", "cgg", vgs=0.9, vds=-0.1, length=1.0, tables=built)


def test_gm_id_where_no_current_flows_fails(built):
    with pytest.raises(tables.TablesError, match="not defined"):
        tables.lookup("nfet_01v8", "tt", "gm_id", vgs=0.9, vds=0.0, length=1.0, tables=built)


@pytest.mark.parametrize("asked, picked", [(0.3, 0.25), (0.4, 0.5), (3.0, 4.0), (1.5, 2.0), (0.05, 0.15)])
def test_nearest_stored_length(built, asked, picked):
    table = tables.load("nfet_01v8", "tt", built)
    assert table.data["length"][table.nearest_length(asked)] == pytest.approx(picked)


def test_unknown_quantity_fails(built):
    with pytest.raises(tables.TablesError, match="no quantity"):
        tables.lookup("nfet_01v8", "tt", "gain", vgs=0.9, vds=0.9, length=1.0, tables=built)


# ----------------------------------------------------------------------------
# Inverse lookups
# ----------------------------------------------------------------------------


def test_vgs_for_gm_id_returns_the_gate_voltage(built):
    bias = dict(vds=0.9, vsb=0.3, length=1.0)
    target = tables.lookup("nfet_01v8_lvt", "tt", "gm_id", vgs=0.55, tables=built, **bias)
    gate = tables.vgs_for("nfet_01v8_lvt", "tt", target, tables=built, **bias)
    assert gate == pytest.approx(0.55, abs=1e-3)


def test_vgs_for_an_unreachable_gm_id_fails(built):
    with pytest.raises(tables.OutsideGrid, match="not reached"):
        tables.vgs_for("nfet_01v8", "tt", 60.0, vds=0.9, vsb=0.0, length=1.0, tables=built)


def test_width_for_a_current(built):
    bias = dict(vgs=0.6, vds=0.9, vsb=0.0, length=2.0)
    width = tables.width_for("pfet_01v8_lvt", "ss_cold", 1e-6, tables=built, **bias)
    density = tables.lookup("pfet_01v8_lvt", "ss_cold", "id", tables=built, **bias)
    assert width * density == pytest.approx(1e-6, rel=1e-9, abs=0)
    assert width > 0


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TablesError, match="no table for nfet_01v8 at tt"):
        tables.lookup("nfet_01v8", "tt", "id", vgs=0.5, vds=0.9, length=1.0, tables=tmp_path)


def test_garbled_table_fails(tmp_path):
    path = tables.table_path("nfet_01v8", "tt", tmp_path)
    path.parent.mkdir(parents=True)
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(tables.TablesError, match="not a readable table"):
        tables.lookup("nfet_01v8", "tt", "id", vgs=0.5, vds=0.9, length=1.0, tables=tmp_path)


def test_table_without_an_array_fails(built, tmp_path):
    stored = dict(np.load(tables.table_path("nfet_01v8", "tt", built)))
    del stored["gds"]
    path = tables.table_path("nfet_01v8", "tt", tmp_path)
    path.parent.mkdir(parents=True)
    np.savez(path, **stored)
    with pytest.raises(tables.TablesError, match="lacks gds"):
        tables.lookup("nfet_01v8", "tt", "id", vgs=0.5, vds=0.9, length=1.0, tables=tmp_path)


def test_table_with_a_nan_fails(built, tmp_path):
    stored = dict(np.load(tables.table_path("nfet_01v8", "tt", built)))
    stored["gm"] = stored["gm"].copy()
    stored["gm"][0, 0, 10, 5] = np.nan
    path = tables.table_path("nfet_01v8", "tt", tmp_path)
    path.parent.mkdir(parents=True)
    np.savez(path, **stored)
    with pytest.raises(tables.TablesError, match="gm does not fill the grid"):
        tables.lookup("nfet_01v8", "tt", "id", vgs=0.5, vds=0.9, length=1.0, tables=tmp_path)


def test_unknown_flavour_fails(built):
    with pytest.raises(tables.TablesError, match="no device flavour"):
        tables.lookup("nfet_05v0", "tt", "id", vgs=0.5, vds=0.9, length=1.0, tables=built)


def test_nokit_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    status = cli.main(["--build", str(tmp_path), "tables", "--device", "nfet_01v8", "--corner", "tt"])
    assert status == 1
    assert "nokit" in capsys.readouterr().err
    assert not list(tmp_path.rglob("*.npz"))


def test_unknown_corner_fails(capsys, tmp_path):
    limits = Path(__file__).parent.parent / tables.LIMITS
    status = cli.main(["--build", str(tmp_path), "tables", "--corner", "ss_hot", "--limits", str(limits)])
    assert status == 1
    assert "no corner ss_hot" in capsys.readouterr().err


def test_limits_file_without_corners_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "x"\n')
    with pytest.raises(tables.TablesError, match="names no corner"):
        tables.read_corners(path)


# ----------------------------------------------------------------------------
# Failed decks
# ----------------------------------------------------------------------------


def test_failed_deck_stops_the_build_and_leaves_no_table(tmp_path, corners):
    root = tmp_path / "kit"
    models = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    models.parent.mkdir(parents=True)
    models.write_text("* garbled models\n.lib tt\nthis line is no device\n.endl tt\n")
    broken = kits.Kit("sky130A", root)

    # a stale table of the same deck must go as well
    out = tmp_path / "tables"
    stale = tables.table_path("nfet_01v8", "tt", out)
    stale.parent.mkdir(parents=True)
    stale.write_bytes(b"stale")

    with pytest.raises(tables.TablesError) as error:
        tables.build(["nfet_01v8"], {"tt": corners["tt"]}, broken, out, count=1, report=lambda line: None)
    message = str(error.value)
    assert "deck nfet_01v8 tt" in message
    assert str(out / "work" / "nfet_01v8_tt" / "nfet_01v8_tt.log") in message
    assert not list(out.rglob("*.npz"))


# ----------------------------------------------------------------------------
# Assembly of a deck's output
# ----------------------------------------------------------------------------

FLAVOUR = "nfet_01v8"
SETTINGS = {"process": "tt", "temp": 27.0, "vdd": 1.8}


def synthetic_raw(kit):
    """Deck output of uniform values that a hand calculation can follow."""
    count = len(tables.lengths(FLAVOUR)) * len(tables.VSB)
    raw = {}
    for name, axis in (("main", tables.VDS), ("triode", tables.TRIODE_VDS)):
        plot = {"v(g)": np.tile(tables.VGS, len(axis)), "v(d)": np.repeat(axis, len(tables.VGS))}
        points = plot["v(g)"].size
        for index in range(count):
            plot[f"i(vd{index})"] = np.full(points, 2e-6)
            for quantity in tables.REPORTED:
                plot[f"@{tables.instance_name(FLAVOUR, index, kit)}[{quantity}]"] = np.full(points, 1e-6)
        raw[name] = [plot]
    raw["noise"] = []
    for _ in range(len(tables.NOISE_VDS) * len(tables.VGS)):
        plot = {}
        for index in range(count):
            device = f"onoise.{tables.instance_name(FLAVOUR, index, kit)}"
            plot[device] = np.array([5e-12])
            plot[device + ".1overf"] = np.array([4e-12])
        raw["noise"].append(plot)
    raw["log"] = "".join(f"awagm series {index}\n   rsh   500\n   nrs   0.14\n   nrd   0.14\n"
                         for index in range(0, count, len(tables.VSB)))
    return raw


def test_assembly_follows_the_hand_calculation(kit):
    table = tables.assemble(FLAVOUR, "tt", SETTINGS, synthetic_raw(kit), kit, "synthetic")
    assert table["id"][0, 0, 0, 0] == pytest.approx(2e-6, abs=0)

    # 70 ohm each side: gm / (1 + (gm + gmb) rs + gds (rs + rd))
    divisor = 1 + 2e-6 * 70 + 1e-6 * 140
    assert table["gm"][2, 3, 4, 5] == pytest.approx(1e-6 / divisor, abs=0)

    # capacitances with overlap and junction, in the designer's sense
    assert table["cgg"][0, 0, 0, 0] == pytest.approx(4e-6, abs=0)
    assert table["cgs"][0, 0, 0, 0] == pytest.approx(0.0, abs=1e-18)
    assert table["cdd"][0, 0, 0, 0] == pytest.approx(3e-6, abs=0)

    # noise densities are squares, the white part what is left above flicker
    assert table["flicker"][0, 0, 0, 0] == pytest.approx(16e-24, abs=0)
    assert table["thermal"][0, 0, 0, 0] == pytest.approx(9e-24, abs=0)

    # below VDS = 0 the swapped device's derivatives turn round
    reverse = list(tables.TRIODE_VDS).index(-0.1)
    divisor = 1 + (-1e-6 - 1e-6) * 70 + 3e-6 * 140
    assert table["triode_gds"][0, 0, 0, reverse] == pytest.approx(3e-6 / divisor, abs=0)
    assert table["triode_gm"][0, 0, 0, reverse] == pytest.approx(-1e-6 / divisor, abs=0)


def test_assembly_without_a_vector_fails(kit):
    raw = synthetic_raw(kit)
    del raw["main"][0][f"@{tables.instance_name(FLAVOUR, 7, kit)}[gds]"]
    with pytest.raises(tables.TablesError, match=r"synthetic: vector .*x7.*\[gds\] is missing"):
        tables.assemble(FLAVOUR, "tt", SETTINGS, raw, kit, "synthetic")


def test_assembly_with_a_nan_fails(kit):
    raw = synthetic_raw(kit)
    raw["triode"][0]["i(vd3)"][100] = np.nan
    with pytest.raises(tables.TablesError, match="triode_id holds a value that is not finite"):
        tables.assemble(FLAVOUR, "tt", SETTINGS, raw, kit, "synthetic")


def test_assembly_with_an_infinite_noise_fails(kit):
    raw = synthetic_raw(kit)
    raw["noise"][5][f"onoise.{tables.instance_name(FLAVOUR, 0, kit)}"] = np.array([np.inf])
    with pytest.raises(tables.TablesError, match="thermal holds a value that is not finite"):
        tables.assemble(FLAVOUR, "tt", SETTINGS, raw, kit, "synthetic")


def test_assembly_with_a_swapped_sweep_order_fails(kit):
    raw = synthetic_raw(kit)
    plot = raw["main"][0]
    plot["v(g)"], plot["v(d)"] = plot["v(d)"], plot["v(g)"]
    with pytest.raises(tables.TablesError, match="does not follow the table grid"):
        tables.assemble(FLAVOUR, "tt", SETTINGS, raw, kit, "synthetic")


def test_assembly_with_a_noise_point_short_fails(kit):
    raw = synthetic_raw(kit)
    raw["noise"].pop()
    with pytest.raises(tables.TablesError, match="noise points"):
        tables.assemble(FLAVOUR, "tt", SETTINGS, raw, kit, "synthetic")


def test_assembly_without_series_resistance_fails(kit):
    raw = synthetic_raw(kit)
    raw["log"] = raw["log"].replace("awagm series 19\n", "")
    with pytest.raises(tables.TablesError, match="no series resistance for l=0.25"):
        tables.assemble(FLAVOUR, "tt", SETTINGS, raw, kit, "synthetic")


def test_assembly_with_a_garbled_resistance_fails(kit):
    raw = synthetic_raw(kit)
    raw["log"] = raw["log"].replace("rsh   500", "rsh   5o0", 1)
    with pytest.raises(tables.TablesError, match="unparsed line"):
        tables.assemble(FLAVOUR, "tt", SETTINGS, raw, kit, "synthetic")


def test_current_just_above_zero_drain_voltage(built, corners, kit, tmp_path):
    # Between VDS = 0, where only leakage flows, and the first triode step the
    # current rises in proportion to VDS, which a logarithmic blend misses.
    point = dict(vgs=0.9125, vds=0.005, vsb=0.8, length=4.0)
    measured = direct(tmp_path, kit, "nfet_01v8_lvt", corners["tt"], **point)
    value = tables.lookup("nfet_01v8_lvt", "tt", "id", tables=built, **point)
    assert value == pytest.approx(measured["id"], rel=0.01, abs=0)
