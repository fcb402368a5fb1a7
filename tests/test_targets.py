# ----------------------------------------------------------------------------
# test_targets.py    sizes, step, load and ladder from the targets
# ----------------------------------------------------------------------------

import copy
import math
from pathlib import Path

import pytest

from awagm import design, junction, ladder, size, tables
from awagm import neuron as equations
from conftest import printed_values, require_tables

ROOT   = Path(__file__).parent.parent
DESIGN = ROOT / "design" / "sigmoid_neuron.toml"
LIMITS = ROOT / tables.LIMITS
DELTA  = 0.01       # relative current step of the direct gm/ID


@pytest.fixture(scope="module")
def kit_module():
    from awagm import kit as kits
    return kits.load()


@pytest.fixture(scope="module")
def corners():
    return tables.read_corners(LIMITS)


@pytest.fixture(scope="module")
def raw():
    return design.read(DESIGN)


@pytest.fixture(scope="module")
def resolved(raw, kit_module, corners):
    root = require_tables(["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"], list(corners))
    path, data = raw
    return size.resolve(data, path, kit_module, corners, tables.read_limits(LIMITS), root)


def fails(raw, kit_module, corners, edit, error, match):
    path, data = raw
    data = copy.deepcopy(data)
    edit(data)
    with pytest.raises(error, match=match):
        size.resolve(data, path, kit_module, corners, tables.read_limits(LIMITS))


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------


def test_fingers_follow_the_targets(resolved):
    data, found = resolved
    stage = data["stage"]
    for name in ("bias", "load", "input"):
        entry = found["devices"][name]
        assert entry["fingers"] == stage[name]["fingers"] == max(1, round(entry["width"] / stage[name]["w"]))
        assert "gm_id" not in stage[name]
    assert stage["tail"]["fingers"] == stage["tail_units"] * stage["bias"]["fingers"]
    for name, leader in design.MATCHED.items():
        assert stage[name]["fingers"] == stage[leader]["fingers"]


def direct_diode(folder, kit, flavour, width, length, current):
    """VGS of one diode-connected finger at a current and 1 % above, from ngspice."""
    lines = [
        "* one diode",
        f'.lib "{kit.models}" tt',
        ".temp 27",
        f"ibias 0 gate dc {current!r}",
        f"x1 gate gate 0 0 {kit.model(flavour)} w={width:g} l={length:g}",
        ".control",
        "set numdgt=12",
        "op",
        "let low = v(gate)",
        "print low",
        f"alter ibias dc = {current * (1 + DELTA)!r}",
        "op",
        "let high = v(gate)",
        "print high",
        ".endc",
        ".end",
        "",
    ]
    values = printed_values(folder, "diode.sp", lines, ["low", "high"])
    return values["low"], values["high"]


def test_bias_gm_id_against_ngspice(resolved, raw, kit_module, tmp_path):
    # One tables-width finger at the bias device's current density must show the target gm/ID.
    data, found = resolved
    bias = data["stage"]["bias"]
    density = data["stage"]["ibias"] / found["devices"]["bias"]["width"]
    low, high = direct_diode(tmp_path, kit_module, bias["flavour"], tables.WIDTH, bias["l"],
                             density * tables.WIDTH)
    gm_id = DELTA / (high - low)
    assert gm_id == pytest.approx(found["devices"]["bias"]["gm_id"], rel=0.03)
    assert found["devices"]["bias"]["vgs"] == pytest.approx(low, abs=0.005)


def test_step_is_the_nearest_ratio(resolved):
    # Both pairs take the wide and narrow fingers, so d = 2 ln(wide/narrow).
    data, found = resolved
    total = 2 * data["stage"]["reference"]["fingers"]
    wide, narrow = data["neuron"]["wide_fingers"], data["neuron"]["narrow_fingers"]
    step = found["step"]["target"]
    error = abs(2 * math.log(wide / narrow) - step)
    assert abs(wide + narrow - total) <= size.PAIR_SPREAD
    for other_wide in range(1, total + size.PAIR_SPREAD + 1):
        for other_narrow in range(1, other_wide):
            if abs(other_wide + other_narrow - total) <= size.PAIR_SPREAD:
                assert error <= abs(2 * math.log(other_wide / other_narrow) - step) + 1e-12


