# ----------------------------------------------------------------------------
# specimens.py
# Specimen cells of the primitive library, sized from schematics
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from . import spice, switch
from .amplifier_layout import amplifier_specimen
from .comparator_layout import comparator_specimen
from .matched import current_mirror, diff_pair
from .mimcap import mimcap_specimen
from .moscap import Group, moscap_array
from .stack import stack_specimen

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "schematics"
KIT_PREFIX = "sky130_fd_pr__"

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Four rows of four units, top row first. Every column has one gate net
# (T1 at the sides, X in the middle), C1a, C1b and C2 share one centroid,
# and a half turn maps C1a onto C1b, which the array's wiring follows, so
# both halves see the same parasitics.
SPLIT_PATTERN = [
    "AFFB",
    "BFFA",
    "BFFA",
    "AFFB",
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


def moscap_specimen(layout, name, schematic=None, pattern=SPLIT_PATTERN):
    """Draw a split MOS-capacitor array sized from its schematic."""
    subckt = subcircuit(name, schematic, ["T1", "X", "A", "B", "F", "VSS"])
    model, w, l, fingers = unit_sizes(subckt)
    groups = groups_of(subckt)
    array = moscap_array(layout, name, model, w, l, fingers, groups, pattern)

    # the schematic's dummies must be the drawn ones
    if not any(instance.name == DUMMY_INSTANCE for instance in subckt.instances):
        raise ValueError(f"{name}: the schematic lists no {DUMMY_INSTANCE}, but {len(array.dummies)} "
                         f"dummy fingers are drawn")
    _dummies(subckt, model, w, l, len(array.dummies))
    return array


# ----------------------------------------------------------------------------
# Matched devices
# ----------------------------------------------------------------------------

PAIR_PATTERN = "ABBA"


def _dummies(subckt, model, w, l, count):
    """Raise ValueError unless the schematic's dummies are the two drawn."""
    dummy = device(subckt, DUMMY_INSTANCE)
    if dummy != (model, w, l, count):
        raise ValueError(f"{subckt.name}: {DUMMY_INSTANCE} must be {count} fingers of "
                         f"{model} W={w:g} L={l:g}, as drawn, not {dummy}")


def pair_specimen(layout, name, schematic=None, pattern=PAIR_PATTERN):
    """Draw a common-centroid pair sized from its schematic."""
    subckt = subcircuit(name, schematic, ["D1", "G1", "D2", "G2", "S", "VSS"])
    first, second = device(subckt, "XM1"), device(subckt, "XM2")
    if first != second:
        raise ValueError(f"{name}: XM1 and XM2 must have one size, not {first} and {second}")
    model, w, l, count = first
    units = pattern.count("A")
    if count % units:
        raise ValueError(f"{name}: m = {count} of XM1 does not split into {units} units")
    _dummies(subckt, model, w, l, 2)
    return diff_pair(layout, name, model, w, l, count // units, pattern)


def mirror_specimen(layout, name, schematic=None, fingers=2):
    """Draw a 1:N mirror sized from its schematic, in units of two fingers."""
    polarity = "VSS" if name.endswith("_n") else "VDD"
    subckt = subcircuit(name, schematic, ["IN", "OUT", polarity])
    reference, output = device(subckt, "XREF"), device(subckt, "XOUT")
    if reference[:3] != output[:3]:
        raise ValueError(f"{name}: XREF and XOUT must share flavour, W and L, not {reference} and {output}")
    model, w, l, count = reference
    if count % fingers or output[3] % count:
        raise ValueError(f"{name}: m = {count} and {output[3]} do not make units of {fingers} "
                         f"fingers at a whole ratio")
    _dummies(subckt, model, w, l, 2)
    return current_mirror(layout, name, model, w, l, fingers, count // fingers, [output[3] // count], polarity)


# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------


def switch_specimen(layout, name, schematic=None):
    """Draw a switch and its driver sized from its schematic."""
    kind = name.removeprefix("switch_")
    subckt = subcircuit(name, schematic, switch.PORTS)
    drawn = switch.instances(kind)
    listed = [instance.name for instance in subckt.instances]
    if sorted(listed) != sorted(drawn):
        raise ValueError(f"{name}: the schematic holds {' '.join(listed)}, "
                         f"but {' '.join(drawn)} are drawn")
    sizes = {}
    for instance in drawn:
        nets = subckt.instance(instance).nets
        if nets != list(switch.NETS[instance]):
            raise ValueError(f"{name}: {instance} is wired {' '.join(nets)}, "
                             f"not {' '.join(switch.NETS[instance])} as drawn")
        sizes[instance] = device(subckt, instance)
    return switch.switch_cell(layout, name, kind, sizes)


SPECIMENS = {
    "moscap_nvt":       moscap_specimen,
    "moscap_lvt":       moscap_specimen,
    "diffpair_cc":      pair_specimen,
    "mirror_n":         mirror_specimen,
    "mirror_p":         mirror_specimen,
    "switch_tg":        switch_specimen,
    "switch_p":         switch_specimen,
    "switch_n":         switch_specimen,
    "moscap_stack_nvt": stack_specimen,
    "cap_array":        moscap_specimen,
    "mimcap_array":     mimcap_specimen,
    "residue_amp":      amplifier_specimen,
    "comparator_pair":  comparator_specimen,
}
