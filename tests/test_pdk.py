"""Kit layer"""

import pytest

from wrasse.pdk import Kit, KitError


def test_layers_and_rules(kit):
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal2", "pin") == (10, 2)
    assert kit.rule("M1_a") == pytest.approx(0.16)
    assert kit.rule("LU_b") == pytest.approx(20.0)
    assert kit.grid == pytest.approx(0.005)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit()


def test_missing_kit_folder_fails(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        Kit(root=str(tmp_path))


def test_unknown_layer_and_rule_fail(kit):
    with pytest.raises(KitError, match="no layer"):
        kit.layer("Metal99")
    with pytest.raises(KitError, match="no rule"):
        kit.rule("M99_a")


def test_grid(kit):
    assert kit.nm(0.16) == 160
    with pytest.raises(ValueError, match="off the"):
        kit.nm(0.1601)
