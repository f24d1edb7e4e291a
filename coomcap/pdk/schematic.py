# ----------------------------------------------------------------------------
# schematic.py
# Device sizes and capacitor groups read from schematics
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from . import spice

ROOT       = Path(__file__).resolve().parents[2]
SCHEMATICS = ROOT / "schematics"
KIT_PREFIX = "sky130_fd_pr__"

# schematic instance prefix: group name and pattern letter
GROUPS = {
    "XC1a_": ("C1a", "A"),
    "XC1b_": ("C1b", "B"),
    "XC2_":  ("C2", "F"),
}
DUMMY_INSTANCE = "XDUMMY"


@dataclass(frozen=True)
class Group:
    """A named set of units sharing one gate net and one S/D net."""

    name:   str
    letter: str
    gate:   str
    plate:  str
    units:  int


# ----------------------------------------------------------------------------
# Subcircuits and devices
# ----------------------------------------------------------------------------


def subcircuit(name, schematic, ports):
    """The subcircuit of a specimen, with its ports in the order given."""
    path = Path(schematic) if schematic else SCHEMATICS / f"{name}.spice"
    circuits = spice.read(path)
    if name not in circuits:
        raise ValueError(f"{path} holds no subcircuit {name}")
    subckt = circuits[name]
    if subckt.ports != ports:
        raise ValueError(f"{name}: ports must be {' '.join(ports)}, not {' '.join(subckt.ports)}")
    return subckt


def device(subckt, name):
    """Flavour, W, L and m of one kit transistor of a schematic."""
    try:
        instance = subckt.instance(name)
    except KeyError as error:
        raise ValueError(str(error)) from None
    missing = [key for key in ("w", "l") if key not in instance.params]
    if missing:
        raise ValueError(f"{subckt.name}: {name} gives no {', '.join(missing)}")
    if not instance.model.startswith(KIT_PREFIX):
        raise ValueError(f"{subckt.name}: {instance.model} is not a device of the kit")
    count = instance.params.get("m", 1)
    if count != int(count) or count < 1:
        raise ValueError(f"{subckt.name}: m = {count:g} of {name} is not a whole count of fingers")
    return instance.model[len(KIT_PREFIX):], instance.params["w"], instance.params["l"], int(count)


def check_dummies(subckt, model, w, l, count):
    """Raise ValueError unless the schematic's dummies are the count fingers drawn."""
    dummy = device(subckt, DUMMY_INSTANCE)
    if dummy != (model, w, l, count):
        raise ValueError(f"{subckt.name}: {DUMMY_INSTANCE} must be {count} fingers of "
                         f"{model} W={w:g} L={l:g}, as drawn, not {dummy}")


# ----------------------------------------------------------------------------
# Capacitor arrays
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


def group_of(subckt, instance):
    """Group name and pattern letter of a capacitor unit, from its instance name."""
    prefix = next((key for key in GROUPS if instance.name.startswith(key)), None)
    if prefix is None or not re.fullmatch(r"\d+", instance.name[len(prefix):]):
        raise ValueError(f"{subckt.name}: {instance.name} belongs to no capacitor group")
    return GROUPS[prefix]


def groups_of(subckt, ground="VSS"):
    """The capacitor groups of a schematic, by instance name."""
    found = {}
    for instance in subckt.instances:
        if instance.name == DUMMY_INSTANCE:
            continue
        name, letter = group_of(subckt, instance)
        drain, gate, source, body = instance.nets
        if drain != source:
            raise ValueError(f"{subckt.name}: {instance.name} must have source and drain tied")
        if body != ground:
            raise ValueError(f"{subckt.name}: {instance.name} must have its body on {ground}")
        seen = found.setdefault(name, [letter, gate, drain, 0])
        if (seen[1], seen[2]) != (gate, drain):
            raise ValueError(f"{subckt.name}: the units of {name} do not share one gate and one S/D net")
        seen[3] += 1
    return [Group(name, letter, gate, plate, units) for name, (letter, gate, plate, units) in found.items()]
