# ----------------------------------------------------------------------------
# test_comparator.py
# Comparator bench figures, search check and threshold fault
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from coomcap.sim import comparator

ROOT      = Path(__file__).resolve().parents[1]
POST      = ROOT / "benches" / "comparator_post.py"
CELL      = ROOT / "schematics" / "comparator_pair.spice"
FAULT     = ROOT / "tests" / "faults" / "comparator_threshold.patch"
SHIFT_V   = 0.020
WIDE_V    = 0.120
FAR_V     = -0.250


def write_log(path, low=-3.0, high=2.0, delays=(10.0, 11.0, 2.0, 3.0), currents=(0.9, 3.4),
              extra="", sample=0):
    rise_l, fall_l, rise_h, fall_h = delays
    path.write_text(
        "delay_l_s           =  1.046e-08 targ=  2.15e-07 trig=  2.05e-07\n"
        f"threshold l {low}\n"
        f"threshold h {high}\n"
        f"sample {sample}\n"
        f"decision l rise {rise_l} 1\n"
        f"decision h rise {rise_h} 1\n"
        f"current rise {currents[0]}\n"
        f"decision l fall {fall_l} 2.99e-05\n"
        f"decision h fall {fall_h} 2.99e-05\n"
        f"current fall {currents[1]}\n" + extra)
    return path


# peak, left and drift of the five levels of the kickback bench, in mV
KICKS = [(19.6, 0.06, 0.05), (25.6, 0.07, 0.02), (30.4, 0.05, -0.01), (37.3, 0.01, -0.05),
         (46.4, 0.11, -0.08)]


def write_kick_log(path, kicks=KICKS, loaded=((25.1, 4.5), (31.3, 2.1)), extra=""):
    rows = [f"kickback {level} {peak} {left} {drift}"
            for level, (peak, left, drift) in zip((450, 525, 600, 675, 750), kicks)]
    rows += [f"loaded {side} {found} {ideal}" for side, (found, ideal) in zip("lh", loaded)]
    path.write_text("peak_v              =  1.9556e-02 at=  1.0100e-07\n" + "\n".join(rows) + "\n" + extra)
    return path


