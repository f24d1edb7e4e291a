# ----------------------------------------------------------------------------
# equation3.py
# Reference levels of Equation (3) and predicted residues
# ----------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

from . import aphase, cvstudy, loop, rampstudy

DECISIONS = (0, 1, 2)


def _check(a1, *voltages):
    for value in (a1, *voltages):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{value!r} is not a finite number")


def q(v, a1):
    """Charge per C0 for V from gate to S/D, Equation (2) from 0 to V."""
    return v + a1 * v * v / 2


def levels(a1, vh, vl, printed=False):
    """The three levels of Equation (3) for gate-to-S/D voltages vh and vl.

    The mid-point term is a1 (vh^2 + vl^2)/4 when Equation (2) is
    integrated over the two halves, and /2 as the reference prints it."""
    _check(a1, vh, vl)
    divisor = 2 if printed else 4
    return (q(vl, a1), (vh + vl) / 2 + a1 * (vh * vh + vl * vl) / divisor, q(vh, a1))


def residue(v0, decision, a1, ratio, vx, vrh=0.9, vrl=0.3, printed=False):
    """VOUT after one A phase from v0, with C1/C2 = ratio and one a1 for both.

    Charge balance at the summing node held at VX gives
    q(V1) = q(V0) + ratio (q(V0) - level), V = VX - S/D voltage."""
    _check(a1, v0, ratio, vx, vrh, vrl)
    if decision not in DECISIONS:
        raise ValueError(f"decision {decision} is not 0, 1 or 2")
    if not ratio > 0:
        raise ValueError(f"C1/C2 = {ratio} is not positive")
    level = levels(a1, vx - vrh, vx - vrl, printed)[decision]
    v0_gate = vx - v0
    target = q(v0_gate, a1) + ratio * (q(v0_gate, a1) - level)
    if a1 == 0:
        return vx - target
    root = (-1 + math.sqrt(1 + 2 * a1 * target)) / a1
    return vx - root


def loop_residue(column, v0, decision):
    """VOUT after one A phase of the behavioural loop from v0, X reset to VX."""
    _, vout = column.amplify(np.zeros(1), np.array([float(v0)]), np.array([decision]))
    return float(vout[0])


# ----------------------------------------------------------------------------
# Comparison with the A-phase bench
# ----------------------------------------------------------------------------


def first_order(rows, corner, variant, vx):
    """a1 of C1 + C2 and the ratio C1/C2 of the order-1 fits."""
    found = {row["group"]: row for row in rows if row["corner"] == corner and row["variant"] == variant
             and abs(row["vx"] - vx) < 1e-6}
    absent = [group for group in ("c1a", "c1b", "c2", "total") if group not in found]
    if absent:
        raise ValueError(f"no fit of {', '.join(absent)} at {corner}, {variant}, VX = {vx:.2f} V")
    ratio = (found["c1a"]["c0_lin_ff"] + found["c1b"]["c0_lin_ff"]) / found["c2"]["c0_lin_ff"]
    return found["total"]["a1_lin_per_v"], ratio


def compare(fits, results, variant, vx):
    """One row for each bench point: simulated and predicted residues in V."""
    rows = cvstudy.read_fits(fits)
    table = []
    for corner in dict.fromkeys(result.corner for result in results):
        a1, ratio = first_order(rows, corner, variant, vx)
        column = loop.build(*rampstudy.read_laws(fits, corner, variant, vx), vx)
        simulated = {(r.switches, r.d, round(r.v0, 6)): r.vout_v for r in results if r.corner == corner}
        for (switches, decision, v0) in sorted(simulated):
            if switches != "ideal":
                continue
            real = simulated.get(("real", decision, v0))
            if real is None:
                raise ValueError(f"no real-switch run at {corner}, D = {decision}, v0 = {v0} V")
            vdac = (0.3, 0.6, 0.9)[decision]
            table.append({
                "corner": corner, "d": decision, "v0": v0,
                "real": real, "ideal": simulated[("ideal", decision, v0)],
                "linear": 2 * v0 - vdac,
                "integrated": residue(v0, decision, a1, ratio, vx),
                "printed": residue(v0, decision, a1, ratio, vx, printed=True),
                "loop": loop_residue(column, v0, decision),
                "a1": a1, "ratio": ratio,
            })
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coomcap.study.equation3")
    parser.add_argument("--fits", required=True)
    parser.add_argument("--residues", required=True)
    parser.add_argument("--vx", type=float, required=True)
    parser.add_argument("--variant", default="nvt_gnd")
    args = parser.parse_args(argv)
    try:
        table = compare(args.fits, aphase.read_csv(args.residues), args.variant, args.vx)
    except ValueError as error:
        print(f"equation3: {error}", file=sys.stderr)
        return 1

    print("Levels of Equation (3) per C0 in V, for V from gate to S/D")
    print(f"{'corner':<8} {'a1 1/V':>7} {'D = 0':>8} {'D = 1':>8} {'printed':>8} {'D = 2':>8}")
    for corner in dict.fromkeys(row["corner"] for row in table):
        a1 = next(row["a1"] for row in table if row["corner"] == corner)
        at_vrl, mid, at_vrh = levels(a1, args.vx - 0.9, args.vx - 0.3)
        printed = levels(a1, args.vx - 0.9, args.vx - 0.3, printed=True)[1]
        print(f"{corner:<8} {a1:7.4f} {at_vrl:8.5f} {mid:8.5f} {printed:8.5f} {at_vrh:8.5f}")
    print()

    print("Residue after one A phase in V, and each prediction's error against the ideal-switch run in mV")
    print(f"{'corner':<8} {'D':>1} {'v0':>5} {'a1 1/V':>7} {'C1/C2':>6} {'real':>9} {'ideal':>9} "
          f"{'linear':>7} {'eq3 /4':>7} {'eq3 /2':>7} {'loop':>7} {'inject':>7}")
    for row in table:
        error = {name: (row[name] - row["ideal"]) * 1000 for name in ("linear", "integrated", "printed", "loop")}
        print(f"{row['corner']:<8} {row['d']:>1} {row['v0']:5.2f} {row['a1']:7.4f} {row['ratio']:6.4f} "
              f"{row['real']:9.6f} {row['ideal']:9.6f} {error['linear']:+7.2f} {error['integrated']:+7.2f} "
              f"{error['printed']:+7.2f} {error['loop']:+7.2f} {(row['real'] - row['ideal']) * 1000:+7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
