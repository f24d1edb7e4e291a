# ----------------------------------------------------------------------------
# test_cvstudy.py
# Body tie, run logs, fits and fits.csv of the C-V study
# ----------------------------------------------------------------------------

import csv
import stat
from pathlib import Path

import pytest

from coomcap.study import cvstudy

CASES = Path(__file__).resolve().parent / "cases" / "cv_study"
VP    = cvstudy.SWEEP_VP


def law(c0, a1, a2, vx, vp=VP):
    v = vx - vp
    return c0 * (1 + a1 * v + a2 * v**2)


def write_log(path, variants=tuple(cvstudy.VARIANTS), gates=cvstudy.GATE_VX, vp=VP):
    """C1a = C1b = 125 fF (1 + 0.1 V - 0.05 V^2), C2 twice that."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for vx in gates:
        for point, c in zip(vp, law(125.0, 0.1, -0.05, vx, vp)):
            for variant in variants:
                lines.append(f"cvpoint {variant}_{vx:.2f} {point:.2f} {c:.6g} {c:.6g} {2 * c:.6g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_extracted(folder, nvt="small.spice", lvt="small.spice"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "moscap_nvt.spice").write_text((CASES / nvt).read_text())
    if lvt:
        (folder / "moscap_lvt.spice").write_text((CASES / lvt).read_text().replace("moscap_nvt", "moscap_lvt"))
    return folder


@pytest.fixture
def fits(tmp_path):
    sweeps = cvstudy.read_run(write_log(tmp_path / "run.log"))
    path = tmp_path / "fits.csv"
    cvstudy.write_fits(path, cvstudy.fit_rows("tt", sweeps))
    return path


# ----------------------------------------------------------------------------
# Body tie
# ----------------------------------------------------------------------------


def test_tie_moves_active_bodies_only():
    tied = cvstudy.tie_bodies((CASES / "small.spice").read_text(), "moscap_nvt", "moscap_nvt_tied")
    devices = {line.split()[0]: line.split() for line in tied.splitlines() if line.strip()}
    assert devices[".subckt"][1] == "moscap_nvt_tied"
    assert devices[".ends"] == [".ends", "moscap_nvt_tied"]
    assert devices["X0"][1:5] == ["A", "T1", "A", "A"]
    assert devices["X1"][1:5] == ["B", "T1", "B", "B"]
    assert devices["X1"][-1] == "l=0.9"
    assert devices["X2"][1:5] == ["F", "X", "F", "F"]
    assert devices["X3"][1:5] == ["VSS"] * 4
    assert devices["X4"][1:5] == ["A", "T1", "B", "VSS"]
    assert devices["Cw0"] == ["Cw0", "A", "F", "2.379e-14"]
    assert devices["Cw1"] == ["Cw1", "F", "VSS", "1.51388e-14"]


@pytest.mark.parametrize("case, cell", [
    ("no_feedback.spice", "moscap_nvt"),
    ("unclosed.spice",    "moscap_nvt"),
    ("small.spice",       "moscap_lvt"),
])
def test_tie_refuses_bad_subckt(case, cell):
    with pytest.raises(ValueError):
        cvstudy.tie_bodies((CASES / case).read_text(), cell, "moscap_nvt_tied")


def test_cells_hold_both_arrays_and_tied_copy(tmp_path):
    text = cvstudy.cells(write_extracted(tmp_path / "extracted"))
    names = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert names == ["moscap_nvt", "moscap_nvt_tied", "moscap_lvt"]


@pytest.mark.parametrize("nvt, lvt", [("small.spice", None), ("swapped_ports.spice", "small.spice")])
def test_cells_refuse_missing_or_reordered_netlist(nvt, lvt, tmp_path):
    with pytest.raises(ValueError):
        cvstudy.cells(write_extracted(tmp_path / "extracted", nvt, lvt))


def test_corner_header_needs_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ValueError):
        cvstudy.corner_header("tt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ValueError):
        cvstudy.corner_header("tt")


# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------


def test_read_run_gives_every_group(tmp_path):
    sweeps = cvstudy.read_run(write_log(tmp_path / "run.log"))
    assert len(sweeps) == 12
    assert sweeps["nvt_tied_1.35"].vp == pytest.approx(VP)


@pytest.mark.parametrize("variants, gates, vp", [
    (("nvt_gnd", "nvt_tied"),   cvstudy.GATE_VX,      VP),
    (tuple(cvstudy.VARIANTS),   cvstudy.GATE_VX[:-1], VP),
    (tuple(cvstudy.VARIANTS),   cvstudy.GATE_VX,      VP[:-1]),
    (tuple(cvstudy.VARIANTS),   cvstudy.GATE_VX,      VP[1:]),
])
def test_read_run_refuses_missing_part(variants, gates, vp, tmp_path):
    with pytest.raises(ValueError):
        cvstudy.read_run(write_log(tmp_path / "run.log", variants, gates, vp))


def test_read_run_refuses_extra_group(tmp_path):
    log = write_log(tmp_path / "run.log")
    extra = "".join(f"cvpoint nvt_gnd_1.40 {point:.2f} 125 125 250\n" for point in VP)
    log.write_text(log.read_text() + extra)
    with pytest.raises(ValueError):
        cvstudy.read_run(log)


def fake_ngspice(folder, body):
    """A stand-in for ngspice that runs the shell lines given."""
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def test_run_corner_reads_its_log(tmp_path):
    log = write_log(tmp_path / "sample.log")
    ngspice = fake_ngspice(tmp_path, f"cat {log}")
    sweeps = cvstudy.run_corner(ngspice, tmp_path / "tt", "tt", ".temp 27\n", "* cells\n")
    assert len(sweeps) == 12
    assert (tmp_path / "tt" / "corner.spice").read_text() == ".temp 27\n"
    assert (tmp_path / "tt" / "cells.spice").is_file()


@pytest.mark.parametrize("body", [
    "cat {log}; exit 1",
    "cat {log}; echo 'Error: no such vector vtng_a'",
    "exit 0",
    "exec sleep 5",
])
def test_run_corner_fails_on_bad_run(body, tmp_path, monkeypatch):
    monkeypatch.setattr(cvstudy, "TIMEOUT", 1)
    log = write_log(tmp_path / "sample.log")
    ngspice = fake_ngspice(tmp_path, body.format(log=log))
    with pytest.raises(ValueError):
        cvstudy.run_corner(ngspice, tmp_path / "tt", "tt", ".temp 27\n", "* cells\n")


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------


def test_fit_of_known_law(tmp_path):
    sweeps = cvstudy.read_run(write_log(tmp_path / "run.log"))
    rows = cvstudy.fit_rows("tt", sweeps)
    assert len(rows) == 3 * 4 * 4
    row = next(row for row in rows if row["variant"] == "nvt_gnd" and row["vx"] == 1.20 and row["group"] == "total")
    assert row["c0_ff"] == pytest.approx(500.0, rel=1e-5)
    assert row["a1_per_v"] == pytest.approx(0.1, rel=1e-3)
    assert row["a2_per_v2"] == pytest.approx(-0.05, rel=1e-3)

    # S/D 0.30 V and 0.90 V are V = 0.9 V and 0.3 V
    c_03, c_09 = 500.0 * (1 + 0.09 - 0.0405), 500.0 * (1 + 0.03 - 0.0045)
    assert row["c_03_ff"] == pytest.approx(c_03, rel=1e-5)
    assert row["c_09_ff"] == pytest.approx(c_09, rel=1e-5)
    assert row["fall_pct"] == pytest.approx((c_03 - c_09) / c_03 * 100, rel=1e-4)
    assert row["fall_pct"] > 0
    assert row["slope_per_v"] == pytest.approx((c_03 - c_09) / ((c_03 + c_09) / 2) / 0.6, rel=1e-4)


def test_laws_from_fits(fits):
    found = cvstudy.laws(fits, "tt", "lvt_gnd", 1.30)
    assert sorted(found) == ["c1a", "c1b", "c2"]
    assert found["c1a"] == pytest.approx((125.0, 0.1, -0.05), rel=1e-3)
    assert found["c2"] == pytest.approx((250.0, 0.1, -0.05), rel=1e-3)


@pytest.mark.parametrize("corner, variant, vx", [
    ("ss_hot", "nvt_gnd", 1.30),
    ("tt", "nvt_bulk", 1.30),
    ("tt", "nvt_gnd", 1.40),
])
def test_laws_refuse_absent_case(corner, variant, vx, fits):
    with pytest.raises(ValueError):
        cvstudy.laws(fits, corner, variant, vx)


def edit_fits(path, change):
    with path.open(newline="") as source:
        table = list(csv.reader(source))
    change(table)
    with path.open("w", newline="") as output:
        csv.writer(output).writerows(table)


def find(table, variant, vx, group):
    return next(index for index, row in enumerate(table)
                if row[1:4] == [variant, vx, group])


@pytest.mark.parametrize("change", [
    lambda table: table.pop(find(table, "nvt_gnd", "1.30", "c2")),
    lambda table: table.append(table[find(table, "nvt_gnd", "1.30", "c1b")]),
    lambda table: table[find(table, "nvt_gnd", "1.30", "c1a")].__setitem__(5, "0.1x"),
    lambda table: table[find(table, "nvt_gnd", "1.30", "c1a")].__setitem__(6, "nan"),
    lambda table: table[find(table, "lvt_gnd", "1.20", "c2")].pop(),
    lambda table: table[0].__setitem__(5, "a1"),
])
def test_laws_refuse_missing_or_garbled_row(change, fits):
    edit_fits(fits, change)
    with pytest.raises(ValueError):
        cvstudy.laws(fits, "tt", "nvt_gnd", 1.30)


def test_laws_refuse_missing_file(tmp_path):
    with pytest.raises(ValueError):
        cvstudy.laws(tmp_path / "fits.csv", "tt", "nvt_gnd", 1.30)


def test_table_lists_every_row(tmp_path):
    rows = cvstudy.fit_rows("tt", cvstudy.read_run(write_log(tmp_path / "run.log")))
    lines = [line for line in cvstudy.table(rows).splitlines() if line]
    assert len(lines) == 1 + len(rows)
    assert len({len(line) for line in lines[1:]}) == 1
    assert all(line.startswith("tt ") for line in lines[1:])
