# ----------------------------------------------------------------------------
# cvstudy.py
# C-V study of the extracted MOS-capacitor arrays
# ----------------------------------------------------------------------------

"""python3 -m coomcap.study.cvstudy OUTDIR [EXTRACTED]"""

import csv
import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..sim import corners, cv
from ..sim import ngspice as ngspice_run

ROOT      = Path(__file__).resolve().parents[2]
DECK      = ROOT / "benches" / "cv_study.sp"
EXTRACTED = Path("build/study/extracted")

# variant: cell in the deck
VARIANTS = {
    "nvt_gnd":  "moscap_nvt",
    "nvt_tied": "moscap_nvt_tied",
    "lvt_gnd":  "moscap_lvt",
}

CELLS     = ("moscap_nvt", "moscap_lvt")
PORTS     = ("T1", "X", "A", "B", "F", "VSS")
TIED_NETS = ("A", "B", "F")
GATE_VX   = (1.20, 1.25, 1.30, 1.35)
SWEEP_VP  = np.round(np.arange(0.30, 0.90 + 1e-9, 0.05), 2)
LOW_VP    = 0.30
HIGH_VP   = 0.90
GROUPS    = ("c1a", "c1b", "c2", "total")

COLUMNS = ["corner", "variant", "vx", "group", "c0_ff", "a1_per_v", "a2_per_v2", "c0_lin_ff",
           "a1_lin_per_v", "c_03_ff", "c_09_ff", "fall_pct", "slope_per_v"]
NUMBERS = COLUMNS[4:]

# A run loads the kit in about 10 s and takes well under 1 s for each AC
# point, so the limit below is many times what a sound run needs.
WORKERS       = 3
LOAD_SECONDS  = 300
POINT_SECONDS = 20
TIMEOUT       = LOAD_SECONDS + POINT_SECONDS * len(GATE_VX) * len(SWEEP_VP)


def group_name(variant, vx):
    return f"{variant}_{vx:.2f}"


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------


def _logical_lines(text):
    """Lines with '+' continuations joined, comments and blanks kept."""
    joined = []
    for line in text.splitlines():
        if line.lstrip().startswith("+"):
            if not joined or joined[-1].lstrip().startswith("*"):
                raise ValueError(f"a continuation follows no statement: '{line.strip()}'")
            joined[-1] += " " + line.lstrip()[1:].strip()
        else:
            joined.append(line)
    return joined


def _subckt(lines, cell):
    """First and last line index of subcircuit CELL."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if start is not None:
                raise ValueError(f"subcircuit {cell} holds another .subckt")
            if len(words) > 1 and words[1].lower() == cell.lower():
                start = index
        elif head == ".ends" and start is not None:
            return start, index
    if start is None:
        raise ValueError(f"no subcircuit {cell}")
    raise ValueError(f"subcircuit {cell} has no .ends")


def tie_bodies(text, cell, name):
    """Copy of subcircuit CELL as NAME, with the body of every unit whose
    drain and source are both on A, B or F moved to that net."""
    lines = _logical_lines(text)
    start, end = _subckt(lines, cell)
    tied = {net: 0 for net in TIED_NETS}

    copy = []
    for index in range(start, end + 1):
        words = lines[index].split()
        if index == start:
            words[1] = name
        elif index == end:
            words = [".ends", name] if len(words) > 1 else words
        elif words and words[0][0].lower() in "xm":
            if len(words) < 6:
                raise ValueError(f"{cell}: device line with too few terminals: '{lines[index].strip()}'")
            drain, source = words[1].upper(), words[3].upper()
            if drain == source and drain in TIED_NETS:
                words[4] = words[1]
                tied[drain] += 1
        copy.append(" ".join(words) if words else "")

    untied = [net for net, count in tied.items() if count == 0]
    if untied:
        raise ValueError(f"{cell}: no unit found on {', '.join(untied)}")
    return "\n".join(copy) + "\n"


def _check_ports(text, cell, where):
    lines = _logical_lines(text)
    start, _ = _subckt(lines, cell)
    ports = [word.upper() for word in lines[start].split()[2:] if "=" not in word]
    if ports != list(PORTS):
        raise ValueError(f"{where}: {cell} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")


def cells(folder):
    """Text of cells.spice: both extracted arrays and the tied copy of the nvt one."""
    folder = Path(folder)
    texts = {}
    for cell in CELLS:
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise ValueError(f"no extracted netlist at {path}")
        text = path.read_text()
        _check_ports(text, cell, path)
        texts[cell] = text
    tied = tie_bodies(texts["moscap_nvt"], "moscap_nvt", "moscap_nvt_tied")
    return "\n".join([texts["moscap_nvt"].rstrip(), tied.rstrip(), texts["moscap_lvt"].rstrip()]) + "\n"


def corner_header(corner):
    return corners.header(corner)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def read_run(log):
    """Sweeps of one corner's log, with every group and S/D level present."""
    sweeps = cv.read_sweeps(log)
    expected = {group_name(variant, vx) for variant in VARIANTS for vx in GATE_VX}
    missing = sorted(expected - set(sweeps))
    if missing:
        raise ValueError(f"{log}: no C-V points for {', '.join(missing)}")
    unknown = sorted(set(sweeps) - expected)
    if unknown:
        raise ValueError(f"{log}: unexpected groups {', '.join(unknown)}")
    for group, sweep in sweeps.items():
        if sweep.vp.shape != SWEEP_VP.shape or np.any(np.abs(sweep.vp - SWEEP_VP) > 1e-6):
            raise ValueError(f"{log}: group {group} was not swept over Vp = 0.30 V to 0.90 V in 0.05 V steps")
    return sweeps


