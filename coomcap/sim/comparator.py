# ----------------------------------------------------------------------------
# comparator.py
# Figures of the comparator benches from their logs
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from . import corners, ngspice
from .cv import read_number

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "comparator.sp"
KICK_DECK = ROOT / "benches" / "comparator_kickback.sp"
SHIFT_LINE = re.compile(r"^\.param vshift +=\s*0$", re.MULTILINE)

SIDES     = ("l", "h")
SENSES    = ("rise", "fall")
LIMIT_MV  = 60.0
WINDOW_MV = 75.0
SETTLED   = 0.9
HELD_MV   = 1.0
LEVELS    = 5


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_rows(log):
    """Every bench row of the log, keyed by its tag and its words."""
    log = Path(log)
    if not log.is_file():
        raise ValueError(f"no log at {log}")

    shapes = {"threshold": 3, "decision": 5, "kickback": 5, "current": 3, "loaded": 4, "sample": 2}
    rows = {}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0] not in shapes:
            continue
        where = f"{log}:{number}"
        tag = words[0]
        if tag in ("threshold", "loaded") and words[2:] == ["unbracketed"]:
            raise ValueError(f"{where}: the search of comparator {words[1]} never found "
                             f"its threshold inside +-204.8 mV")
        if len(words) != shapes[tag]:
            raise ValueError(f"{where}: garbled row '{line.strip()}'")
        if tag == "decision":
            key, numbers = (tag, words[1], words[2]), words[3:]
        elif tag == "sample":
            key, numbers = (tag,), words[1:]
        elif tag == "kickback":
            key, numbers = (tag, f"{read_number(words[1], where):.1f}"), words[2:]
        else:
            key, numbers = (tag, words[1]), words[2:]
        if key in rows:
            raise ValueError(f"{where}: repeated row '{line.strip()}'")
        rows[key] = [read_number(word, where) for word in numbers]
    return rows


def need(rows, key, log):
    if key not in rows:
        raise ValueError(f"{log}: no '{' '.join(key)}' row")
    return rows[key]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def worse(first, second):
    """The value of larger magnitude, its sign kept; the first on a tie."""
    return second if abs(second) > abs(first) else first


def within_limit(offset_mv, limit=LIMIT_MV):
    return -limit <= offset_mv <= limit


def figures(log):
    """Offsets of a run, and its decision time and supply unless it is a mismatch sample."""
    rows = read_rows(log)

    offsets = {side: need(rows, ("threshold", side), log)[0] for side in SIDES}
    found = {
        "offset_mv":   worse(offsets["l"], offsets["h"]),
        "offset_l_mv": offsets["l"],
        "offset_h_mv": offsets["h"],
    }
    (switch,) = need(rows, ("sample",), log)
    if switch not in (0, 1):
        raise ValueError(f"{log}: the mismatch switch reads {switch:g}, not 0 or 1")
    if switch == 1:
        return found

    delays = []
    for side in SIDES:
        for sense in SENSES:
            delay, end = need(rows, ("decision", side, sense), log)
            if delay <= 0:
                raise ValueError(f"{log}: comparator {side} {sense} decided before its strobe ({delay} ns)")
            held = end > SETTLED if sense == "rise" else end < 1 - SETTLED
            if not held:
                raise ValueError(f"{log}: comparator {side} did not hold its {sense} decision "
                                 f"(output at {end:.3f} of VDD)")
            delays.append(delay)

    supplies = [need(rows, ("current", sense), log)[0] for sense in SENSES]
    if min(supplies) <= 0:
        raise ValueError(f"{log}: a supply row that is not positive")
    return {**found, "decision_ns": max(delays), "supply_ua": max(supplies)}


def kick_figures(log):
    """Worst peak and left-over kickback over the levels, and worse threshold shift."""
    rows = read_rows(log)
    shifts = {}
    for side in SIDES:
        loaded, ideal = need(rows, ("loaded", side), log)
        shifts[side] = loaded - ideal
    kicks = [value for key, value in rows.items() if key[0] == "kickback"]
    if len(kicks) != LEVELS:
        raise ValueError(f"{log}: {len(kicks)} kickback rows, not {LEVELS}")
    for level, (peak, left, drift) in ((key[1], value) for key, value in rows.items()
                                       if key[0] == "kickback"):
        if peak < 0 or left < 0:
            raise ValueError(f"{log}: a negative kickback at {level} mV")
        if left > peak:
            raise ValueError(f"{log}: the move left at {level} mV exceeds its peak")
        if abs(drift) > HELD_MV:
            raise ValueError(f"{log}: the output sat {drift:+.2f} mV off {level} mV "
                             f"before the strobe, so the servo did not hold it")
    return {
        "kickback_mv":   max(peak for peak, _, _ in kicks),
        "kick_left_mv":  max(left for _, left, _ in kicks),
        "kick_shift_mv": worse(shifts["l"], shifts["h"]),
    }


# ----------------------------------------------------------------------------
# Runs outside signoff
# ----------------------------------------------------------------------------

def write_deck(folder, corner, cells, shift=0.0):
    """The bench at one corner with the given cell files and input shift."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = DECK.read_text().splitlines(keepends=True)
    body = "".join(lines[1:])
    body, count = SHIFT_LINE.subn(f".param vshift = {shift:.6f}", body)
    if count != 1:
        raise ValueError(f"{DECK}: no single '.param vshift = 0' line")

    includes = "".join(f".include {Path(cell).resolve()}\n" for cell in cells)
    deck = folder / "comparator.sp"
    deck.write_text(lines[0] + corners.header(corner) + includes + body)
    return deck


def simulate(folder, corner, cells, shift=0.0, timeout=900):
    deck = write_deck(folder, corner, cells, shift)
    return figures(ngspice.batch(deck.name, folder, "run.log", timeout))
