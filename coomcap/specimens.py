# ----------------------------------------------------------------------------
# specimens.py
# Specimen cells of the primitive library, sized from schematics
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

from . import spice
from .moscap import DUMMY, Group, moscap_array

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "schematics"
KIT_PREFIX = "sky130_fd_pr__"

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Seven rows of three units, top row first, around one spare unit in the
# middle. C1a, C1b and C2 share one centroid, and a half turn maps C1a onto
# C1b, which the array's wiring follows, so both halves see the same
# parasitics.
SPLIT_PATTERN = [
    "ABF",
    "FFF",
    "BFA",
    "ADB",
    "BFA",
    "FFF",
    "FAB",
]

# schematic instance prefix: group name and pattern letter
GROUPS = {
    "XC1a_": ("C1a", "A"),
    "XC1b_": ("C1b", "B"),
    "XC2_":  ("C2", "F"),
}
DUMMY_INSTANCE = "XDUMMY"

# ----------------------------------------------------------------------------
# MOS-capacitor arrays
# ----------------------------------------------------------------------------


def unit_sizes(subckt):
    """Unit W, L, fingers and model shared by every capacitor unit of a schematic."""
    sizes = set()
    for instance in subckt.instances:
        if instance.name == DUMMY_INSTANCE:
            continue
        missing = [key for key in ("w", "l", "m") if key not in instance.params]
        if missing:
            raise ValueError(f"{subckt.name}: {instance.name} gives no {', '.join(missing)}")
        params = instance.params
        sizes.add((instance.model, params["w"], params["l"], params["m"]))
    if len(sizes) != 1:
        raise ValueError(f"{subckt.name}: every unit must have one size, found {sorted(sizes)}")
    model, w, l, fingers = sizes.pop()
    if not model.startswith(KIT_PREFIX):
        raise ValueError(f"{subckt.name}: {model} is not a device of the kit")
    if fingers != int(fingers):
        raise ValueError(f"{subckt.name}: m = {fingers} is not a whole number of fingers")
    return model[len(KIT_PREFIX):], w, l, int(fingers)


def groups_of(subckt, ground="VSS"):
    """The capacitor groups of a schematic, by instance name."""
    found = {}
    for instance in subckt.instances:
        if instance.name == DUMMY_INSTANCE:
            continue
        prefix = next((key for key in GROUPS if instance.name.startswith(key)), None)
        if prefix is None or not re.fullmatch(r"\d+", instance.name[len(prefix):]):
            raise ValueError(f"{subckt.name}: {instance.name} belongs to no capacitor group")
        drain, gate, source, body = instance.nets
        if drain != source:
            raise ValueError(f"{subckt.name}: {instance.name} must have source and drain tied")
        if body != ground:
            raise ValueError(f"{subckt.name}: {instance.name} must have its body on {ground}")
        name, letter = GROUPS[prefix]
        seen = found.setdefault(name, [letter, gate, drain, 0])
        if (seen[1], seen[2]) != (gate, drain):
            raise ValueError(f"{subckt.name}: the units of {name} do not share one gate and one S/D net")
        seen[3] += 1
    return [Group(name, letter, gate, plate, units) for name, (letter, gate, plate, units) in found.items()]


def moscap_specimen(layout, name, schematic=None, pattern=SPLIT_PATTERN):
    """Draw a split MOS-capacitor array sized from its schematic."""
    path = Path(schematic) if schematic else SCHEMATICS / f"{name}.spice"
    circuits = spice.read(path)
    if name not in circuits:
        raise ValueError(f"{path} holds no subcircuit {name}")
    subckt = circuits[name]
    if subckt.ports != ["T1", "X", "A", "B", "F", "VSS"]:
        raise ValueError(f"{name}: ports must be T1 X A B F VSS, not {' '.join(subckt.ports)}")
    model, w, l, fingers = unit_sizes(subckt)
    groups = groups_of(subckt)
    array = moscap_array(layout, name, model, w, l, fingers, groups, pattern)

    # the schematic's dummy count must be the drawn one
    dummies = sum(line.count(DUMMY) for line in array.pattern)
    try:
        listed = subckt.instance(DUMMY_INSTANCE).params.get("m", 1)
    except KeyError:
        listed = 0
    if not math.isclose(listed, dummies * fingers):
        raise ValueError(f"{name}: the schematic lists {listed:g} dummy fingers but "
                         f"{dummies * fingers} are drawn")
    return array


SPECIMENS = {
    "moscap_nvt": moscap_specimen,
    "moscap_lvt": moscap_specimen,
}
