# ----------------------------------------------------------------------------
# conftest.py    shared fixtures of the unit tests
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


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
