# ----------------------------------------------------------------------------
# test_kit.py    kit paths and device names
# ----------------------------------------------------------------------------

import pytest

from awagm import kit


def test_sky130A_loads_with_its_models():
    loaded = kit.load("sky130A")
    assert loaded.models.is_file()
    assert loaded.model("nfet_01v8_lvt") == "sky130_fd_pr__nfet_01v8_lvt"


def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.load("nokit")


def test_kit_without_models_is_refused(tmp_path):
    with pytest.raises(kit.KitError, match="no models"):
        kit.load("sky130A", root=tmp_path)


def test_unknown_flavour_is_refused():
    with pytest.raises(kit.KitError, match="nfet_99v9"):
        kit.load("sky130A").model("nfet_99v9")


def test_flavour_kinds():
    loaded = kit.load("sky130A")
    assert loaded.is_pmos("pfet_01v8") and not loaded.is_pmos("nfet_01v8_lvt")
    assert loaded.is_lvt("nfet_01v8_lvt") and not loaded.is_lvt("pfet_01v8")


def test_unset_kit_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.load("sky130A")
