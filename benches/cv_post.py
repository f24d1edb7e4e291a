#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cv_post.py
# Figures of the cv bench from its log
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from coomcap.sim import cv  # noqa: E402

# group: (cell, gate voltage in V)
GROUPS = {
    "nvt":     ("moscap_nvt", 1.30),
    "lvt":     ("moscap_lvt", 1.30),
    "lvt_inv": ("moscap_lvt", 1.80),
    "stack":   ("moscap_stack_nvt", 1.30),
}
SWEEP_VP = np.round(np.arange(0.30, 0.90 + 1e-9, 0.05), 2)
MID_VP   = 0.60
GDS      = "build/gds/{cell}.gds"


def figures(log):
    sweeps = {}
    for group in GROUPS:
        sweep = cv.read_sweep(log, group)
        if sweep.vp.shape != SWEEP_VP.shape or np.any(np.abs(sweep.vp - SWEEP_VP) > 1e-6):
            raise ValueError(f"{log}: group {group} was not swept over Vp = 0.30 V to 0.90 V in 0.05 V steps")
        sweeps[group] = sweep

    found = {}
    for group, (cell, vx) in GROUPS.items():
        sweep = sweeps[group]
        v = cv.gate_to_sd(vx, sweep.vp)
        c0, a1 = cv.fit(v, sweep.total, order=1)
        found[f"a1_{group}_per_v"] = a1
        if group == "lvt_inv":
            continue

        _, _, a2 = cv.fit(v, sweep.total, order=2)
        mid = sweep.index(MID_VP)
        area = cv.cell_area_um2(GDS.format(cell=cell))
        found[f"split_error_{group}_pct"]   = cv.split_error_pct(sweep.c1a, sweep.c1b)
        found[f"density_{group}_ff_um2"]    = cv.density_ff_um2(sweep.total[mid], area)
        found[f"c0_{group}_ff"]             = c0
        found[f"a2_{group}_per_v2"]         = a2
        found[f"c1a_{group}_ff"]            = sweep.c1a[mid]
        found[f"c1b_{group}_ff"]            = sweep.c1b[mid]
        found[f"c2_{group}_ff"]             = sweep.c2[mid]
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        if not Path(folder).is_dir():
            raise ValueError(f"no run folder at {folder}")
        found = figures(Path(folder) / "run.log")
    except ValueError as error:
        print(f"cv_post: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
