# ----------------------------------------------------------------------------
# amplifier.py
# Least open-loop gain of the residue amplifier
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

LOW_V  = 0.28
HIGH_V = 0.92
STEP_V = 0.02
ROW    = re.compile(r"^\s*gainpoint\s+(\S+)\s+(\S+)\s*$")


def read_gains(log):
    """Output level in V and open-loop gain in dB from every gainpoint row."""
    log = Path(log)
    if not log.is_file():
        raise ValueError(f"no log at {log}")

    points = []
    for line in log.read_text(errors="replace").splitlines():
        if not line.lstrip().startswith("gainpoint"):
            continue
        match = ROW.match(line)
        if not match:
            raise ValueError(f"{log}: garbled gain row '{line.strip()}'")
        try:
            level, gain = float(match.group(1)), float(match.group(2))
        except ValueError:
            raise ValueError(f"{log}: garbled gain row '{line.strip()}'") from None
        if not (math.isfinite(level) and math.isfinite(gain)):
            raise ValueError(f"{log}: gain row is not finite '{line.strip()}'")
        points.append((level, gain))

    if not points:
        raise ValueError(f"{log}: no gain rows")
    return points


def check_levels(points, low=LOW_V, high=HIGH_V, step=STEP_V):
    """The rows must cover low to high in equal steps, each level once."""
    count = round((high - low) / step) + 1
    wanted = [low + index * step for index in range(count)]
    found = sorted(level for level, _ in points)
    if len(found) != count or any(abs(a - b) > 1e-6 for a, b in zip(found, wanted)):
        raise ValueError(f"gain rows do not cover {low} V to {high} V in {step} V steps")


def gain_at(points, level):
    for found, gain in points:
        if abs(found - level) < 1e-6:
            return gain
    raise ValueError(f"no gain row at {level} V")


def figures(log):
    points = read_gains(log)
    check_levels(points)
    return {
        "gain_db":     min(gain for _, gain in points),
        "gain_028_db": gain_at(points, LOW_V),
        "gain_092_db": gain_at(points, HIGH_V),
    }

