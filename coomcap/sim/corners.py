# ----------------------------------------------------------------------------
# corners.py
# Signed-off corners for the study decks
# ----------------------------------------------------------------------------

import os
from pathlib import Path

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# name: (model section, temperature in C, VDD in V, resistor and capacitor corner)
CORNERS = {
    "tt":      ("tt",  27,  1.500, "nom"),
    "ss_hot":  ("ss",  85,  1.425, "high"),
    "ff_cold": ("ff", -40,  1.575, "low"),
}

# the kit's names of each resistor and capacitor corner in its two file sets
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def library():
    """The kit's combined model library under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise ValueError(f"no model library at {path}")
    return path


def section(path, name):
    """The lines of one .lib section of the combined library, its .lib and .endl left out."""
    lines = Path(path).read_text().splitlines()
    try:
        start = lines.index(f".lib {name}")
        end = lines.index(f".endl {name}", start)
    except ValueError:
        raise ValueError(f"{path} has no complete section {name}") from None
    return lines[start + 1:end]


def header(corner, path=None):
    """Models, temperature and supply of one corner, as SPICE lines.

    The kit's section of the corner's process holds nominal resistors and
    capacitors, so its res and cap files are swapped for the corner's, as
    the sign-off does, and each include is given its full path.
    """
    if corner not in CORNERS:
        raise ValueError(f"no corner called {corner}")
    process, temperature, vdd, rescap = CORNERS[corner]
    path = Path(path or library())
    swaps = {
        "parameters_res_nom.spice":              f"parameters_res_{rescap}.spice",
        "parameters_cap_nom.spice":              f"parameters_cap_{rescap}.spice",
        "res_typical__cap_typical.spice":        f"res_{RESCAP[rescap]}__cap_{RESCAP[rescap]}.spice",
        "res_typical__cap_typical__lin.spice":   f"res_{RESCAP[rescap]}__cap_{RESCAP[rescap]}__lin.spice",
    }

    lines, swapped = [], set()
    for line in section(path, process):
        words = line.split()
        if words[:1] == [".include"] and len(words) == 2:
            folder, name = Path(words[1]).parent, Path(words[1]).name
            if name in swaps:
                swapped.add(name)
                name = swaps[name]
            line = f".include {path.parent / folder / name}"
        lines.append(line)
    missing = sorted(set(swaps) - swapped)
    if missing:
        raise ValueError(f"section {process} of {path} does not include {', '.join(missing)}")
    return "\n".join([*lines, f".temp {temperature}", f".param vdd = {vdd:.3f}"]) + "\n"
