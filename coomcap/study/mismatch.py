# ----------------------------------------------------------------------------
# mismatch.py
# Capacitance error per unit for Monte Carlo samples
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from ..pdk import spice
from .loop import Law

# The kit's oxide-thickness mismatch constant for the 3.3 V oxide, which its
# own Monte Carlo leaves unused. Its threshold mismatch barely moves a
# capacitor held in inversion, so the error is drawn here instead.
SIGMA_PCT_UM = 0.58
GROUPS       = ("C1a", "C1b", "C2")


@dataclass(frozen=True)
class Units:
    """Unit count of each group and the gate area W L of one unit in um2."""

    counts: dict
    area:   float

    def __post_init__(self):
        if set(self.counts) != set(GROUPS) or any(
                not isinstance(count, int) or count < 1 for count in self.counts.values()):
            raise ValueError(f"unit counts {self.counts} do not give C1a, C1b and C2 one unit or more")
        if not (math.isfinite(self.area) and self.area > 0):
            raise ValueError(f"unit area {self.area} um2 is not positive")

    @property
    def sigma(self):
        """Relative sigma of one unit's capacitance."""
        return SIGMA_PCT_UM / 100 / math.sqrt(self.area)


def units(path, cell):
    """Units of an array from its schematic, instances XC1a_*, XC1b_* and XC2_*."""
    subckt = spice.read(path).get(cell)
    if subckt is None:
        raise ValueError(f"{path} has no subcircuit {cell}")
    counts, areas = {}, set()
    for instance in subckt.instances:
        group = instance.name[1:].rsplit("_", 1)[0]
        if group not in GROUPS:
            continue
        try:
            area = instance.params["w"] * instance.params["l"] * instance.params.get("m", 1)
        except KeyError:
            raise ValueError(f"{path}: {instance.name} has no W or L") from None
        counts[group] = counts.get(group, 0) + 1
        areas.add(round(area, 9))
    if len(areas) != 1:
        raise ValueError(f"{path}: the units of {cell} differ in size, {sorted(areas)} um2")
    return Units(counts, areas.pop())


def draw(laws, units, rng):
    """One sample: each group's C0 moved by the mean error of its own units."""
    drawn = []
    for group, law in zip(GROUPS, laws):
        if not isinstance(law, Law):
            raise ValueError(f"{group} is not a capacitor law")
        errors = rng.normal(0.0, units.sigma, units.counts[group])
        drawn.append(law.scaled(1 + float(np.mean(errors))))
    return tuple(drawn)
