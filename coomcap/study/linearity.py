# ----------------------------------------------------------------------------
# linearity.py
# DNL, INL and missing codes by code transitions
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

REFINEMENTS = 48
MIN_CODES   = 3


@dataclass
class Linearity:
    """Transitions T(k) in V for codes first..last, and what follows from them."""

    first:       int
    transitions: np.ndarray
    lsb:         float

    @property
    def last(self):
        return self.first + self.transitions.size

    @property
    def codes(self):
        """Codes whose width is judged: every code between the two end codes."""
        return np.arange(self.first + 1, self.last)

    @property
    def widths(self):
        return np.diff(self.transitions)

    @property
    def dnl(self):
        return self.widths / self.lsb - 1

    @property
    def inl(self):
        """INL at each transition, against the line through the given LSB from the first."""
        steps = np.arange(self.transitions.size)
        line = self.transitions[0] + steps * self.lsb
        return (self.transitions - line) / self.lsb

    @property
    def missing(self):
        return int(np.count_nonzero(self.widths <= 1e-12))

    def worst(self, figure):
        """The code and value of largest magnitude; the first code wins a tie."""
        values = getattr(self, figure)
        codes = self.codes if figure == "dnl" else np.arange(self.first + 1, self.last + 1)
        index = int(np.argmax(np.abs(values)))
        return int(codes[index]), float(values[index])


def transitions(vin, codes, convert=None, lsb=None, refinements=REFINEMENTS):
    """Code transitions of a rising ramp.

    T(k) is the input at which the code first reaches k, for every k above
    the code of the first ramp point. It lies between two ramp points, and
    convert, when given, narrows it there by bisection, so a code narrower
    than the ramp step is still found. A missing code has T(k + 1) = T(k).
    The LSB is the mean width of the judged codes unless one is given."""
    vin = np.asarray(vin, dtype=float)
    codes = np.asarray(codes)
    if vin.ndim != 1 or vin.shape != codes.shape:
        raise ValueError("the ramp and its codes differ in length")
    if vin.size < 2:
        raise ValueError("the ramp has fewer than two points")
    if not np.all(np.isfinite(vin)) or np.any(np.diff(vin) <= 0):
        raise ValueError("the ramp does not rise strictly")
    if not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("the codes are not integers")
    first, last = int(codes[0]), int(codes.max())
    if last - first < MIN_CODES:
        raise ValueError(f"the ramp reaches codes {first} to {last}, too few to judge")

    reached = np.maximum.accumulate(codes)
    points = _refine(vin, reached, np.arange(first + 1, last + 1), convert, refinements)

    if lsb is None:
        lsb = (points[-1] - points[0]) / (points.size - 1)
    if not (np.isfinite(lsb) and lsb > 0):
        raise ValueError(f"LSB of {lsb} V is not positive")
    return Linearity(first, points, float(lsb))


def missing(vin, codes, convert, refinements=REFINEMENTS):
    """Count of codes between the end codes that no input produces.

    Only codes absent from the ramp are searched, because a code that a ramp
    point shows is reached."""
    vin = np.asarray(vin, dtype=float)
    codes = np.asarray(codes)
    transitions(vin, codes, lsb=1.0)
    first, last = int(codes[0]), int(codes.max())
    absent = np.setdiff1d(np.arange(first + 1, last), codes)
    if absent.size == 0:
        return 0
    reached = np.maximum.accumulate(codes)
    into = _refine(vin, reached, absent, convert, refinements)
    out = _refine(vin, reached, absent + 1, convert, refinements)
    return int(np.count_nonzero(out - into <= 1e-12))


def _refine(vin, reached, targets, convert, refinements):
    """Input at which the running code first reaches each target."""
    after = np.searchsorted(reached, targets, side="left")
    low, high = vin[after - 1].copy(), vin[after].copy()
    if convert is not None:
        for _ in range(refinements):
            middle = (low + high) / 2
            above = np.asarray(convert(middle)) >= targets
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
    return (low + high) / 2


def ramp(start, stop, step):
    """A rising ramp from start to stop, both included."""
    if not step > 0 or not stop > start:
        raise ValueError(f"a ramp from {start} V to {stop} V in steps of {step} V does not rise")
    count = int(np.floor((stop - start) / step + 1e-9)) + 1
    return start + step * np.arange(count)
