# ----------------------------------------------------------------------------
# test_corners.py
# Corner headers of the study decks
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from coomcap.sim import corners

LIBRARY = Path(__file__).resolve().parent / "cases" / "corners" / "sky130.lib.spice"


def included(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith(".include")]


def test_slow_corner_takes_high_resistors_and_capacitors():
    text = corners.header("ss_hot", LIBRARY)
    folder = LIBRARY.parent
    assert included(text) == [
        str(folder / "continuous" / "parameters_fet_ss.spice"),
        str(folder / "continuous" / "parameters_res_high.spice"),
        str(folder / "continuous" / "parameters_cap_high.spice"),
        str(folder / "continuous" / "models_fet.spice"),
        str(folder / "corners" / "ss.spice"),
        str(folder / "rescap" / "res_high__cap_high.spice"),
        str(folder / "rescap" / "res_high__cap_high__lin.spice"),
    ]
    assert text.splitlines()[:2] == [".param MC_MM_SWITCH=0", ".param mismatch_factor=1"]
    assert text.splitlines()[-2:] == [".temp 85", ".param vdd = 1.425"]


def test_fast_corner_takes_low_resistors_and_capacitors():
    names = [Path(path).name for path in included(corners.header("ff_cold", LIBRARY))]
    assert names[:3] == ["parameters_fet_ff.spice", "parameters_res_low.spice", "parameters_cap_low.spice"]
    assert names[-2:] == ["res_low__cap_low.spice", "res_low__cap_low__lin.spice"]
    assert ".temp -40" in corners.header("ff_cold", LIBRARY)


def test_typical_corner_keeps_nominal_files():
    names = [Path(path).name for path in included(corners.header("tt", LIBRARY))]
    assert "parameters_res_nom.spice" in names and "res_typical__cap_typical.spice" in names


def test_kit_headers_name_files_that_exist():
    for corner in corners.CORNERS:
        for path in included(corners.header(corner)):
            assert Path(path).is_file(), path


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="no corner"):
        corners.header("slow_cold", LIBRARY)


def test_missing_section_fails(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(LIBRARY.read_text().replace(".endl ff", ""))
    with pytest.raises(ValueError, match="no complete section ff"):
        corners.header("ff_cold", library)


def test_section_without_its_nominal_files_fails(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(LIBRARY.read_text().replace("parameters_cap_nom", "parameters_cap_other"))
    with pytest.raises(ValueError, match="does not include parameters_cap_nom.spice"):
        corners.header("ss_hot", library)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ValueError, match="no model library"):
        corners.header("tt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ValueError, match="not set"):
        corners.library()
