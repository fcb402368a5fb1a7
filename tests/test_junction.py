# ----------------------------------------------------------------------------
# test_junction.py    R_AB junction current and the last usable code
# ----------------------------------------------------------------------------

import math
from dataclasses import replace

import pytest

from awagm import design, junction, netlist, spice, tables
from awagm.layout import primitives

LIMIT   = junction.JUNCTION_LIMIT
CORNERS = {
    "tt":      {"process": "tt", "temp": 27.0,  "vdd": 1.8, "res": "nom"},
    "ss_cold": {"process": "ss", "temp": -40.0, "vdd": 1.8, "res": "high"},
}


def row(ladder, lowest=0.001, nominal=0.002):
    """One corner's shares, lowest and nominal first, then the ladder from step 1."""
    shares = {"lowest": lowest, "nominal": nominal}
    shares.update({f"ladder{step:02d}": share for step, share in enumerate(ladder, 1)})
    return shares


# device  flavour          w    l    fingers  drain  gate  source   body
RAB = (
    ("rab_n", "nfet_01v8_lvt", 1.0, 4.0, 1,       "IIN", "VN", "VREF1", "VSS"),
    ("rab_p", "pfet_01v8_lvt", 1.0, 4.0, 4,       "IIN", "VP", "VREF1", "VREF1"),
)


@pytest.fixture
def cell(first_cut):
    # the first cut's references and settings around an R_AB of its own, its PMOS in a well on node A
    return replace(first_cut, devices=tuple(design.Device(*entry) for entry in RAB))


# ----------------------------------------------------------------------------
# Last usable code
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("step", [2, 3, 5])
def test_share_just_past_the_limit_stops_at_the_step_below(step):
    ladder = [0.005] * 5
    ladder[step - 1] = 1.001 * LIMIT
    assert junction.last_code({"tt": row(ladder), "ss_cold": row([0.005] * 5)}) == step - 1


@pytest.mark.parametrize("share", [0.999 * LIMIT, LIMIT])
def test_share_at_or_just_under_the_limit_passes(share):
    assert junction.last_code({"tt": row([share] * 4), "ss_cold": row([0.0] * 4)}) == 4


def test_share_past_the_limit_stops_the_ladder_even_if_a_later_step_is_under():
    assert junction.last_code({"tt": row([0.001, 0.02, 0.001, 0.001])}) == 1


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_worst_corner_decides_in_either_order(order):
    # tt passes to step 4, ss_cold only to step 2
    rows = {
        "tt":      row([0.001, 0.002, 0.004, 0.008, 0.011, 0.02]),
        "ss_cold": row([0.001, 0.005, 0.012, 0.003, 0.004, 0.005]),
    }
    assert junction.last_code({corner: rows[corner] for corner in order}) == 2


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_first_step_over_the_limit_gives_zero(order):
    rows = {"tt": row([0.001, 0.001]), "ss_cold": row([0.0101, 0.001])}
    assert junction.last_code({corner: rows[corner] for corner in order}) == 0


def test_limit_is_a_parameter():
    assert junction.last_code({"tt": row([0.004, 0.006, 0.008])}, limit=0.005) == 1


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
@pytest.mark.parametrize("setting", ["lowest", "nominal"])
def test_fixed_setting_over_the_limit_fails(corner, setting):
    rows = {"tt": row([0.001] * 3), "ss_cold": row([0.001] * 3)}
    rows[corner][setting] = 1.001 * LIMIT
    with pytest.raises(junction.JunctionError, match=f"at {corner} .* at {setting}, over the 1 % limit"):
        junction.last_code(rows)


