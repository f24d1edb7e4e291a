# ----------------------------------------------------------------------------
# cv.py
# C-V points, voltage coefficients and density of MOS capacitors
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy as np

TAG = "cvpoint"
MIN_POINTS = 5


@dataclass
class Sweep:
    """One group's C-V points: S/D voltage in V, capacitances in fF."""

    vp:  np.ndarray
    c1a: np.ndarray
    c1b: np.ndarray
    c2:  np.ndarray

    @property
    def total(self):
        return self.c1a + self.c1b + self.c2

    def index(self, vp, tolerance=1e-6):
        found = np.flatnonzero(np.abs(self.vp - vp) < tolerance)
        if found.size != 1:
            raise ValueError(f"the sweep has no single point at Vp = {vp:g} V")
        return int(found[0])


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------


def read_number(word, where):
    """A finite float read from a word, or ValueError naming where it stood."""
    try:
        value = float(word)
    except ValueError:
        raise ValueError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: '{word}' is not a finite number")
    return value


def _check_sweep(v, c, where):
    v, c = np.asarray(v, dtype=float), np.asarray(c, dtype=float)
    if v.shape != c.shape or v.ndim != 1:
        raise ValueError(f"{where}: voltages and capacitances differ in length")
    if v.size < MIN_POINTS:
        raise ValueError(f"{where}: {v.size} points, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(c))):
        raise ValueError(f"{where}: the sweep holds a value that is not finite")
    steps = np.diff(v)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError(f"{where}: the sweep is not strictly monotonic in voltage")
    if np.any(c <= 0):
        raise ValueError(f"{where}: a capacitance is not positive")
    return v, c


def read_sweeps(path):
    """Every group in a log, from lines 'cvpoint GROUP VP C1A C1B C2' (fF)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no C-V data at {path}")
    rows = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0] != TAG:
            continue
        where = f"{path}:{number}"
        if len(words) != 6:
            raise ValueError(f"{where}: expected '{TAG} GROUP VP C1A C1B C2', got '{line.strip()}'")
        rows.setdefault(words[1], []).append([read_number(word, where) for word in words[2:]])

    sweeps = {}
    for group, points in rows.items():
        vp, c1a, c1b, c2 = np.array(points).T
        for c in (c1a, c1b, c2):
            _check_sweep(vp, c, f"{path}, group {group}")
        sweeps[group] = Sweep(vp, c1a, c1b, c2)
    return sweeps


def read_sweep(path, group):
    sweeps = read_sweeps(path)
    if group not in sweeps:
        raise ValueError(f"{path} holds no C-V section for group {group}")
    return sweeps[group]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


def gate_to_sd(vx, vp):
    """Voltage from gate to S/D, as in Equation (1) of the reference paper."""
    return vx - np.asarray(vp, dtype=float)


def fit(v, c, order=1):
    """Least-squares C(V) = C0(1 + a1 V + a2 V^2). Returns (C0, a1) or (C0, a1, a2)."""
    if order not in (1, 2):
        raise ValueError(f"fit order {order}: only 1 and 2 are supported")
    v, c = _check_sweep(v, c, "fit")
    coefficients = np.polyfit(v, c, order)[::-1]
    c0 = coefficients[0]

    # C0 is an extrapolation to V = 0, and a device that leaves inversion
    # inside the sweep can give a negative one. Only a zero C0 is refused.
    if c0 == 0:
        raise ValueError("fit: C0 is zero, so no coefficient is defined")
    return (c0, *(coefficients[1:] / c0))


def split_error_pct(c1a, c1b):
    """Largest |C1a - C1b| over the points, in percent of their mean."""
    c1a, c1b = np.atleast_1d(np.asarray(c1a, dtype=float)), np.atleast_1d(np.asarray(c1b, dtype=float))
    if c1a.shape != c1b.shape or c1a.size == 0:
        raise ValueError("split error: C1a and C1b differ in length")
    if not (np.all(np.isfinite(c1a)) and np.all(np.isfinite(c1b))) or np.any(c1a <= 0) or np.any(c1b <= 0):
        raise ValueError("split error: a capacitance is not positive")
    return float(np.max(np.abs(c1a - c1b) / ((c1a + c1b) / 2)) * 100)


def density_ff_um2(c_total_ff, area_um2):
    if not (math.isfinite(c_total_ff) and c_total_ff > 0):
        raise ValueError(f"density: capacitance {c_total_ff} fF is not positive")
    if not (math.isfinite(area_um2) and area_um2 > 0):
        raise ValueError(f"density: area {area_um2} um2 is not positive")
    return c_total_ff / area_um2


def cell_area_um2(path):
    """Area of the top cell's bounding box in a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no layout at {path}")
    layout = kdb.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty() or box.area() <= 0:
        raise ValueError(f"{path} has an empty top cell")
    return box.width() * box.height()