def run_post(folder, *args):
    """The post script run on the log in folder."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST), *args], env=env, cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def replaced(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------------
# Worse offset and worst dynamics
# ----------------------------------------------------------------------------

def test_worse_offset_on_the_low_comparator(tmp_path):
    found = comparator.figures(write_log(tmp_path / "run.log", low=-21.4, high=12.0))
    assert found["offset_mv"] == -21.4
    assert (found["offset_l_mv"], found["offset_h_mv"]) == (-21.4, 12.0)


def test_worse_offset_on_the_high_comparator(tmp_path):
    found = comparator.figures(write_log(tmp_path / "run.log", low=12.0, high=-21.4))
    assert found["offset_mv"] == -21.4


def test_worse_offset_keeps_a_positive_sign(tmp_path):
    assert comparator.figures(write_log(tmp_path / "run.log", low=-8.0, high=8.2))["offset_mv"] == 8.2
    assert comparator.figures(write_log(tmp_path / "run.log", low=8.2, high=-8.0))["offset_mv"] == 8.2


@pytest.mark.parametrize("low, high, expected", [(60.1, 10.0, 60.1), (10.0, -60.1, -60.1)])
def test_offset_just_past_the_limit(tmp_path, low, high, expected):
    offset = comparator.figures(write_log(tmp_path / "run.log", low=low, high=high))["offset_mv"]
    assert offset == expected
    assert not comparator.within_limit(offset)


@pytest.mark.parametrize("low, high", [(59.9, 10.0), (10.0, -59.9)])
def test_offset_just_inside_the_limit(tmp_path, low, high):
    offset = comparator.figures(write_log(tmp_path / "run.log", low=low, high=high))["offset_mv"]
    assert comparator.within_limit(offset)


@pytest.mark.parametrize("delays", [(81.0, 11.0, 2.0, 3.0), (10.0, 11.0, 2.0, 81.0)])
def test_slowest_decision_in_either_comparator(tmp_path, delays):
    assert comparator.figures(write_log(tmp_path / "run.log", delays=delays))["decision_ns"] == 81.0


@pytest.mark.parametrize("currents", [(0.9, 3.4), (3.4, 0.9)])
def test_larger_supply_of_either_transient(tmp_path, currents):
    assert comparator.figures(write_log(tmp_path / "run.log", currents=currents))["supply_ua"] == 3.4


def test_mismatch_sample_gives_offsets_only(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("threshold l -3.0\nthreshold h 7.5\nsample 1\n")
    assert comparator.figures(log) == {"offset_mv": 7.5, "offset_l_mv": -3.0, "offset_h_mv": 7.5}


def test_run_without_mismatch_switch_fails(tmp_path):
    log = replaced(write_log(tmp_path / "run.log"), "sample 0\n", "")
    with pytest.raises(ValueError, match="no 'sample' row"):
        comparator.figures(log)


def test_unknown_mismatch_switch_fails(tmp_path):
    with pytest.raises(ValueError, match="not 0 or 1"):
        comparator.figures(write_log(tmp_path / "run.log", sample=2))


def test_nominal_run_without_decisions_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("threshold l -3.0\nthreshold h 7.5\nsample 0\n")
    with pytest.raises(ValueError, match="no 'decision l rise' row"):
        comparator.figures(log)


# ----------------------------------------------------------------------------
# Kickback bench
# ----------------------------------------------------------------------------

def test_kickback_figures_of_the_worst_levels(tmp_path):
    found = comparator.kick_figures(write_kick_log(tmp_path / "run.log"))
    assert found["kickback_mv"] == 46.4
    assert found["kick_left_mv"] == 0.11
    assert found["kick_shift_mv"] == pytest.approx(29.2)


@pytest.mark.parametrize("first, last", [((5.1, 0.2, 0.0), (4.0, 0.3, 0.0)),
                                         ((4.0, 0.3, 0.0), (5.1, 0.2, 0.0))])
def test_worst_kick_at_either_end_of_the_levels(tmp_path, first, last):
    middle = [(3.0, 0.1, 0.0)] * 3
    found = comparator.kick_figures(write_kick_log(tmp_path / "run.log", kicks=[first, *middle, last]))
    assert found["kickback_mv"] == 5.1
    assert found["kick_left_mv"] == 0.3


@pytest.mark.parametrize("loaded, expected", [(((9.0, 4.0), (-1.0, 2.0)), 5.0),
                                              (((1.0, 4.0), (9.1, 2.0)), 7.1)])
def test_worse_threshold_shift_of_either_comparator(tmp_path, loaded, expected):
    found = comparator.kick_figures(write_kick_log(tmp_path / "run.log", loaded=loaded))
    assert found["kick_shift_mv"] == pytest.approx(expected)


def test_negative_threshold_shift_keeps_its_sign(tmp_path):
    found = comparator.kick_figures(write_kick_log(tmp_path / "run.log", loaded=((4.0, 9.5), (2.0, 1.0))))
    assert found["kick_shift_mv"] == pytest.approx(-5.5)


def test_kickback_level_missing_fails(tmp_path):
    with pytest.raises(ValueError, match="4 kickback rows"):
        comparator.kick_figures(write_kick_log(tmp_path / "run.log", kicks=KICKS[:4]))


def test_kickback_repeated_level_fails(tmp_path):
    log = write_kick_log(tmp_path / "run.log", extra="kickback 450.0 1 0 0\n")
    with pytest.raises(ValueError, match="repeated"):
        comparator.kick_figures(log)


def test_kickback_garbled_row_fails(tmp_path):
    log = replaced(write_kick_log(tmp_path / "run.log"), "kickback 600 30.4", "kickback 600 30.4x")
    with pytest.raises(ValueError, match="not a number"):
        comparator.kick_figures(log)


def test_kickback_without_servo_hold_fails(tmp_path):
    kicks = [*KICKS[:4], (46.4, 0.11, -1.2)]
    with pytest.raises(ValueError, match="servo did not hold"):
        comparator.kick_figures(write_kick_log(tmp_path / "run.log", kicks=kicks))


def test_kickback_left_above_its_peak_fails(tmp_path):
    kicks = [*KICKS[:4], (0.1, 0.2, 0.0)]
    with pytest.raises(ValueError, match="exceeds its peak"):
        comparator.kick_figures(write_kick_log(tmp_path / "run.log", kicks=kicks))


@pytest.mark.parametrize("kick", [(-46.4, 0.11, -0.08), (46.4, -0.11, -0.08), (-0.1, -0.2, 0.0)])
def test_negative_kickback_fails(tmp_path, kick):
    log = write_kick_log(tmp_path / "run.log", kicks=[*KICKS[:4], kick])
    with pytest.raises(ValueError, match="negative kickback at 750.0 mV"):
        comparator.kick_figures(log)


def test_loaded_search_unbracketed_fails(tmp_path):
    log = replaced(write_kick_log(tmp_path / "run.log"), "loaded h 31.3 2.1", "loaded h unbracketed")
    with pytest.raises(ValueError, match="never found"):
        comparator.kick_figures(log)


def test_loaded_search_missing_fails(tmp_path):
    log = replaced(write_kick_log(tmp_path / "run.log"), "loaded l 25.1 4.5\n", "")
    with pytest.raises(ValueError, match="no 'loaded l' row"):
        comparator.kick_figures(log)


def test_kickback_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no log"):
        comparator.kick_figures(tmp_path / "run.log")


def test_post_script_prints_kickback_figures(tmp_path):
    write_kick_log(tmp_path / "run.log")
    result = run_post(tmp_path, "kickback")
    assert result.returncode == 0, result.stderr
    assert "kickback_mv = 46.4" in result.stdout
    assert "kick_shift_mv = 29.2" in result.stdout


def test_post_script_fails_without_bench_name(tmp_path):
    write_kick_log(tmp_path / "run.log")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "give one of" in result.stderr


# ----------------------------------------------------------------------------
# Missing, garbled or failed logs
# ----------------------------------------------------------------------------

def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no log"):
        comparator.figures(tmp_path / "run.log")


def test_garbled_threshold_fails(tmp_path):
    log = replaced(write_log(tmp_path / "run.log"), "threshold h 2.0", "threshold h 2.0x")
    with pytest.raises(ValueError, match="not a number"):
        comparator.figures(log)


def test_threshold_without_value_fails(tmp_path):
    log = replaced(write_log(tmp_path / "run.log"), "threshold h 2.0", "threshold h")
    with pytest.raises(ValueError, match="garbled"):
        comparator.figures(log)


def test_missing_threshold_fails(tmp_path):
    log = replaced(write_log(tmp_path / "run.log"), "threshold l -3.0\n", "")
    with pytest.raises(ValueError, match="no 'threshold l' row"):
        comparator.figures(log)


def test_unbracketed_search_fails(tmp_path):
    log = replaced(write_log(tmp_path / "run.log"), "threshold l -3.0", "threshold l unbracketed")
    with pytest.raises(ValueError, match="never found"):
        comparator.figures(log)


def test_repeated_row_fails(tmp_path):
    log = write_log(tmp_path / "run.log", extra="threshold l 1.0\n")
    with pytest.raises(ValueError, match="repeated"):
        comparator.figures(log)


# A held decision ends within 10 % of VDD of its rail: the row's old end
# is replaced by the given fraction of VDD.
DECISION_ROWS = {
    ("l", "rise"): ("decision l rise 10.0", "1"),
    ("h", "rise"): ("decision h rise 2.0", "1"),
    ("l", "fall"): ("decision l fall 11.0", "2.99e-05"),
    ("h", "fall"): ("decision h fall 3.0", "2.99e-05"),
}


@pytest.mark.parametrize("side, sense, end", [("l", "fall", 0.09), ("h", "fall", 0.09), ("l", "rise", 0.91),
                                              ("h", "rise", 0.91)])
def test_decision_just_inside_its_rail_holds(tmp_path, side, sense, end):
    row, old = DECISION_ROWS[(side, sense)]
    log = replaced(write_log(tmp_path / "run.log"), f"{row} {old}", f"{row} {end}")
    assert comparator.figures(log)["decision_ns"] == 11.0


@pytest.mark.parametrize("side, sense, end", [
    ("l", "fall", 0.11), ("l", "fall", 0.5), ("l", "fall", 1.0),
    ("h", "fall", 0.11), ("h", "fall", 0.5), ("h", "fall", 1.0),
    ("l", "rise", 0.89), ("h", "rise", 0.5), ("h", "rise", 0.0),
])
def test_decision_that_was_not_held_fails(tmp_path, side, sense, end):
    row, old = DECISION_ROWS[(side, sense)]
    log = replaced(write_log(tmp_path / "run.log"), f"{row} {old}", f"{row} {end}")
    with pytest.raises(ValueError, match=f"comparator {side} did not hold its {sense} decision"):
        comparator.figures(log)


@pytest.mark.parametrize("currents", [(0.0, 3.4), (3.4, 0.0), (-0.9, 3.4)])
def test_supply_that_is_not_positive_fails(tmp_path, currents):
    with pytest.raises(ValueError, match="not positive"):
        comparator.figures(write_log(tmp_path / "run.log", currents=currents))


def test_decision_before_the_strobe_fails(tmp_path):
    log = write_log(tmp_path / "run.log", delays=(10.0, -40.0, 2.0, 3.0))
    with pytest.raises(ValueError, match="before its strobe"):
        comparator.figures(log)


def test_post_script_fails_without_log(tmp_path):
    result = run_post(tmp_path, "comparator")
    assert result.returncode != 0
    assert "no log" in result.stderr


def test_post_script_prints_figures(tmp_path):
    write_log(tmp_path / "run.log", low=-3.0, high=-27.5)
    result = run_post(tmp_path, "comparator")
    assert result.returncode == 0, result.stderr
    assert "offset_mv = -27.5" in result.stdout
    assert "offset_h_mv = -27.5" in result.stdout


# ----------------------------------------------------------------------------
# Deck written for runs outside signoff
# ----------------------------------------------------------------------------

def test_written_deck_carries_the_shift(tmp_path):
    deck = comparator.write_deck(tmp_path, "tt", [CELL], shift=SHIFT_V).read_text()
    assert deck.count(".param vshift = 0.020000\n") == 1
    assert f".include {CELL.resolve()}\n" in deck


def test_deck_without_its_shift_line_fails(tmp_path, monkeypatch):
    bare = tmp_path / "bare.sp"
    bare.write_text(comparator.DECK.read_text().replace(".param vshift", "* .param vshift"))
    monkeypatch.setattr(comparator, "DECK", bare)
    with pytest.raises(ValueError, match="no single"):
        comparator.write_deck(tmp_path / "run", "tt", [CELL])


# ----------------------------------------------------------------------------
# Search check and threshold fault, on the schematic at tt
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Clean, shifted and faulted runs of the bench, two ngspice at once."""
    if shutil.which("ngspice") is None:
        raise ValueError("ngspice is not on the PATH")
    if not CELL.is_file():
        raise ValueError(f"no comparator schematic at {CELL}")
    if shutil.which("patch") is None:
        raise ValueError("patch is not on the PATH")

    base = tmp_path_factory.mktemp("comparator")
    faulted = base / "faulted"
    (faulted / "schematics").mkdir(parents=True)
    shutil.copy(CELL, faulted / "schematics")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=faulted,
                          capture_output=True, text=True, timeout=60)
    if done.returncode != 0:
        raise ValueError(f"the threshold fault does not apply: {done.stdout}{done.stderr}")

    cases = {
        "clean":   ([CELL], 0.0),
        "shifted": ([CELL], SHIFT_V),
        "wide":    ([CELL], WIDE_V),
        "far":     ([CELL], FAR_V),
        "faulted": ([faulted / "schematics" / "comparator_pair.spice"], 0.0),
    }

    # Only the search past its range is meant to fail, so only its error is kept.
    def run(name, cells, shift):
        try:
            return comparator.simulate(base / name, "tt", cells, shift)
        except ValueError as error:
            if name != "far":
                raise
            return error

    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, name, cells, shift) for name, (cells, shift) in cases.items()}
    return {name: future.result() for name, future in futures.items()}


