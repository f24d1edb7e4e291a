# ----------------------------------------------------------------------------
# aphase.py
# Residue of one A phase at three corners
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..sim import corners, cv, ngspice

ROOT      = Path(__file__).resolve().parents[2]
DECK      = ROOT / "benches" / "aphase.sp"
IDEAL     = ROOT / "benches" / "switch_ideal.spice"
EXTRACTED = Path("build/study/extracted")

KINDS = ("real", "ideal")

VRH, VRL = 0.9, 0.3
LEVELS   = {0: (VRL, VRL), 1: (VRH, VRL), 2: (VRH, VRH)}
POINTS   = {0: (0.45, 0.40, 0.50), 1: (0.60, 0.55, 0.65), 2: (0.75, 0.70, 0.80)}
RESIDUE  = 0.600

WORKERS         = 3
TIMEOUT_S       = 1800
X_TOLERANCE_V   = 100e-6
SETTLE_V        = 50e-6
FIELDS          = ("corner", "switches", "d", "v0", "vout_v", "x_v")


@dataclass
class Result:
    corner:      str
    switches:    str
    d:           int
    v0:          float
    vout_v:      float
    x_v:         float
    x_held_v:    float = math.nan
    vout_hold_v: float = math.nan

    @property
    def ideal_v(self):
        return 2 * self.v0 - sum(LEVELS[self.d]) / 2


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------


