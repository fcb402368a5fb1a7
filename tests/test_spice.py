# ----------------------------------------------------------------------------
# test_spice.py    ngspice runner and the readers of its output
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from awagm import spice
from conftest import CASES

DECK    = CASES / "spice" / "divider.sp"
COLUMNS = ("v-sweep", "v(middle)", "i(vdd)")
SUPPLY  = np.array([0.0, 0.6, 1.2, 1.8])      # V, the deck's dc sweep


def edited(old, new):
    text = DECK.read_text()
    assert old in text
    return text.replace(old, new, 1)


@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    folder = tmp_path_factory.mktemp("divider")
    return spice.run(folder / "divider.sp", DECK.read_text(), outputs=["divider.txt", "divider.raw"])


def copied(divider, tmp_path, name, old, new):
    """One of the divider's output files with one edit."""
    data = (divider.deck.parent / name).read_bytes()
    assert old in data
    path = tmp_path / name
    path.write_bytes(data.replace(old, new, 1))
    return path


# ----------------------------------------------------------------------------
# Good deck
# ----------------------------------------------------------------------------


def test_printed_values_follow_the_hand_figure(divider):
    # 1.8 V across 2 kOhm over 1 kOhm
    values = divider.printed(["middle", "ratio"])
    assert values["middle"] == pytest.approx(0.6, rel=1e-9)
    assert values["ratio"] == pytest.approx(1 / 3, rel=1e-9)


def test_wrdata_columns_follow_the_hand_figure(divider):
    rows = spice.read_wrdata(divider.deck.parent / "divider.txt", COLUMNS)
    assert rows[:, 0] == pytest.approx(SUPPLY)
    assert rows[:, 1] == pytest.approx(SUPPLY / 3)

    # ngspice's i(vdd) flows into the source's positive end, 3 kOhm in all
    assert rows[:, 2] == pytest.approx(-SUPPLY / 3e3)


def test_raw_file_follows_the_hand_figure(divider):
    plots = spice.read_raw(divider.deck.parent / "divider.raw")
    assert len(plots) == 1
    assert plots[0]["v(top)"] == pytest.approx(SUPPLY)
    assert plots[0]["v(middle)"] == pytest.approx(SUPPLY / 3)


def test_spiceinit_beside_the_deck_is_read(divider):
    assert (divider.deck.parent / ".spiceinit").read_text().splitlines() == list(spice.SPICEINIT)
    assert divider.log == divider.deck.with_suffix(".log")
    assert "Compatibility modes selected: hs a" in divider.text


def test_command_line_prints_the_values(divider, capsys):
    assert spice.main([str(divider.deck), "--values", "ratio", "middle"]) == 0
    assert capsys.readouterr().out.splitlines() == ["ratio = 0.33333333333", "middle = 0.6"]


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("old, new, message", [
    ("* supply and divider", ".include missing.spice",
     "failed with exit status 1: Error: Could not find include file missing.spice"),
    ("rlow    middle  0        1k", "xlow middle 0 nomodel",
     "failed with exit status 1: Error: unknown subckt: xlow middle 0 nomodel"),

    # ngspice exits with 0 after a failed command of the control section
    ("* operating point", "frobnicate", "printed an error: frobnicate: no such command"),
])
def test_failed_deck_names_the_deck_and_its_log(tmp_path, old, new, message):
    deck = tmp_path / "divider.sp"
    with pytest.raises(spice.SpiceError, match=message) as error:
        spice.run(deck, edited(old, new))
    assert f"deck {deck} (log {tmp_path / 'divider.log'})" in str(error.value)


def test_missing_output_file_names_the_deck(tmp_path):
    deck = tmp_path / "divider.sp"
    with pytest.raises(spice.SpiceError, match=r"wrote no divider\.txt$") as error:
        spice.run(deck, edited("wrdata divider.txt", "* no wrdata"), outputs=["divider.txt"])
    assert f"deck {deck}" in str(error.value)


