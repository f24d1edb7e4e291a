# ----------------------------------------------------------------------------
# corners.py
# Signed-off corners for the study decks
# ----------------------------------------------------------------------------

import os
from pathlib import Path

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# name: (model section, temperature in C, VDD in V)
CORNERS = {
    "tt":      ("tt",  27,  1.500),
    "ss_hot":  ("ss",  85,  1.425),
    "ff_cold": ("ff", -40,  1.575),
}


def library():
    """The kit's combined model library under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise ValueError(f"no model library at {path}")
    return path


def header(corner, path=None):
    """Model section, temperature and supply of one corner, as SPICE lines."""
    if corner not in CORNERS:
        raise ValueError(f"no corner called {corner}")
    section, temperature, vdd = CORNERS[corner]
    return f".lib {path or library()} {section}\n.temp {temperature}\n.param vdd = {vdd:.3f}\n"