@pytest.mark.parametrize("shares, error", [
    ({},                                                     "no corner"),
    ([("tt", row([0.001]))],                                 "no corner"),
    ({"tt": {}},                                             "not a table"),
    ({"tt": [0.001, 0.002]},                                 "not a table"),
    ({"tt": {"lowest": 0.001, "ladder01": 0.001}},           "no share at nominal"),
    ({"tt": {"nominal": 0.001, "ladder01": 0.001}},          "no share at lowest"),
    ({"tt": row([])},                                        r"ladder steps \[\] do not run"),
    ({"tt": {**row([0.001]), "ladder03": 0.001}},            r"ladder steps \[1, 3\] do not run"),
    ({"tt": {**row([0.001]), "ladder1": 0.001}},             "'ladder1' is not a gain setting"),
    ({"tt": {**row([0.001]), "top": 0.001}},                 "'top' is not a gain setting"),
    ({"tt": row([0.001]), "ss_cold": row([0.001, 0.001])},   "unequal length"),
])
def test_garbled_share_table_fails(shares, error):
    with pytest.raises(junction.JunctionError, match=error):
        junction.last_code(shares)


@pytest.mark.parametrize("value", [None, "0.001", True, float("nan"), float("inf"), -0.001])
@pytest.mark.parametrize("setting", ["nominal", "ladder02"])
def test_share_that_is_not_a_number_fails(value, setting):
    shares = row([0.001, 0.001, 0.001])
    shares[setting] = value
    with pytest.raises(junction.JunctionError, match=f"tt: {setting} = .* is not a share"):
        junction.last_code({"tt": shares})


# ----------------------------------------------------------------------------
# Share of one corner
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("high, low, share", [(3e-8, 1e-8, 0.006), (1e-8, 3e-8, 0.006)])
def test_share_takes_the_larger_end_in_either_order(high, low, share):
    # each end's two bodies add by magnitude, whatever way their currents flow
    ends = {"high": {"vb": 1.2, "rab_n": 1e-9, "rab_p": high - 1e-9},
            "low":  {"vb": 0.4, "rab_n": -(low - 2e-9), "rab_p": -2e-9}}
    assert junction.share_of(ends) == pytest.approx(share)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------


