# ----------------------------------------------------------------------------
# test_cv.py
# C-V reading, fits, split error, density and post
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from coomcap.sim import cv

ROOT  = Path(__file__).resolve().parents[1]
POST  = ROOT / "benches" / "cv_post.py"
CASES = ROOT / "tests" / "cases" / "cv"
VP    = np.round(np.arange(0.30, 0.90 + 1e-9, 0.05), 2)


def linear_cv(c0, a1, vx=1.30, vp=VP):
    return c0 * (1 + a1 * (vx - vp))


@pytest.fixture
def cases(tmp_path):
    return tmp_path


def write_log(cases, name, groups=("nvt", "lvt", "lvt_inv", "stack"), vp=VP, extra=""):
    """A run.log in its own folder, C1a = C1b = 125 fF (1 + 0.1 V), C2 twice that."""
    folder = cases / name
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for group in groups:
        vx = 1.80 if group == "lvt_inv" else 1.30
        for point, c in zip(vp, linear_cv(125.0, 0.1, vx, vp)):
            lines.append(f"cvpoint {group} {point:.2f} {c:.6g} {c:.6g} {2 * c:.6g}")
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)
    return folder


def write_gds(path, width_um, height_um):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(path.stem)
    top.shapes(layout.layer(68, 20)).insert(kdb.DBox(0, 0, width_um, height_um))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def run_post(cases, folder):
    """The post in a project folder of its own, with 40 x 25 um nvt, 20 x 25 um lvt and 20 x 10 um stacked arrays."""
    project = cases / "project"
    write_gds(project / "build" / "gds" / "moscap_nvt.gds", 40.0, 25.0)
    write_gds(project / "build" / "gds" / "moscap_lvt.gds", 20.0, 25.0)
    write_gds(project / "build" / "gds" / "moscap_stack_nvt.gds", 20.0, 10.0)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt")
    return subprocess.run([sys.executable, str(POST)], cwd=project, env=environment, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------


def test_fit_gives_a1_of_known_line():
    # C(1.0 V) = 277.5 fF and C(0.4 V) = 261.0 fF, so a1 = 27.5 fF/V / 250 fF = 0.11/V
    c = linear_cv(250.0, 0.11)
    assert c[0] == pytest.approx(277.5) and c[-1] == pytest.approx(261.0)
    c0, a1 = cv.fit(cv.gate_to_sd(1.30, VP), c)
    assert a1 > 0
    assert a1 == pytest.approx(0.11, rel=0.02)
    assert c0 == pytest.approx(250.0, rel=0.01)


def test_fit_against_sd_voltage_does_not_pass():
    # against Vp the slope turns and C0 moves to 285.75 fF, so a1 = -0.096/V
    _, a1 = cv.fit(VP, linear_cv(250.0, 0.11))
    assert a1 < 0
    assert a1 != pytest.approx(0.11, rel=0.02)


def test_fit_order_two():
    v = cv.gate_to_sd(1.30, VP)
    c0, a1, a2 = cv.fit(v, 250.0 * (1 + 0.11 * v - 0.3 * v**2), order=2)
    assert (c0, a1, a2) == pytest.approx((250.0, 0.11, -0.3), rel=1e-6)


@pytest.mark.parametrize("v, c", [
    (VP[:4], linear_cv(250.0, 0.11)[:4]),
    (np.array([0.3, 0.4, 0.35, 0.5, 0.6]), np.full(5, 250.0)),
    (np.array([0.3, 0.4, 0.4, 0.5, 0.6]), np.full(5, 250.0)),
    (VP, np.where(VP == 0.6, np.nan, 250.0)),
])
def test_fit_refuses_bad_sweep(v, c):
    with pytest.raises(ValueError):
        cv.fit(v, c)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------


def test_read_gives_every_group(cases):
    sweeps = cv.read_sweeps(write_log(cases, "good") / "run.log")
    assert sorted(sweeps) == ["lvt", "lvt_inv", "nvt", "stack"]
    assert sweeps["nvt"].vp == pytest.approx(VP)
    assert sweeps["nvt"].total[0] == pytest.approx(4 * 137.5)


@pytest.mark.parametrize("extra", [
    "cvpoint nvt 0.95 137.5 137.5\n",
    "cvpoint nvt 0.95 137.5 13x.5 275.0\n",
    "cvpoint nvt 0.95 nan 137.5 275.0\n",
    "cvpoint nvt 0.95 137.5 0 275.0\n",
    "cvpoint nvt 0.60 137.5 137.5 275.0\n",
])
def test_read_refuses_garbled_line(extra, cases):
    folder = write_log(cases, "garbled", extra=extra)
    with pytest.raises(ValueError):
        cv.read_sweeps(folder / "run.log")


def test_read_refuses_missing_file_and_section(cases):
    with pytest.raises(ValueError):
        cv.read_sweeps(cases / "absent" / "run.log")
    with pytest.raises(ValueError):
        cv.read_sweep(write_log(cases, "no_lvt", groups=("nvt",)) / "run.log", "lvt")


def test_read_refuses_short_sweep(cases):
    with pytest.raises(ValueError):
        cv.read_sweeps(write_log(cases, "short", vp=VP[:4]) / "run.log")


# ----------------------------------------------------------------------------
# Split error and density
# ----------------------------------------------------------------------------


def test_split_error_by_hand():
    # 0.25 fF over a mean of 100.125 fF
    assert cv.split_error_pct(100.25, 100.0) == pytest.approx(0.249688, rel=1e-5)
    assert cv.split_error_pct(100.0, 100.25) == pytest.approx(0.249688, rel=1e-5)


def test_split_error_either_side_of_limit():
    assert cv.split_error_pct(100.201, 100.0) > 0.2
    assert cv.split_error_pct(100.0, 100.201) > 0.2
    assert cv.split_error_pct(100.199, 100.0) < 0.2
    assert cv.split_error_pct(100.0, 100.199) < 0.2


def test_split_error_takes_worst_point():
    # 0.1 fF at 100.05 fF, then 0.3 fF at 100.15 fF
    worst = 0.3 / 100.15 * 100
    assert cv.split_error_pct([100.0, 100.3], [100.1, 100.0]) == pytest.approx(worst)
    assert cv.split_error_pct([100.3, 100.0], [100.0, 100.1]) == pytest.approx(worst)
    assert cv.split_error_pct([100.1, 100.0], [100.0, 100.3]) == pytest.approx(worst)


def test_density_by_hand():
    assert cv.density_ff_um2(522.0, 1000.0) == pytest.approx(0.522)
    with pytest.raises(ValueError):
        cv.density_ff_um2(522.0, 0.0)


def test_cell_area_from_gds(cases):
    path = cases / "gds" / "box.gds"
    write_gds(path, 20.0, 30.0)
    assert cv.cell_area_um2(path) == pytest.approx(600.0)
    with pytest.raises(ValueError):
        cv.cell_area_um2(cases / "gds" / "absent.gds")


# ----------------------------------------------------------------------------
# Post
# ----------------------------------------------------------------------------


def test_post_prints_figures(cases):
    done = run_post(cases, write_log(cases, "good"))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())

    # at Vp = 0.6 V every group holds 4 x 125 fF x 1.07
    assert float(figures["a1_nvt_per_v"]) == pytest.approx(0.1, rel=1e-4)
    assert float(figures["a1_lvt_inv_per_v"]) == pytest.approx(0.1, rel=1e-4)
    assert float(figures["split_error_nvt_pct"]) == 0
    assert float(figures["density_nvt_ff_um2"]) == pytest.approx(535.0 / 1000.0, rel=1e-5)
    assert float(figures["density_lvt_ff_um2"]) == pytest.approx(535.0 / 500.0, rel=1e-5)
    assert float(figures["density_stack_ff_um2"]) == pytest.approx(535.0 / 200.0, rel=1e-5)
    assert float(figures["split_error_stack_pct"]) == 0


