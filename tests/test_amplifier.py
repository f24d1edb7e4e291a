# ----------------------------------------------------------------------------
# test_amplifier.py
# Least gain and hand gain of the residue amplifier
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from coomcap.sim import amplifier, ngspice

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "amplifier"
POST  = ROOT / "benches" / "amplifier_post.py"

LEVELS = [round(0.28 + 0.02 * index, 2) for index in range(33)]


def write_log(path, gains, extra=""):
    rows = [f"gainpoint {level:.2f} {gain}" for level, gain in zip(LEVELS, gains)]
    path.write_text("supply_ua = 20.1\n" + "\n".join(rows) + "\n" + extra)
    return path


def flat(gain):
    return [gain] * len(LEVELS)


# ----------------------------------------------------------------------------
# Least gain
# ----------------------------------------------------------------------------

def test_least_gain_at_low_end(tmp_path):
    gains = flat(66.0)
    gains[0], gains[-1] = 61.0, 63.0
    found = amplifier.figures(write_log(tmp_path / "run.log", gains))
    assert found["gain_db"] == 61.0
    assert found["gain_028_db"] == 61.0
    assert found["gain_092_db"] == 63.0


def test_least_gain_at_high_end(tmp_path):
    gains = flat(66.0)
    gains[0], gains[-1] = 63.0, 61.0
    found = amplifier.figures(write_log(tmp_path / "run.log", gains))
    assert found["gain_db"] == 61.0
    assert found["gain_028_db"] == 63.0


def test_least_gain_inside_the_range(tmp_path):
    gains = flat(66.0)
    gains[16] = 59.5
    assert amplifier.figures(write_log(tmp_path / "run.log", gains))["gain_db"] == 59.5


def test_gain_just_past_60_db(tmp_path):
    gains = flat(65.0)
    gains[3] = 60.01
    assert amplifier.figures(write_log(tmp_path / "run.log", gains))["gain_db"] == pytest.approx(60.01)


# ----------------------------------------------------------------------------
# Missing or garbled logs
# ----------------------------------------------------------------------------

def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no log"):
        amplifier.figures(tmp_path / "run.log")


def test_log_without_rows_fails(tmp_path):
    (tmp_path / "run.log").write_text("supply_ua = 20.1\n")
    with pytest.raises(ValueError, match="no gain rows"):
        amplifier.figures(tmp_path / "run.log")


def test_garbled_row_fails(tmp_path):
    log = write_log(tmp_path / "run.log", flat(65.0), extra="gainpoint 0.50 nan(ind)x\n")
    with pytest.raises(ValueError, match="garbled"):
        amplifier.figures(log)


def test_row_without_gain_fails(tmp_path):
    log = write_log(tmp_path / "run.log", flat(65.0), extra="gainpoint 0.50\n")
    with pytest.raises(ValueError, match="garbled"):
        amplifier.figures(log)


def test_missing_level_fails(tmp_path):
    log = write_log(tmp_path / "run.log", flat(65.0))
    text = log.read_text().replace("gainpoint 0.92 65.0\n", "")
    log.write_text(text)
    with pytest.raises(ValueError, match="do not cover"):
        amplifier.figures(log)


def test_post_script_fails_without_log(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(POST)], env=env, cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no log" in result.stderr


def test_post_script_prints_figures(tmp_path):
    gains = flat(66.0)
    gains[0] = 62.5
    write_log(tmp_path / "run.log", gains)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(POST)], env=env, cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "gain_db = 62.5" in result.stdout


# ----------------------------------------------------------------------------
# Hand gain from the operating point
# ----------------------------------------------------------------------------

OP_NAMES = ("gm2", "gds2", "gds4", "gm6", "gds6", "gm8", "gds8", "gds10", "vout")


@pytest.fixture(scope="module")
def op_log(tmp_path_factory):
    """The log of one op.sp run on the schematic at tt, in a folder of its own."""
    if shutil.which("ngspice") is None:
        raise ValueError("ngspice is not on the PATH")
    folder = tmp_path_factory.mktemp("op")
    return ngspice.batch(CASES / "op.sp", folder, "op.log", where="op.sp")


def read_op(log):
    """Every operating-point value that op.sp echoes, by name."""
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        words = line.split()
        if words[:1] != ["opvalue"]:
            continue
        assert len(words) == 3, line
        values[words[1]] = float(words[2])
    assert sorted(values) == sorted(OP_NAMES)
    return values


def hand_gain_db(op, gm_scale=1.0):
    """gm1 Rout with Rup = gm6 ro6 (ro2 || ro4) and Rdown = gm8 ro8 ro10."""
    r_up   = op["gm6"] / op["gds6"] / (op["gds2"] + op["gds4"])
    r_down = op["gm8"] / op["gds8"] / op["gds10"]
    r_out  = r_up * r_down / (r_up + r_down)
    return 20 * math.log10(gm_scale * op["gm2"] * r_out)


def simulated_gain_db(log):
    return amplifier.gain_at(amplifier.read_gains(log), 0.60)


def test_hand_gain_matches_simulation(op_log):
    op = read_op(op_log)
    assert op["vout"] == pytest.approx(0.60, abs=1e-3)
    assert abs(hand_gain_db(op) - simulated_gain_db(op_log)) < 3.0


def test_hand_gain_catches_a_halved_gm(op_log):
    op = read_op(op_log)
    assert abs(hand_gain_db(op, gm_scale=0.5) - simulated_gain_db(op_log)) > 3.0