def read_row(path, tag, count):
    """The numbers of the one line 'TAG N1 ... Ncount' in a log."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no log at {path}")
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        where = f"{path}:{number}"
        if len(words) != count + 1:
            raise ValueError(f"{where}: expected '{tag}' and {count} numbers, got '{line.strip()}'")
        found.append([cv.read_number(word, where) for word in words[1:]])
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} '{tag}' rows, exactly one is needed")
    return found[0]


def read_log(path):
    """(VOUT, X) at the end of A, X when the top plates open, VOUT before A."""
    vout_hold, x_held, _ = read_row(path, "aphase_sample", 3)
    (vout_settle,)       = read_row(path, "aphase_settle", 1)
    vout, x              = read_row(path, "aphase", 2)
    return vout, x, x_held, vout_hold, vout_settle


def write_csv(path, results):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(FIELDS)
        for one in results:
            writer.writerow([one.corner, one.switches, one.d, f"{one.v0:.2f}", f"{one.vout_v:.6f}", f"{one.x_v:.6f}"])


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no residues at {path}")
    with path.open(newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or tuple(rows[0]) != FIELDS:
        raise ValueError(f"{path}: the header is not {','.join(FIELDS)}")
    if len(rows) == 1:
        raise ValueError(f"{path}: no residues")
    results = []
    for number, row in enumerate(rows[1:], 2):
        where = f"{path}:{number}"
        if len(row) != len(FIELDS):
            raise ValueError(f"{where}: expected {len(FIELDS)} fields, got {len(row)}")
        corner, switches, d = row[0], row[1], row[2]
        if corner not in corners.CORNERS or switches not in KINDS or d not in ("0", "1", "2"):
            raise ValueError(f"{where}: unknown corner, switch kind or decision in '{','.join(row)}'")
        results.append(Result(corner, switches, int(d), *(cv.read_number(word, where) for word in row[3:])))
    return results


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def run_name(corner, kind, d, v0):
    return f"{corner}_{kind}_d{d}_{v0:.2f}"


def write_run(folder, corner, kind, d, v0, vx, extracted, library):
    ra, rb = LEVELS[d]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(corners.header(corner, library))

    switches = [extracted / "switch_tg.spice", extracted / "switch_p.spice"] if kind == "real" else [IDEAL]
    cells = [extracted / "moscap_nvt.spice", *switches]
    (folder / "cells.spice").write_text("".join(f".include {path.resolve()}\n" for path in cells))

    (folder / "case.spice").write_text(
        f".param vx = {vx:.3f}\n"
        f".param v0 = {v0:.3f}\n"
        f".param ra = {ra:.3f}\n"
        f".param rb = {rb:.3f}\n")


def simulate(folder):
    """One ngspice run in its folder. Any failure raises."""
    log = ngspice.batch(DECK, folder, "run.log", TIMEOUT_S)
    return read_log(log)


def check(result, vout_settle, vx):
    name = run_name(result.corner, result.switches, result.d, result.v0)
    if abs(result.x_v - vx) >= X_TOLERANCE_V:
        raise ValueError(f"{name}: X ends at {result.x_v:.6f} V, not within "
                         f"{X_TOLERANCE_V * 1e6:.0f} uV of VX = {vx:.3f} V")
    if abs(result.vout_v - vout_settle) >= SETTLE_V:
        raise ValueError(f"{name}: VOUT moved {abs(result.vout_v - vout_settle) * 1e6:.0f} uV "
                         f"from 300 ns to 400 ns, so it has not settled")


def cases():
    for corner in corners.CORNERS:
        for kind in KINDS:
            for d, points in POINTS.items():
                for v0 in points:
                    yield corner, kind, d, v0


def run_all(out, vx, extracted=EXTRACTED):
    out, extracted = Path(out), Path(extracted)
    if shutil.which("ngspice") is None:
        raise ValueError("ngspice is not on the PATH")
    library = corners.library()
    for cell in ("moscap_nvt", "switch_tg", "switch_p"):
        if not (extracted / f"{cell}.spice").is_file():
            raise ValueError(f"no extracted {cell} at {extracted}, run signoff extract first")

    runs = []
    for corner, kind, d, v0 in cases():
        folder = out / run_name(corner, kind, d, v0)
        write_run(folder, corner, kind, d, v0, vx, extracted, library)
        runs.append((corner, kind, d, v0, folder))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(simulate, run[-1]) for run in runs]

    results, failures = [], []
    for (corner, kind, d, v0, folder), future in zip(runs, futures):
        try:
            vout, x, x_held, vout_hold, vout_settle = future.result()
            result = Result(corner, kind, d, v0, vout, x, x_held, vout_hold)
            check(result, vout_settle, vx)
        except ValueError as error:
            failures.append(str(error))
            continue
        results.append(result)
    if failures:
        raise ValueError(f"{len(failures)} of {len(runs)} runs failed:\n  " + "\n  ".join(failures))
    return results


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------


def table(results, vx):
    lines = [f"{'corner':<8} {'switches':<8} {'d':>1} {'v0_v':>5} {'vout_v':>9} {'x_v':>9} "
             f"{'error_mv':>9} {'held_mv':>8} {'slope':>6}"]
    by_case = {(one.corner, one.switches, one.d, round(one.v0, 3)): one for one in results}
    for one in results:
        slope = ""
        if one.v0 == POINTS[one.d][0]:
            low, high = POINTS[one.d][1:]
            below = by_case.get((one.corner, one.switches, one.d, round(low, 3)))
            above = by_case.get((one.corner, one.switches, one.d, round(high, 3)))
            if below and above:
                slope = f"{(above.vout_v - below.vout_v) / (high - low):.4f}"
        lines.append(f"{one.corner:<8} {one.switches:<8} {one.d:>1} {one.v0:>5.2f} {one.vout_v:>9.6f} "
                     f"{one.x_v:>9.6f} {(one.vout_v - one.ideal_v) * 1e3:>9.3f} "
                     f"{(one.x_held_v - vx) * 1e3:>8.3f} {slope:>6}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coomcap.study.aphase", description="Residue of one A phase")
    parser.add_argument("out", type=Path)
    parser.add_argument("--vx", type=float, default=1.30)
    parser.add_argument("--cells", type=Path, default=EXTRACTED)
    arguments = parser.parse_args(argv)
    try:
        results = run_all(arguments.out, arguments.vx, arguments.cells)
    except ValueError as error:
        print(f"aphase: {error}", file=sys.stderr)
        return 1
    write_csv(arguments.out / "residues.csv", results)
    print(table(results, arguments.vx))
    print(f"wrote {arguments.out / 'residues.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