def case_log(cases, name):
    """A committed case log, copied into a run folder as run.log."""
    folder = cases / Path(name).stem
    folder.mkdir(parents=True)
    shutil.copy(CASES / name, folder / "run.log")
    return folder


def printed(done):
    assert done.returncode == 0, done.stderr
    return dict(line.split(" = ") for line in done.stdout.splitlines())


def row_limit(name):
    limits = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    (row,) = [row for row in limits["spec"] if row["name"] == name]
    return row["max"]


def test_post_finds_c1b_above_c1a(cases):
    figures = printed(run_post(cases, case_log(cases, "split_nvt.txt")))

    # C1b = 1.003 C1a at every point, so |C1a - C1b| / ((C1a + C1b) / 2) is
    # 0.003 / 1.0015 = 0.29955 %, and C1a = 130 - 20 x 0.6 = 118 fF at 0.6 V
    assert float(figures["split_error_nvt_pct"]) == pytest.approx(0.3 / 1.0015, rel=1e-5)
    assert figures["c1a_nvt_ff"] == "118"
    assert figures["c1b_nvt_ff"] == "118.354"
    assert figures["c2_nvt_ff"] == "236"
    for group in ("lvt", "stack"):
        assert float(figures[f"split_error_{group}_pct"]) == 0
        assert figures[f"c1a_{group}_ff"] == figures[f"c1b_{group}_ff"] == "118"


def test_post_finds_c1a_just_past_the_row(cases):
    figures = printed(run_post(cases, case_log(cases, "split_lvt_past.txt")))

    # C1a = 1.00201 C1b, so 0.00201 / 1.001005 = 0.20080 %, past the 0.2 % row
    found = float(figures["split_error_lvt_pct"])
    assert found == pytest.approx(0.201 / 1.001005, rel=1e-5)
    assert row_limit("split_error_lvt") == 0.2
    assert found > row_limit("split_error_lvt")
    assert figures["c1a_lvt_ff"] == "118.237"
    assert figures["c1b_lvt_ff"] == "118"
    assert float(figures["split_error_nvt_pct"]) == 0


@pytest.mark.parametrize("case", ["missing_folder", "missing_log", "garbled", "no_lvt", "no_stack", "cut_short"])
def test_post_fails_on_bad_run(case, cases):
    if case == "missing_folder":
        folder = cases / "absent"
    elif case == "missing_log":
        folder = cases / "missing_log"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").unlink(missing_ok=True)
    elif case == "garbled":
        folder = write_log(cases, "post_garbled", extra="cvpoint lvt 0.95 137.5 13x.5 275.0\n")
    elif case == "no_lvt":
        folder = write_log(cases, "post_no_lvt", groups=("nvt", "lvt_inv", "stack"))
    elif case == "no_stack":
        folder = write_log(cases, "post_no_stack", groups=("nvt", "lvt", "lvt_inv"))
    else:
        folder = write_log(cases, "post_cut_short", vp=VP[:-1])
    done = run_post(cases, folder)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