def finger_words(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


@pytest.mark.parametrize("well", ["VREF1", "VDD"])
def test_each_finger_as_the_netlist_writes_it(cell, kit, well):
    devices = [replace(device, body=well) if device.name == "rab_p" else device
               for device in junction.rab_devices(cell)]
    deck = junction.deck(replace(cell, devices=tuple(devices)), "tt", CORNERS["tt"], kit, cell.settings)
    expected = finger_words(netlist.subcircuit("rab", ("IIN", "VN", "VP", "VREF1", "VSS", well), devices,
                                               "R_AB", "case", kit))
    written = finger_words(deck)

    # one finger of the NMOS and four of the PMOS, each its drain, gate, source, model, size and junctions
    assert sorted(written) == sorted(expected) == ["Xrab_n_1", "Xrab_p_1", "Xrab_p_2", "Xrab_p_3", "Xrab_p_4"]
    for instance, words in expected.items():
        assert written[instance][1:4] == words[1:4]
        assert written[instance][5:] == words[5:]
        assert written[instance][4] == f"BODY_{instance[1:6]}"
    assert [word for word in written["Xrab_p_1"] if word.startswith(("ad=", "as="))] == ["ad=0.14", "as=0.285"]


@pytest.mark.parametrize("well", ["VREF1", "VDD"])
def test_bodies_go_through_zero_volt_sources(cell, kit, well):
    devices = tuple(replace(device, body=well) if device.name == "rab_p" else device for device in cell.devices)
    lines = [line.split() for line in junction.deck(replace(cell, devices=devices), "tt", CORNERS["tt"], kit,
                                                    cell.settings).splitlines()]
    assert ["vbody_rab_n", "BODY_rab_n", "0", "0"] in lines
    assert ["vbody_rab_p", "BODY_rab_p", well, "0"] in lines
    assert (["vdd", "VDD", "0", "1.8"] in lines) == (well == "VDD")


def test_header_and_settings(cell, kit):
    deck = junction.deck(cell, "ss_cold", CORNERS["ss_cold"], kit, cell.settings)
    lines = deck.splitlines()
    assert f'.lib "{kit.models}" ss' in lines
    assert ".temp -40" in lines
    assert "set num_threads=1" in lines
    assert "iin          0            IIN    dc 0" in lines

    # every setting at both ends, and every value echoed once after the last op
    for setting in cell.settings:
        assert f"alter vn dc = {setting.vn:g}" in lines
        assert f"alter vp dc = {setting.vp:g}" in lines
    assert lines.count("alter iin dc = 5e-06") == lines.count("alter iin dc = -5e-06") == len(cell.settings)
    assert lines.count("op") == 2 * len(cell.settings)
    echoes = [number for number, line in enumerate(lines) if line.startswith("echo")]
    assert len(echoes) == 6 * len(cell.settings)
    assert min(echoes) > max(number for number, line in enumerate(lines) if line == "op")


def test_body_on_another_net_fails(cell, kit):
    devices = tuple(replace(device, body="VREF2") if device.name == "rab_n" else device for device in cell.devices)
    with pytest.raises(junction.JunctionError, match="rab_n has its body on VREF2"):
        junction.deck(replace(cell, devices=devices), "tt", CORNERS["tt"], kit, cell.settings)


def test_neuron_without_r_ab_fails(cell, kit):
    devices = tuple(device for device in cell.devices if device.name != "rab_p")
    with pytest.raises(junction.JunctionError, match="the neuron has no rab_p"):
        junction.shares(replace(cell, devices=devices), CORNERS, kit)


@pytest.mark.parametrize("corners, settings", [({}, None), (CORNERS, ())])
def test_nothing_to_run_fails(cell, kit, corners, settings):
    with pytest.raises(junction.JunctionError, match="no (corner|gain setting) to run"):
        junction.shares(cell, corners, kit, settings)


# ----------------------------------------------------------------------------
# Failed runs, ngspice stood in for
# ----------------------------------------------------------------------------


def printed_run(values):
    """A stand-in for spice.run whose log prints the given lines."""
    def run(deck, text=None, outputs=(), processes=None):
        log = deck.with_suffix(".log")
        return spice.Run(deck, log, "\n".join(f"{name} = {value}" for name, value in values(text).items()))
    return run


def all_values(text, value=1e-12):
    return {line.split('"')[1].split()[0]: value for line in text.splitlines() if line.startswith("echo")}


@pytest.mark.parametrize("edit, error", [
    (lambda values: values.pop("ladder02_low_rab_p"),                       "no printed value of ladder02_low_rab_p"),
    (lambda values: values.update({"nominal_high_vb": "nan"}),              "nominal_high_vb = nan is not finite"),
    (lambda values: values.update({"lowest_low_rab_n": "inf"}),             "lowest_low_rab_n = inf is not finite"),
    (lambda values: values.update({"ladder01_high_rab_p": "garbled"}),      "unparsed line"),
])
def test_missing_or_garbled_value_fails_naming_the_corner_and_log(cell, kit, monkeypatch, tmp_path, edit,
                                                                  error):
    def values(text):
        found = all_values(text)
        edit(found)
        return found
    monkeypatch.setattr(junction.spice, "run", printed_run(values))
    monkeypatch.setattr(junction.tempfile, "tempdir", str(tmp_path))
    with pytest.raises(junction.JunctionError, match=rf"no junction current at (tt|ss_cold): deck .*junction_"
                                                     rf"(tt|ss_cold)\.sp \(log .*junction_(tt|ss_cold)\.log\): "
                                                     rf"{error}"):
        junction.shares(cell, CORNERS, kit)


def test_ngspice_failure_fails_naming_the_corner(cell, kit, monkeypatch, tmp_path):
    def fail(deck, text=None, outputs=(), processes=None):
        raise spice.SpiceError(f"deck {deck} (log {deck.with_suffix('.log')}) failed with exit status 1")
    monkeypatch.setattr(junction.spice, "run", fail)
    with pytest.raises(junction.JunctionError, match=r"no junction current at ss_cold: deck .*junction_ss_cold\.sp "
                                                     r"\(log .*junction_ss_cold\.log\) failed"):
        junction.corner_readings(cell, "ss_cold", CORNERS["ss_cold"], kit, cell.settings, tmp_path)


def test_shares_by_corner_and_setting(cell, kit, monkeypatch):
    # 50 nA out of the PMOS's well at the high end is a 1 % share
    monkeypatch.setattr(junction.spice, "run", printed_run(
        lambda text: {**all_values(text, 0.0), "ladder02_high_rab_p": 5e-8}))
    found = junction.shares(cell, CORNERS, kit)
    assert list(found) == list(CORNERS)
    assert list(found["tt"]) == [setting.name for setting in cell.settings]
    assert found["tt"]["ladder02"] == pytest.approx(LIMIT)
    assert found["tt"]["ladder01"] == 0.0


# ----------------------------------------------------------------------------
# Simulation, one ngspice run
# ----------------------------------------------------------------------------

# Junction parameters of every bin of the kit's two lvt flavours, from
# libs.tech/combined/continuous/models_fet.spice, at their tnom of 30 C.
# flavour          jsd A/m^2   jswd A/m    njd      dwc m
KIT_JUNCTIONS = {
    "nfet_01v8_lvt": (2.75e-3,   6.0e-10,    1.2928,  2.6e-8),
    "pfet_01v8_lvt": (2.1483e-5, 1.4472e-10, 1.3632,  0.0),
}
TNOM = 30.0     # C


def diode(flavour, area, sidewall, gate_edges, voltage):
    """Forward current in A of drains of an area and a sidewall besides their gate edges, in um, at tnom."""
    density, perimeter_density, emission, dwc = KIT_JUNCTIONS[flavour]

    # The models take permod = 1 and subtract the width less 2 dwj from the
    # perimeter given, dwj defaulting to dwc, so each gate edge leaves 2 dwc.
    saturation = area * 1e-12 * density + (sidewall * 1e-6 + 2 * dwc * gate_edges) * perimeter_density
    thermal = tables.BOLTZMANN * (TNOM + 273.15) / tables.CHARGE
    return saturation * (math.exp(voltage / (emission * thermal)) - 1)


def test_junction_current_against_the_diode_equation(cell, kit, tmp_path):
    # Runs ngspice. Both devices off, so that each end's 5 uA has only the
    # junctions to go through: VN = -1 V keeps the NMOS off with node B
    # below VSS, and VP = 1.8 V keeps the PMOS off with node B near 1.65 V.
    corner = {"process": "tt", "temp": TNOM, "vdd": 1.8, "res": "nom"}
    ends = junction.corner_readings(cell, "tt_tnom", corner, kit, [design.Setting("off", -1.0, 1.8)],
                                    tmp_path)["off"]
    nmos, pmos = junction.rab_devices(cell)
    assert (nmos.fingers, pmos.fingers) == (1, 4)

    # The PMOS's drains are the two inner columns of its strip, each with two
    # INNER_REGION edges besides its two gate edges.
    inner = primitives.INNER_REGION
    current = diode(pmos.flavour, 2 * inner * pmos.width, 4 * inner, 4, ends["high"]["vb"] - cell.vref1)
    assert current == pytest.approx(5e-6, rel=0.05)
    assert ends["high"]["rab_p"] == pytest.approx(current, rel=0.03)

    # The NMOS's one drain is the end column of its strip, the current into its body.
    end = primitives.END_REGION
    current = diode(nmos.flavour, end * nmos.width, 2 * end + nmos.width, 1, -ends["low"]["vb"])
    assert current == pytest.approx(5e-6, rel=0.05)
    assert ends["low"]["rab_n"] == pytest.approx(-current, rel=0.03)

    # the reverse-biased body at each end takes a few pA, and the share is the whole of IIN
    assert abs(ends["high"]["rab_n"]) < 1e-10 and abs(ends["low"]["rab_p"]) < 1e-10
    assert junction.share_of(ends) == pytest.approx(1.0, rel=1e-3)
