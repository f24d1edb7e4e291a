# ----------------------------------------------------------------------------
# equation3.py
# Reference levels of Equation (3) and predicted residues
# ----------------------------------------------------------------------------

import math

import numpy as np

from coomcap import loop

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
