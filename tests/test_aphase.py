# ----------------------------------------------------------------------------
# test_aphase.py
# A-phase log rows, residue table and run folders
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from coomcap.sim import corners
from coomcap.study import aphase

LIBRARY = Path(__file__).resolve().parent / "cases" / "corners" / "sky130.lib.spice"

GOOD = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vout_end            =  6.118712e-01
aphase_sample 0.578023 1.31496 1.29723
aphase_settle 0.611871
aphase 0.611871 1.3
"""


def write_log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Log rows
# ----------------------------------------------------------------------------


def test_good_log_reads_back(tmp_path):
    vout, x, x_held, vout_hold, vout_settle = aphase.read_log(write_log(tmp_path, GOOD))
    assert (vout, x) == (0.611871, 1.3)
    assert (x_held, vout_hold, vout_settle) == (1.31496, 0.578023, 0.611871)


def test_missing_row_fails(tmp_path):
    path = write_log(tmp_path, GOOD.replace("aphase 0.611871 1.3\n", ""))
    with pytest.raises(ValueError, match="0 'aphase' rows"):
        aphase.read_log(path)


def test_repeated_row_fails(tmp_path):
    path = write_log(tmp_path, GOOD + "aphase 0.611871 1.3\n")
    with pytest.raises(ValueError, match="2 'aphase' rows"):
        aphase.read_log(path)


@pytest.mark.parametrize("row", ["aphase 0.6118o1 1.3", "aphase nan 1.3", "aphase $&vout_end $&x_end"])
def test_garbled_number_fails(tmp_path, row):
    path = write_log(tmp_path, GOOD.replace("aphase 0.611871 1.3", row))
    with pytest.raises(ValueError, match="number"):
        aphase.read_log(path)


def test_short_row_fails(tmp_path):
    path = write_log(tmp_path, GOOD.replace("aphase 0.611871 1.3", "aphase 0.611871"))
    with pytest.raises(ValueError, match="2 numbers"):
        aphase.read_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no log"):
        aphase.read_log(tmp_path / "run.log")


# ----------------------------------------------------------------------------
# Residue table
# ----------------------------------------------------------------------------


def sample_results():
    return [
        aphase.Result("tt", "real", 0, 0.45, 0.611871, 1.299999),
        aphase.Result("ss_hot", "ideal", 2, 0.80, 0.699367, 1.300010),
    ]


def test_csv_reads_back(tmp_path):
    path = tmp_path / "residues.csv"
    aphase.write_csv(path, sample_results())
    back = aphase.read_csv(path)
    assert [(one.corner, one.switches, one.d, one.v0, one.vout_v, one.x_v) for one in back] == [
        ("tt", "real", 0, 0.45, 0.611871, 1.299999),
        ("ss_hot", "ideal", 2, 0.80, 0.699367, 1.300010),
    ]


def test_missing_csv_fails(tmp_path):
    with pytest.raises(ValueError, match="no residues"):
        aphase.read_csv(tmp_path / "residues.csv")


def test_garbled_csv_number_fails(tmp_path):
    path = tmp_path / "residues.csv"
    aphase.write_csv(path, sample_results())
    path.write_text(path.read_text().replace("0.611871", "0.61x871"))
    with pytest.raises(ValueError, match="not a number"):
        aphase.read_csv(path)


def test_csv_with_wrong_header_fails(tmp_path):
    path = tmp_path / "residues.csv"
    aphase.write_csv(path, sample_results())
    path.write_text(path.read_text().replace("vout_v", "vout"))
    with pytest.raises(ValueError, match="header"):
        aphase.read_csv(path)


def test_csv_with_header_alone_fails(tmp_path):
    path = tmp_path / "residues.csv"
    aphase.write_csv(path, [])
    with pytest.raises(ValueError, match="no residues"):
        aphase.read_csv(path)


def test_csv_with_unknown_corner_fails(tmp_path):
    path = tmp_path / "residues.csv"
    aphase.write_csv(path, sample_results())
    path.write_text(path.read_text().replace("ss_hot", "nokit"))
    with pytest.raises(ValueError, match="unknown corner"):
        aphase.read_csv(path)


def test_ideal_residue_is_600_mv_at_every_primary_point():
    for d, points in aphase.POINTS.items():
        assert aphase.Result("tt", "ideal", d, points[0], 0, 0).ideal_v == pytest.approx(aphase.RESIDUE)


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------


def test_x_inside_tolerance_passes():
    aphase.check(aphase.Result("tt", "real", 1, 0.60, 0.6, 1.30 - 90e-6), 0.6, 1.30)


@pytest.mark.parametrize("offset", [110e-6, -110e-6])
def test_x_just_past_tolerance_fails(offset):
    with pytest.raises(ValueError, match="not within"):
        aphase.check(aphase.Result("tt", "real", 1, 0.60, 0.6, 1.30 + offset), 0.6, 1.30)


@pytest.mark.parametrize("drift", [60e-6, -60e-6])
def test_unsettled_output_fails(drift):
    with pytest.raises(ValueError, match="not settled"):
        aphase.check(aphase.Result("tt", "real", 1, 0.60, 0.6, 1.30), 0.6 + drift, 1.30)


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("kind, switch_files", [("real", ["switch_tg.spice", "switch_p.spice"]),
                                                 ("ideal", ["switch_ideal.spice"])])
def test_run_folder_includes_the_chosen_switches(tmp_path, kind, switch_files):
    folder = tmp_path / "run"
    aphase.write_run(folder, "ss_hot", kind, 1, 0.55, 1.30, tmp_path / "cells", LIBRARY)
    included = [Path(line.split()[1]).name for line in (folder / "cells.spice").read_text().splitlines()]
    assert included == ["moscap_nvt.spice", *switch_files]
    assert ".temp 85" in (folder / "corner.spice").read_text()
    case = (folder / "case.spice").read_text()
    assert ".param ra = 0.900" in case and ".param rb = 0.300" in case


def test_missing_extraction_fails(tmp_path, monkeypatch):
    library = tmp_path / "pdk" / corners.LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(aphase.shutil, "which", lambda name: "/usr/bin/true")
    with pytest.raises(ValueError, match="no extracted moscap_nvt"):
        aphase.run_all(tmp_path / "out", 1.30, tmp_path / "cells")
