# ----------------------------------------------------------------------------
# conftest.py    shared fixtures of the unit tests
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
BUILT = Path(__file__).parent.parent / "build" / "tables"


def require_tables(flavours, corners):
    """The built tables, which make design writes; a missing one fails, it is not skipped."""
    from awagm import tables
    for flavour in flavours:
        for corner in corners:
            assert tables.table_path(flavour, corner, BUILT).is_file(), \
                f"no table for {flavour} at {corner}; run make design first"
    return BUILT


def printed_values(folder, deck, lines, names):
    """Run one ngspice deck and read the named values that it prints; a missing one fails."""
    from awagm import spice
    return spice.run(Path(folder) / deck, "\n".join(lines)).printed(names)


def edited_case(name, tmp_path, old, new):
    """A case of tests/cases with one edit."""
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.fixture(scope="session")
def first_cut():
    # the sizes the noise bench case ran on, kept apart from the design as it moves on
    from awagm import design
    from awagm import kit as kits
    return design.load_neuron(CASES / "neuron_first_cut.toml", kits.load())


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def kit():
    from awagm import kit as kits
    return kits.load()


@pytest.fixture
def good_stage(kit):
    from awagm import design
    return design.load_stage(CASES / "stage_good.toml", kit)
