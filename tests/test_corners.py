# ----------------------------------------------------------------------------
# test_corners.py
# Corner headers of the study decks
# ----------------------------------------------------------------------------

import pytest

from coomcap import corners


def test_header_of_each_corner(tmp_path):
    text = corners.header("ss_hot", tmp_path / "models.spice")
    assert text.splitlines() == [f".lib {tmp_path / 'models.spice'} ss", ".temp 85", ".param vdd = 1.425"]
    assert ".temp -40" in corners.header("ff_cold", "models.spice")


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="no corner"):
        corners.header("slow_cold", "models.spice")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ValueError, match="no model library"):
        corners.header("tt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ValueError, match="not set"):
        corners.library()