# ----------------------------------------------------------------------------
# Load
# ----------------------------------------------------------------------------


def test_load_length_gives_the_swing(resolved):
    _, found = resolved
    load = found["load"]
    assert load["resistance"] * load["full_output"] == pytest.approx(load["swing"], rel=0.002)


def test_load_length_against_ngspice(resolved, kit_module, corners):
    data, found = resolved
    resistor = design.Resistor("load", data["neuron"]["load"]["model"], data["neuron"]["load"]["l"], "top", "0", "0")
    measured = size.load_resistance(None, {"tt": corners["tt"]}, kit_module, resistor)["tt"]
    assert measured == pytest.approx(found["load"]["resistance"], rel=0.001)


# ----------------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------------


def test_every_corner_reaches_the_reach(resolved):
    data, found = resolved
    ladder_found = found["ladder"]
    assert len(data["gain"]["ladder"]) == ladder_found["junction_stop"] <= design.LADDER_LIMIT
    for corner, ratios in ladder_found["ratios"].items():
        assert ratios[-1] >= ladder_found["reach"], corner
        assert all(later > earlier for earlier, later in zip(ratios, ratios[1:])), corner


def test_ladder_moves_each_gate_one_way(resolved):
    data, _ = resolved
    ladder_found = [data["gain"]["lowest"]] + data["gain"]["ladder"]
    assert all(later[0] <= earlier[0] and later[1] >= earlier[1]
               for earlier, later in zip(ladder_found, ladder_found[1:]))


def test_nominal_sits_at_its_rise_at_tt(resolved, kit_module):
    # within the rise of half a 5 mV grid step
    data, found = resolved
    rab = equations.rab_of(design.load_neuron(DESIGN, kit_module, size.provisional(data)))
    vn, vp = data["gain"]["nominal"]
    lowest = ladder.resistance(rab, *data["gain"]["lowest"], "tt")
    assert ladder.resistance(rab, vn, vp, "tt") / lowest == pytest.approx(found["ladder"]["nominal_rise"], rel=0.01)


def fixed_ladder(data):
    """The ladder of the design as sized, in place of the search."""
    steps = [ladder.Candidate(vn, vp, 0.0, {}) for vn, vp in data["gain"]["ladder"]]
    vn, vp = data["gain"]["nominal"]
    return lambda *arguments, **keywords: ladder.Ladder(1.2, ladder.Candidate(vn, vp, 0.0, {}), steps)


def one_share(corner, name, share):
    """Junction shares of 0.01 % but one, in place of the ngspice runs."""
    def shares(neuron, corners, kit, settings=None):
        table = {each: {setting.name: 1e-4 for setting in neuron.settings} for each in corners}
        table[corner][name] = share
        return table
    return shares


def test_ladder_stops_below_a_junction_taking_over_one_percent(raw, resolved, kit_module, corners, monkeypatch):
    # ss_cold's junction passes 1 % of IIN at ladder05, so the ladder ends at ladder04.
    monkeypatch.setattr(junction, "shares", one_share("ss_cold", "ladder05", 0.0101))
    monkeypatch.setattr(ladder, "balanced", fixed_ladder(resolved[0]))
    path, data = raw
    resolved, found = size.resolve(copy.deepcopy(data), path, kit_module, corners, tables.read_limits(LIMITS))
    assert len(resolved["gain"]["ladder"]) == found["ladder"]["junction_stop"] == 4
    assert all(len(ratios) == 4 for ratios in found["ladder"]["ratios"].values())


def test_ladder_keeps_a_junction_just_under_one_percent(raw, resolved, kit_module, corners, monkeypatch):
    monkeypatch.setattr(junction, "shares", one_share("ff_hot", "ladder05", 0.0099))
    monkeypatch.setattr(ladder, "balanced", fixed_ladder(resolved[0]))
    path, data = raw
    resolved, found = size.resolve(copy.deepcopy(data), path, kit_module, corners, tables.read_limits(LIMITS))
    assert found["ladder"]["junction_stop"] == len(resolved["gain"]["ladder"]) > 4


