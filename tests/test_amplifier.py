# ----------------------------------------------------------------------------
# test_amplifier.py
# Least gain and hand gain of the residue amplifier
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from coomcap.sim import amplifier, ngspice

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "amplifier"
POST  = ROOT / "benches" / "amplifier_post.py"
DECK  = ROOT / "benches" / "amplifier.sp"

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
# Bench deck
# ----------------------------------------------------------------------------

DECK_FIGURES = ["supply_ua", "ugf_a_mhz", "pm_a_deg", "ugf_h_mhz", "pm_h_deg", "noise_uv",
                "settle_fall_ns", "settle_rise_ns", "settle_ns", "step_fall_mv", "step_rise_mv"]


def instances(text, cell):
    """Instance lines of a subcircuit, the last word of an X line being its cell."""
    count = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] == cell:
            count += 1
    return count


def test_deck_simulates_one_amplifier_and_one_array():
    text = DECK.read_text()
    assert instances(text, "residue_amp") == 1
    assert instances(text, "cap_array") == 1


def test_instance_count_sees_a_second_amplifier():
    text = DECK.read_text() + "xtwo vxr inn2 out2 ib2 vdd 0 residue_amp\n"
    assert instances(text, "residue_amp") == 2


# ----------------------------------------------------------------------------
# Bench deck on stand-in cells
# ----------------------------------------------------------------------------

# The stand-in amplifier is one transconductor whose gm is (1 + lean) times
# larger for a falling summing node, so a positive lean makes the rising
# residue settle first and a negative one the falling residue.
STAND_IN = """Amplifier bench on stand-in cells
.param vdd=1.5
.subckt residue_amp INP INN OUT IBIAS VDD VSS
rbias IBIAS VSS 100k
rsup  VDD   VSS 100k
bgm   VSS   OUT i = 1e-4 * (1 + {lean} * tanh((v(INP) - v(INN)) / 1u)) * (v(INP) - v(INN))
rout  OUT   VSS 1e8
cout  OUT   VSS 200f
.ends
.subckt cap_array T1 X A B F VSS
ca    A     T1  125f
cb    B     T1  125f
cf    F     X   250f
.ends
"""

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def run_stand_in(folder, lean):
    body = DECK.read_text().split("\n", 1)[1]
    (folder / "run.sp").write_text(STAND_IN.format(lean=lean) + body)
    log = ngspice.batch("run.sp", folder, timeout=120, where="stand-in amplifier bench")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return log, found


def test_stand_in_rise_slower(tmp_path):
    log, found = run_stand_in(tmp_path, -0.5)
    assert found["settle_rise_ns"] > found["settle_fall_ns"] + 10
    assert found["settle_ns"] == found["settle_rise_ns"]
    amplifier.check_levels(amplifier.read_gains(log))


def test_stand_in_fall_slower(tmp_path):
    log, found = run_stand_in(tmp_path, 0.5)
    assert found["settle_fall_ns"] > found["settle_rise_ns"] + 10
    assert found["settle_ns"] == found["settle_fall_ns"]


def test_stand_in_prints_every_figure(tmp_path):
    _, found = run_stand_in(tmp_path, 0.0)
    assert not [name for name in DECK_FIGURES if name not in found]
    assert found["supply_ua"] == pytest.approx(17.0, rel=1e-3)
    assert found["step_fall_mv"] == pytest.approx(-300, abs=1)
    assert found["step_rise_mv"] == pytest.approx(300, abs=1)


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