def run_corner(ngspice, folder, corner, header, netlist):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    return read_run(ngspice_run.batch(DECK, folder, "run.log", TIMEOUT, ngspice, where=f"ngspice at {corner}"))


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------


def slope(c_low, c_high):
    """Fall of C from the lowest to the highest S/D level, per V and per mean C.

    This stands in for a1 where C0, an extrapolation to V = 0, is far from
    every point of the sweep."""
    return (c_low - c_high) / ((c_low + c_high) / 2) / (HIGH_VP - LOW_VP)


def fit_rows(corner, sweeps):
    """One row of COLUMNS for every variant, gate voltage and group."""
    rows = []
    for variant in VARIANTS:
        for vx in GATE_VX:
            sweep = sweeps[group_name(variant, vx)]
            v = cv.gate_to_sd(vx, sweep.vp)
            low, high = sweep.index(LOW_VP), sweep.index(HIGH_VP)
            for group in GROUPS:
                c = sweep.total if group == "total" else getattr(sweep, group)
                c0, a1, a2 = cv.fit(v, c, order=2)
                c0_lin, a1_lin = cv.fit(v, c, order=1)
                rows.append({
                    "corner": corner, "variant": variant, "vx": vx, "group": group,
                    "c0_ff": c0, "a1_per_v": a1, "a2_per_v2": a2,
                    "c0_lin_ff": c0_lin, "a1_lin_per_v": a1_lin,
                    "c_03_ff": c[low], "c_09_ff": c[high],
                    "fall_pct": (c[low] - c[high]) / c[low] * 100,
                    "slope_per_v": slope(c[low], c[high]),
                })
    return rows


def write_fits(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["corner"], row["variant"], f"{row['vx']:.2f}", row["group"]]
                            + [f"{row[name]:.6g}" for name in NUMBERS])


def read_fits(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no fits at {path}")
    with path.open(newline="") as source:
        table = list(csv.reader(source))
    if not table or table[0] != COLUMNS:
        raise ValueError(f"{path}: the header is not {','.join(COLUMNS)}")

    rows = []
    for number, words in enumerate(table[1:], 2):
        where = f"{path}:{number}"
        if len(words) != len(COLUMNS):
            raise ValueError(f"{where}: {len(words)} columns, expected {len(COLUMNS)}")
        row = dict(zip(COLUMNS, words))
        if row["group"] not in GROUPS:
            raise ValueError(f"{where}: unknown group '{row['group']}'")
        for name in ["vx", *NUMBERS]:
            try:
                row[name] = float(row[name])
            except ValueError:
                raise ValueError(f"{where}: {name} '{row[name]}' is not a number") from None
            if not math.isfinite(row[name]):
                raise ValueError(f"{where}: {name} is not a finite number")
        rows.append(row)
    return rows


def laws(path, corner, variant, vx):
    """Fitted (C0 in fF, a1 in 1/V, a2 in 1/V^2) of C1a, C1b and C2, by group."""
    rows = read_fits(path)
    found = {}
    for group in ("c1a", "c1b", "c2"):
        matches = [row for row in rows if row["corner"] == corner and row["variant"] == variant
                   and abs(row["vx"] - vx) < 1e-6 and row["group"] == group]
        if len(matches) != 1:
            raise ValueError(f"{path}: {len(matches)} rows for {corner} {variant} {vx:.2f} V {group}, expected 1")
        row = matches[0]
        found[group] = (row["c0_ff"], row["a1_per_v"], row["a2_per_v2"])
    return found


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------


def table(rows):
    heads = ["corner", "variant", "vx", "group", "c0 fF", "a1 1/V", "a2 1/V2",
             "c0_lin fF", "a1_lin 1/V", "c(0.3) fF", "c(0.9) fF", "fall %", "slope 1/V"]
    lines = [heads]
    for row in rows:
        lines.append([row["corner"], row["variant"], f"{row['vx']:.2f}", row["group"],
                      f"{row['c0_ff']:.2f}", f"{row['a1_per_v']:+.4f}", f"{row['a2_per_v2']:+.4f}",
                      f"{row['c0_lin_ff']:.2f}", f"{row['a1_lin_per_v']:+.4f}",
                      f"{row['c_03_ff']:.2f}", f"{row['c_09_ff']:.2f}", f"{row['fall_pct']:.2f}",
                      f"{row['slope_per_v']:.4f}"])
    widths = [max(len(line[index]) for line in lines) for index in range(len(heads))]

    text, previous = [], None
    for line in lines:
        if previous is not None and line[:3] != previous[:3]:
            text.append("")
        cells = [word.ljust(width) if index < 4 else word.rjust(width)
                 for index, (word, width) in enumerate(zip(line, widths))]
        text.append("  ".join(cells).rstrip())
        previous = line
    return "\n".join(text)


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------


def study(folder, extracted=EXTRACTED):
    """Run every corner and write fits.csv. Returns the rows."""
    folder = Path(folder)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise ValueError("ngspice is not installed")
    if not DECK.is_file():
        raise ValueError(f"no deck at {DECK}")
    fits = folder / "fits.csv"
    fits.unlink(missing_ok=True)

    netlist = cells(extracted)
    headers = {corner: corner_header(corner) for corner in corners.CORNERS}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {corner: pool.submit(run_corner, ngspice, folder / corner, corner, headers[corner], netlist)
                for corner in corners.CORNERS}
        sweeps = {corner: run.result() for corner, run in runs.items()}

    rows = [row for corner in corners.CORNERS for row in fit_rows(corner, sweeps[corner])]
    write_fits(fits, rows)
    return rows


def main(argv):
    if not 1 <= len(argv) <= 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        rows = study(*argv)
    except (ValueError, OSError) as error:
        print(f"cvstudy: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    print(f"\nwrote {Path(argv[0]) / 'fits.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