def test_junction_over_the_limit_at_ladder01_fails(raw, resolved, kit_module, corners, monkeypatch):
    monkeypatch.setattr(junction, "shares", one_share("tt", "ladder01", 0.02))
    monkeypatch.setattr(ladder, "balanced", fixed_ladder(resolved[0]))
    fails(raw, kit_module, corners, lambda data: None, size.SizeError, "ladder01 already puts more than 1 %")


def test_unreachable_reach_fails(raw, kit_module, corners, monkeypatch):
    monkeypatch.setattr(design, "LADDER_LIMIT", 2)
    fails(raw, kit_module, corners, lambda data: None, size.SizeError, "no ladder of at most 2 settings")


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("edit, error, match", [
    (lambda data: data["stage"]["bias"].pop("gm_id"),          size.SizeError,     "gm_id = None"),
    (lambda data: data["stage"]["input"].update(gm_id=-26.3),  size.SizeError,     "gm_id = -26.3"),
    (lambda data: data["stage"]["load"].update(gm_id="eight"), size.SizeError,     "gm_id = 'eight'"),
    (lambda data: data["stage"]["input"].update(gm_id=40.0),   tables.OutsideGrid, "not reached"),
    (lambda data: data["stage"].pop("mirror"),                 size.SizeError,     "no \\[mirror\\] table"),
    (lambda data: data["neuron"].pop("step"),                  size.SizeError,     "step = None"),
    (lambda data: data["neuron"]["load"].pop("swing"),         size.SizeError,     "swing = None"),
    (lambda data: data["neuron"].pop("load"),                  size.SizeError,     "no \\[neuron.load\\]"),
    (lambda data: data["gain"].pop("nominal_rise"),            size.SizeError,     "nominal_rise = None"),
    (lambda data: data["gain"].update(fine=0),                 size.SizeError,     "fine = 0"),
    (lambda data: data["gain"].update(reach="far"),            size.SizeError,     "reach = 'far'"),
    (lambda data: data["gain"].pop("held_ratio"),              size.SizeError,     "held_ratio = None"),
    (lambda data: data.pop("gain"),                            size.SizeError,     "no \\[gain\\] table"),
])
def test_bad_target_fails(raw, kit_module, corners, edit, error, match):
    fails(raw, kit_module, corners, edit, error, match)


def test_limits_without_tt_fail(raw, kit_module, corners):
    path, data = raw
    others = {name: value for name, value in corners.items() if name != "tt"}
    with pytest.raises(size.SizeError, match="no corner tt"):
        size.resolve(data, path, kit_module, others, tables.read_limits(LIMITS))


def test_limits_without_gain_ratio_fail():
    with pytest.raises(size.SizeError, match="no gain_ratio row"):
        size.gain_target({"spec": [{"name": "snr", "min": 40}]})


def test_design_file_with_targets_is_not_a_sizing(kit_module):
    with pytest.raises(design.DesignError, match="is a target that awagm size turns into a size"):
        design.load_neuron(DESIGN, kit_module)


def test_missing_sizing_fails(kit_module, tmp_path):
    with pytest.raises(design.DesignError, match="no sizing at .*; run awagm size"):
        design.load_neuron(tmp_path / "sigmoid_neuron.json", kit_module)


@pytest.mark.parametrize("text, match", [("{}", "no sized design"), ("{", "Expecting")])
def test_sizing_without_a_design_fails(kit_module, tmp_path, text, match):
    path = tmp_path / "sigmoid_neuron.json"
    path.write_text(text)
    with pytest.raises(design.DesignError, match=match):
        design.load_neuron(path, kit_module)


def test_garbled_ratio_fails(raw, kit_module, corners):
    fails(raw, kit_module, corners, lambda data: data["stage"]["reference"].update(ratio="most"), size.SizeError,
          "ratio = 'most'")