def test_known_shift_moves_both_thresholds(runs):
    for side in comparator.SIDES:
        moved = runs["shifted"][f"offset_{side}_mv"] - runs["clean"][f"offset_{side}_mv"]
        assert moved == pytest.approx(-SHIFT_V * 1e3, abs=1.0)


def test_search_steps_out_past_a_hundred_millivolts(runs):
    # The thresholds land between the fourth and the fifth step out, on the
    # negative side, where the bisection has a 102.4 mV bracket to narrow.
    for side in comparator.SIDES:
        moved = runs["wide"][f"offset_{side}_mv"] - runs["clean"][f"offset_{side}_mv"]
        assert moved == pytest.approx(-WIDE_V * 1e3, abs=1.0)


def test_threshold_past_the_search_range_is_unbracketed(runs):
    assert isinstance(runs["far"], ValueError)
    assert "never found its threshold inside +-204.8 mV" in str(runs["far"])


# The window's widest edge over the corners, -82 mV at ss_hot with the MOS
# capacitor laws (C-V study of the MOS capacitors, Section 6). The planted
# fault must lie past it, not just past the 75 mV of ideal capacitors.
WIDEST_EDGE_MV = 82.0


def test_threshold_fault_moves_past_the_window(runs):
    assert runs["clean"]["offset_l_mv"] < comparator.WINDOW_MV
    assert runs["faulted"]["offset_l_mv"] > WIDEST_EDGE_MV
    assert runs["faulted"]["offset_mv"] == runs["faulted"]["offset_l_mv"]
