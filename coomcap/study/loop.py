# ----------------------------------------------------------------------------
# loop.py
# Behavioural cyclic conversion loop in the charge domain
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field, replace

import numpy as np

LSB_SPAN   = 0.6          # V, VRL to VRH
BITS       = 9
DECISIONS  = 12
NEWTON     = 12
TOLERANCE  = 1e-9         # fC left unheld at the summing node
BISECTIONS = 80
BRACKET    = 3.0          # V, search span of the summing node either way


def _finite(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not a finite number")
    return float(value)


# ----------------------------------------------------------------------------
# Capacitor law
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Law:
    """C(V) = C0 (1 + a1 V + a2 V^2) in fF, V from gate to S/D as in Equation (1).

    A fitted law holds only over the voltages that it was fitted on. Outside
    low and high the capacitance stays at its value at the nearer edge,
    because a polynomial carried far past its data can turn negative."""

    c0:   float
    a1:   float = 0.0
    a2:   float = 0.0
    low:  float = -math.inf
    high: float = math.inf

    def __post_init__(self):
        for name in ("c0", "a1", "a2"):
            _finite(name, getattr(self, name))
        if self.c0 <= 0:
            raise ValueError(f"C0 = {self.c0} fF is not positive")
        if not self.low < self.high:
            raise ValueError(f"the span {self.low} V to {self.high} V of the law is empty")
        for edge in (self.low, self.high):
            if math.isfinite(edge) and self._polynomial(edge) <= 0:
                raise ValueError(f"the law's capacitance is not positive at {edge} V")

    def _polynomial(self, v):
        return self.c0 * (1 + self.a1 * v + self.a2 * v * v)

    def _integral(self, v):
        return self.c0 * (v + self.a1 * v * v / 2 + self.a2 * v * v * v / 3)

    def capacitance(self, v):
        return self._polynomial(np.clip(np.asarray(v, dtype=float), self.low, self.high))

    def charge(self, v):
        """Gate charge in fC, the integral of C from 0 to V as in Equation (2)."""
        v = np.asarray(v, dtype=float)
        inside = np.clip(v, self.low, self.high)
        return self._integral(inside) + self._polynomial(inside) * (v - inside)

    def scaled(self, factor):
        return replace(self, c0=self.c0 * _finite("factor", factor))

    def plus(self, other):
        """Two capacitors in parallel, exact for laws of the same shape and span."""
        total = self.c0 + other.c0
        return Law(total,
                   (self.c0 * self.a1 + other.c0 * other.a1) / total,
                   (self.c0 * self.a2 + other.c0 * other.a2) / total,
                   max(self.low, other.low), min(self.high, other.high))


@dataclass(frozen=True)
class Level:
    """Gate charge of C1 (fC) with its gate at VX, and its capacitance (fF) there."""

    charge:      float
    capacitance: float

    def __post_init__(self):
        _finite("charge", self.charge)
        if _finite("capacitance", self.capacitance) <= 0:
            raise ValueError(f"level capacitance {self.capacitance} fF is not positive")


def level(halves, vx):
    """The level of C1 halves given as (law, S/D voltage) pairs."""
    charge = sum(float(law.charge(vx - vp)) for law, vp in halves)
    capacitance = sum(float(law.capacitance(vx - vp)) for law, vp in halves)
    return Level(charge, capacitance)


def split_levels(c1a, c1b, vx, vrh=0.9, vrl=0.3):
    """DAC levels for D = 0, 1, 2 with the mid-point formed by the two halves."""
    return (level([(c1a, vrl), (c1b, vrl)], vx),
            level([(c1a, vrh), (c1b, vrl)], vx),
            level([(c1a, vrh), (c1b, vrh)], vx))


def merged_levels(c1, vx, vrh=0.9, vrl=0.3, vmid=0.6):
    """DAC levels with C1 in one piece and D = 1 taken from an external mid-point."""
    return (level([(c1, vrl)], vx), level([(c1, vmid)], vx), level([(c1, vrh)], vx))


# ----------------------------------------------------------------------------
# Amplifier and comparators
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Amplifier:
    """Inverting amplifier: VOUT = clip(VMID - gain (X - VX - offset)).

    A measured DC transfer replaces the straight line with points of
    (X - VX, VOUT), which must fall strictly as X rises."""

    gain:   float = 1e9
    vmid:   float = 0.6
    low:    float = 0.1
    high:   float = 1.4
    offset: float = 0.0
    table:  tuple = None

    def __post_init__(self):
        for name in ("gain", "vmid", "low", "high", "offset"):
            _finite(name, getattr(self, name))
        if self.gain <= 0:
            raise ValueError(f"amplifier gain {self.gain} is not positive")
        if not self.low < self.high:
            raise ValueError(f"clip levels {self.low} V and {self.high} V are not in order")
        if self.table is not None:
            dx, vout = (np.asarray(part, dtype=float) for part in self.table)
            if dx.shape != vout.shape or dx.ndim != 1 or dx.size < 2:
                raise ValueError("the amplifier table needs two equal rows of two points or more")
            if not (np.all(np.isfinite(dx)) and np.all(np.isfinite(vout))):
                raise ValueError("the amplifier table holds a value that is not finite")
            if np.any(np.diff(dx) <= 0) or np.any(np.diff(vout) >= 0):
                raise ValueError("the amplifier table must rise in X and fall in VOUT")

    def output(self, dx):
        """VOUT for the summing node at VX + dx."""
        if self.table is None:
            vout = self.vmid - self.gain * (dx - self.offset)
        else:
            points, values = self.table
            vout = np.interp(dx - self.offset, points, values)
        return np.clip(vout, self.low, self.high)


@dataclass(frozen=True)
class Comparators:
    low:  float = 0.525
    high: float = 0.675

    def __post_init__(self):
        _finite("low", self.low)
        _finite("high", self.high)
        if not self.low < self.high:
            raise ValueError(f"trip points {self.low} V and {self.high} V are not in order")

    def decide(self, vout):
        vout = np.asarray(vout, dtype=float)
        return (vout > self.low).astype(np.int8) + (vout > self.high).astype(np.int8)


# ----------------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------------


def ideal_decode(decisions, bits=BITS):
    """Ideal weights, the sum rounded once to the given number of bits."""
    decisions = np.asarray(decisions)
    weights = 2.0 ** (bits - np.arange(1, decisions.shape[1] + 1))
    value = 2 ** (bits - 1) + (decisions.astype(float) - 1) @ weights
    return np.clip(np.floor(value + 0.5), 0, 2 ** bits - 1).astype(int)


@dataclass(frozen=True)
class Column:
    """Everything that sets a conversion, with no level or trip point assumed."""

    c1a:         Law
    c1b:         Law
    c2:          Law
    dac:         tuple
    mid:         Level
    comparators: Comparators
    amplifier:   Amplifier
    vx:          float = 1.30
    parasitic:   float = 0.0
    decisions:   int = DECISIONS
    decode:      object = field(default=ideal_decode, compare=False)

    def __post_init__(self):
        for name in ("c1a", "c1b", "c2"):
            if not isinstance(getattr(self, name), Law):
                raise ValueError(f"{name} is not a capacitor law")
        if len(self.dac) != 3 or not all(isinstance(one, Level) for one in self.dac):
            raise ValueError("the DAC needs three levels, for D = 0, 1 and 2")
        if not isinstance(self.mid, Level):
            raise ValueError("the sampled mid-point is not a level")
        _finite("vx", self.vx)
        if _finite("parasitic", self.parasitic) < 0:
            raise ValueError(f"parasitic {self.parasitic} fF is negative")
        if not (isinstance(self.decisions, int) and self.decisions >= 2):
            raise ValueError(f"{self.decisions} decisions: at least 2 are needed")

    # Charge at the summing node

    def _settle(self, total, law, charge, capacitance):
        """Summing-node deviation dx and output that hold the given charge.

        The node holds charge + capacitance dx on its fixed side, law on the
        side that follows VOUT, and the parasitic to ground. That charge rises
        strictly with X because the output falls as X rises, so one root exists.
        Newton's method finds it on a straight-line amplifier, first inside
        the clip levels and then with the output clipped, and bisection takes
        every point that Newton leaves unsettled."""
        total, charge, capacitance = np.broadcast_arrays(
            np.asarray(total, dtype=float), np.asarray(charge, dtype=float),
            np.asarray(capacitance, dtype=float))
        amplifier, vx, parasitic = self.amplifier, self.vx, self.parasitic

        def held(dx, vout):
            return charge + capacitance * dx + law.charge(vx + dx - vout) + parasitic * (vx + dx) - total

        if amplifier.table is None:
            gain = amplifier.gain

            # output inside the clip levels
            vout = np.full(total.shape, amplifier.vmid)
            for _ in range(NEWTON):
                dx = amplifier.offset - (vout - amplifier.vmid) / gain
                slope = -(capacitance + parasitic) / gain - law.capacitance(vx + dx - vout) * (1 + 1 / gain)
                vout = vout - held(dx, vout) / slope
            clipped = np.clip(vout, amplifier.low, amplifier.high)
            dx = np.where(clipped == vout, amplifier.offset - (vout - amplifier.vmid) / gain, 0.0)

            # output at a clip level
            for _ in range(NEWTON):
                slope = capacitance + law.capacitance(vx + dx - clipped) + parasitic
                step = np.where(clipped == vout, 0.0, held(dx, clipped) / slope)
                dx = dx - step
            vout = amplifier.output(dx)
            unsettled = ~(np.abs(held(dx, vout)) <= TOLERANCE)
        else:
            dx = np.zeros(total.shape)
            unsettled = np.ones(total.shape, dtype=bool)

        if np.any(unsettled):
            pick = np.flatnonzero(unsettled)
            part = lambda d: (charge[pick] + capacitance[pick] * d + parasitic * (vx + d) - total[pick]
                              + law.charge(vx + d - amplifier.output(d)))
            low, high = np.full(pick.size, -BRACKET), np.full(pick.size, BRACKET)
            if np.any(part(low) > 0) or np.any(part(high) < 0):
                raise ValueError("the summing node leaves its search span, so the charge cannot be held")
            for _ in range(BISECTIONS):
                middle = (low + high) / 2
                above = part(middle) > 0
                high = np.where(above, middle, high)
                low = np.where(above, low, middle)
            dx = dx.copy()
            dx[pick] = (low + high) / 2
        return dx, amplifier.output(dx)

    def hold(self, vin):
        """S0 then H: the first residue, with C1 and C2 both on VOUT."""
        vin = np.asarray(vin, dtype=float)
        total = self.mid.charge + self.c2.charge(self.vx - vin) + self.parasitic * self.vx
        both = self.c1a.plus(self.c1b).plus(self.c2)
        return self._settle(total, both, 0.0, 0.0)

    def amplify(self, dx, vout, decision):
        """S then A: C1 samples VOUT with T1 at VX, then takes the DAC level."""
        c1 = self.c1a.plus(self.c1b)
        total = (self.c2.charge(self.vx + dx - vout) + self.parasitic * (self.vx + dx)
                 + c1.charge(self.vx - vout))
        charges = np.array([one.charge for one in self.dac])[decision]
        caps = np.array([one.capacitance for one in self.dac])[decision]
        return self._settle(total, self.c2, charges, caps)

    # Conversion

    def residues(self, vin):
        """Decisions and the output held at each decision, one row per input."""
        dx, vout = self.hold(np.atleast_1d(vin))
        decisions = np.empty((vout.size, self.decisions), dtype=np.int8)
        outputs = np.empty((vout.size, self.decisions))
        for k in range(self.decisions):
            outputs[:, k] = vout
            decisions[:, k] = self.comparators.decide(vout)
            if k + 1 < self.decisions:
                dx, vout = self.amplify(dx, vout, decisions[:, k])
        return decisions, outputs

    def convert(self, vin):
        decisions, _ = self.residues(vin)
        return np.asarray(self.decode(decisions))


# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------


def build(c1a, c1b, c2, vx=1.30, merged=False, vrh=0.9, vrl=0.3, vmid=0.6,
          comparators=None, amplifier=None, parasitic=0.0, decode=ideal_decode):
    """A column with split halves, or with the halves merged and an external mid-point."""
    if merged:
        dac = merged_levels(c1a.plus(c1b), vx, vrh, vrl, vmid)
    else:
        dac = split_levels(c1a, c1b, vx, vrh, vrl)
    return Column(c1a, c1b, c2, dac, dac[1],
                  comparators or Comparators(), amplifier or Amplifier(), vx, parasitic,
                  decode=decode)


def ideal(c0=125.0, vx=1.30, **options):
    """C1a = C1b = C2/2 with no voltage coefficient."""
    half = Law(c0)
    return build(half, half, Law(2 * c0), vx, **options)