def test_command_line_failure_names_the_deck(tmp_path, capsys):
    deck = tmp_path / "divider.sp"
    deck.write_text(edited("* supply and divider", ".include missing.spice"))
    assert spice.main([str(deck)]) == 1
    assert f"awagm spice: deck {deck}" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------


def test_printed_nan_names_the_deck(tmp_path):
    # The difference of two overflows prints as -nan.
    deck = tmp_path / "divider.sp"
    result = spice.run(deck, edited("let ratio  = v(middle) / v(top)", "let ratio  = 1e300 * 1e300 - 1e300 * 1e300"))
    with pytest.raises(spice.SpiceError, match=r"ratio = -nan is not finite") as error:
        result.printed(["middle", "ratio"])
    assert f"deck {deck}" in str(error.value)


def test_missing_printed_name_names_the_deck(divider):
    with pytest.raises(spice.SpiceError, match=r"no printed value of gain$") as error:
        divider.printed(["middle", "gain"])
    assert f"deck {divider.deck} (log {divider.log})" in str(error.value)


@pytest.mark.parametrize("text, message", [
    ("ratio = 3.3e-01,-1.0e-02\n", r"deck x: unparsed line 'ratio = 3.3e-01,-1.0e-02'"),
    ("ratio = 0.3\nratio = 0.4\n", "deck x: ratio is printed twice"),
])
def test_garbled_printed_line_fails(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_printed(text, ["ratio"], "deck x")


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("old, new, message", [
    (b"6.0000000000e-01  2.0000000000e-01", b"6.0000000000e-01  2.00000O0000e-01", r":3: unparsed line"),
    (b"6.0000000000e-01  2.0000000000e-01", b"6.0000000000e-01  nan", r":3: a value that is not finite"),
    (b"6.0000000000e-01  2.0000000000e-01", b"6.0000000000e-01", r":3: 2 columns, expected 3"),
    (b"v(middle)", b"v(top)", r":1: header 'v-sweep +v\(top\) +i\(vdd\)', expected 'v-sweep v\(middle\) i\(vdd\)'"),
])
def test_garbled_wrdata_file_names_the_file(divider, tmp_path, old, new, message):
    path = copied(divider, tmp_path, "divider.txt", old, new)
    with pytest.raises(spice.SpiceError, match=message) as error:
        spice.read_wrdata(path, COLUMNS)
    assert str(path) in str(error.value)


def test_wrdata_file_without_rows_fails(tmp_path):
    path = tmp_path / "divider.txt"
    path.write_text(" ".join(COLUMNS) + "\n")
    with pytest.raises(spice.SpiceError, match="holds a header and no row"):
        spice.read_wrdata(path, COLUMNS)


def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match=f"no file {tmp_path / 'divider.txt'}"):
        spice.read_wrdata(tmp_path / "divider.txt", COLUMNS)


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------


def test_truncated_raw_file_names_the_file(divider, tmp_path):
    data = (divider.deck.parent / "divider.raw").read_bytes()
    path = tmp_path / "divider.raw"
    path.write_bytes(data[:-8])
    with pytest.raises(spice.SpiceError, match=f"{path}: truncated"):
        spice.read_raw(path)


def test_raw_file_with_no_plot_fails(tmp_path):
    path = tmp_path / "divider.raw"
    path.write_bytes(b"")
    with pytest.raises(spice.SpiceError, match=f"{path} holds no plot"):
        spice.read_raw(path)


def test_raw_file_without_a_binary_section_fails(divider, tmp_path):
    path = copied(divider, tmp_path, "divider.raw", b"Binary:\n", b"Values:\n")
    with pytest.raises(spice.SpiceError, match=f"{path}: no binary section"):
        spice.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match=f"no raw file {tmp_path / 'divider.raw'}"):
        spice.read_raw(tmp_path / "divider.raw")
