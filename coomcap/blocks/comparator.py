# ----------------------------------------------------------------------------
# comparator.py
# Layout of the two latched comparators
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as kdb

from ..pdk import draw as d
from ..pdk.schematic import subcircuit
from ..pdk.tech import snap
from ..primitives import guardring
from ..primitives.matched import Terminals, balanced_pattern, diff_pair, tracks_fit
from .bands import (RISER_PITCH, RISER_WIDTH, Band, Part, band, check_devices, check_dummies, check_instances,
                    choose, draw_rails, draw_risers, dummies, feasible, finish, intersect, merge_wells, pin_ports,
                    read_sizes, sites, stack)

# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

PORTS = ["VIN", "VCL", "VCH", "STROBE", "QL", "QH", "IBIAS", "VDD", "VSS"]

# prefix of each comparator's instances and nets, its reference and its output
SIDES = {
    "L": ("VCL", "QL"),
    "H": ("VCH", "QH"),
}

# drain, gate, source and body of every device of one comparator
DEVICES = {
    "M0":  ("{s}_TAIL", "STROBE",  "VSS",      "VSS"),
    "M1":  ("{s}_P",    "{s}_AP",  "{s}_TAIL", "VSS"),
    "M2":  ("{s}_N",    "{s}_AN",  "{s}_TAIL", "VSS"),
    "M3":  ("{s}_ON",   "{s}_OP",  "{s}_P",    "VSS"),
    "M4":  ("{s}_OP",   "{s}_ON",  "{s}_N",    "VSS"),
    "M5":  ("{s}_ON",   "{s}_OP",  "VDD",      "VDD"),
    "M6":  ("{s}_OP",   "{s}_ON",  "VDD",      "VDD"),
    "M7":  ("{s}_ON",   "STROBE",  "VDD",      "VDD"),
    "M8":  ("{s}_OP",   "STROBE",  "VDD",      "VDD"),
    "M9":  ("{s}_P",    "STROBE",  "VDD",      "VDD"),
    "M10": ("{s}_N",    "STROBE",  "VDD",      "VDD"),
    "M11": ("{q}",      "{s}_ON",  "VDD",      "VDD"),
    "M12": ("{s}_QB",   "{s}_OP",  "VDD",      "VDD"),
    "M13": ("{q}",      "{s}_QB",  "VSS",      "VSS"),
    "M14": ("{s}_QB",   "{q}",     "VSS",      "VSS"),
    "M15": ("{q}",      "{s}_QB",  "VDD",      "VDD"),
    "M16": ("{s}_QB",   "{q}",     "VDD",      "VDD"),
    "A0":  ("{s}_AT",   "BP",      "VDD",      "VDD"),
    "A1":  ("{s}_AN",   "VIN",     "{s}_AT",   "VDD"),
    "A2":  ("{s}_AP",   "{ref}",   "{s}_AT",   "VDD"),
    "A3":  ("{s}_AN",   "{s}_AN",  "VSS",      "VSS"),
    "A4":  ("{s}_AP",   "{s}_AP",  "VSS",      "VSS"),
}

# preamplifier bias, shared by both comparators
SHARED = {
    "XB0": ("IBIAS",    "IBIAS",   "VSS",      "VSS"),
    "XB1": ("BP",       "IBIAS",   "VSS",      "VSS"),
    "XB2": ("BP",       "BP",      "VDD",      "VDD"),
}

# devices that may have the standard threshold
STANDARD = ("M13", "M14", "M15", "M16", "A3", "A4", "XB0", "XB1")


def instance(side, device):
    return f"X{side}_{device}"


def role(name):
    """The device of one comparator that an instance is, or the shared instance itself."""
    return name.split("_", 1)[1] if name[1:2] in SIDES and name[2:3] == "_" else name


def nets_of(side, device):
    reference, output = SIDES[side]
    return tuple(net.format(s=side, ref=reference, q=output) for net in DEVICES[device])


NETS = {**{instance(side, device): nets_of(side, device) for side in SIDES for device in DEVICES}, **SHARED}

# Bands from the top down, each holding one row of every comparator. A row's
# devices share flavour, W, L and source, and each m is drawn in units of
# two fingers. The latch's input pair shares one row, so that its tail track
# lies between its drains and its gate lines, and it stands below the tail
# so that the tail riser runs beside no preamplifier output.
ROWS = [
    ("hold_n",    ["M13", "M14"]),
    ("hold_p",    ["M15", "M16"]),
    ("pullup",    ["M11", "M5", "M6", "M12"]),
    ("precharge", ["M9", "M7", "M8", "M10"]),
    ("latch_on",  ["M3"]),
    ("latch_op",  ["M4"]),
    ("tail",      ["M0"]),
    ("input",     ["M1", "M2"]),
]

# preamplifier loads, each a diode drawn as one transistor in a band of its own
LOADS = [("load_an", "A3"), ("load_ap", "A4")]

# matched pairs: the preamplifier's, drawn with the pair primitive, and the latch's
PAIR = ("A1", "A2")
LATCH_PAIR = ("M1", "M2")

# The NMOS mirror is one row across the axis. The PMOS one is a row of each
# tail with XB2 between them, so BP joins all three on one gate line.
BIAS_N = ("XB0", "XB1")
BIAS_P = ("A0", "XB2")

# pattern letters of a row's devices in order, DUMMY left out
LETTERS = "ABCEFG"
PAIR_PATTERN = "ABBA"
UNIT = 2

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------


@dataclass
class Comparators:
    """The drawn cell and where its parts lie."""

    cell:     kdb.Cell
    bands:    list
    sizes:    dict
    dummies:  dict = field(default_factory=dict)    # instance: (net, flavour, W, L, count, body)
    risers:   dict = field(default_factory=dict)    # net: met3 box
    labels:   dict = field(default_factory=dict)    # port: (layer, box)


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------


def _matched(sizes, names, shape=False):
    found = [sizes[name][:3] if shape else sizes[name] for name in names]
    if len(set(found)) > 1:
        what = "share flavour, W and L" if shape else "have one size"
        raise ValueError(f"{' and '.join(names)} must {what}, not {' and '.join(map(str, found))}")


def check_sizes(sizes):
    """Raise ValueError unless sizes gives a fitting device for every instance."""
    check_devices("comparator_pair", NETS, sizes)
    for name, (model, w, l, count) in sizes.items():
        if role(name) not in STANDARD and not model.endswith("_lvt"):
            raise ValueError(f"{name} must be a low-threshold device, not {model}")
        if count % UNIT:
            raise ValueError(f"{name}: m = {count} is not a whole count of {UNIT}-finger units")
    for device in DEVICES:
        first, second = (sizes[instance(side, device)] for side in SIDES)
        if first != second:
            raise ValueError(f"{instance('L', device)} and {instance('H', device)} must have one size, "
                             f"not {first} and {second}")
    for pair in (PAIR, LATCH_PAIR, tuple(device for _, device in LOADS)):
        _matched(sizes, [instance("L", device) for device in pair])
    _matched(sizes, list(BIAS_N), shape=True)
    _matched(sizes, [instance("L", BIAS_P[0]), BIAS_P[1]], shape=True)
    for label, devices in ROWS:
        shapes = {device: sizes[instance("L", device)][:3] for device in devices}
        if len(set(shapes.values())) > 1:
            raise ValueError(f"the {label} row's devices {', '.join(devices)} must share flavour, W and L, "
                             f"not {shapes}")


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------


def finger_part(name, instances, sizes):
    """A row of instances that share a source, each m in units of two fingers."""
    model, w, l, _ = sizes[instances[0]]
    letters = dict(zip(instances, LETTERS))
    terminals, members, pattern = {}, {}, ""
    sources = {NETS[one][2] for one in instances}
    if len(sources) > 1:
        raise ValueError(f"the {name} row's devices must share a source, not {', '.join(sorted(sources))}")
    for one in instances:
        drain, gate, _, _ = NETS[one]
        letter = letters[one]
        terminals[letter] = Terminals(gate, drain)
        members[letter] = one
        pattern += letter * (sizes[one][3] // UNIT)
    tracks = 1 + len({terminal.drain for terminal in terminals.values()})
    if not tracks_fit(model, w, tracks):
        raise ValueError(f"{', '.join(members.values())}: W = {w:g} um is too narrow for the row's "
                         f"{tracks} S/D tracks")
    return Part(name, model, w, l, UNIT, pattern, terminals, sources.pop(), members)


def row_part(side, label, devices, sizes):
    """One comparator's row of a band, each device in units of two fingers."""
    return finger_part(f"{side}_{label}", [instance(side, device) for device in devices], sizes)


def load_part(side, label, device, sizes):
    """A preamplifier load, drawn as one transistor of m fingers with its drains on the gate."""
    name = instance(side, device)
    model, w, l, count = sizes[name]
    drain, gate, source, _ = NETS[name]
    return Part(f"{side}_{label}", model, w, l, count, "A", {"A": Terminals(gate, drain)}, source, {"A": name},
                True)


def pair_bands(layout, name, sizes):
    """Each preamplifier's input pair in its own N-well ring, the two rings sharing the side on x = 0."""
    first, second = (instance("L", device) for device in PAIR)
    model, w, l, count = sizes[first]
    if count % (2 * UNIT):
        raise ValueError(f"{first}: m = {count} does not fill the {PAIR_PATTERN} pattern in units of {UNIT} fingers")
    pattern = PAIR_PATTERN * (count // (2 * UNIT))
    body = NETS[first][3]
    pair = diff_pair(layout, f"{name}_pair", model, w, l, UNIT, pattern, body=body, labels=False)
    outer = pair.ring.outer
    half = guardring.TAP_WIDTH / 2
    bands = []
    for side, x in (("L", snap(half - outer.right)), ("H", snap(-half - outer.left))):
        drain_a, gate_a, tail, _ = nets_of(side, PAIR[0])
        drain_b, gate_b, _, _ = nets_of(side, PAIR[1])
        part = Part(f"{side}_pair", model, w, l, UNIT, pattern,
                    {"A": Terminals(gate_a, drain_a), "B": Terminals(gate_b, drain_b)}, tail,
                    {"A": instance(side, PAIR[0]), "B": instance(side, PAIR[1])})
        nets = {"D1": drain_a, "D2": drain_b, "S": tail, "G1": gate_a, "G2": gate_b}
        placed = Band(f"{name}_pair_{side}", pair.cell, body, [part], [pair.row], pair.ring, nets)
        placed.offset = kdb.DVector(x, 0)
        bands.append(placed)
    return bands


def bias_parts(sizes):
    """The NMOS mirror as one row, and the PMOS tails either side of XB2."""
    reference, output = BIAS_N
    counts = {"A": sizes[reference][3] // UNIT, "B": sizes[output][3] // UNIT}
    pattern = balanced_pattern(counts, "AB")
    model, w, l, _ = sizes[reference]
    terminals = {"A": Terminals(NETS[reference][1], NETS[reference][0]),
                 "B": Terminals(NETS[output][1], NETS[output][0])}
    if not tracks_fit(model, w, 3):
        raise ValueError(f"{reference}, {output}: W = {w:g} um is too narrow for the row's 3 S/D tracks")
    nmos = Part("bias_n", model, w, l, UNIT, pattern, terminals, NETS[reference][2],
                {"A": reference, "B": output})

    tail, diode = BIAS_P
    pmos = [finger_part("L_preamp_tail", [instance("L", tail)], sizes),
            finger_part("bias_p", [diode], sizes),
            finger_part("H_preamp_tail", [instance("H", tail)], sizes)]
    return nmos, pmos


def plan(layout, name, sizes):
    """Every level of bands from the top down: the latch rows, the loads, the pairs and the bias."""
    levels = []
    for label, devices in ROWS:
        parts = [row_part(side, label, devices, sizes) for side in SIDES]
        body = NETS[instance("L", devices[0])][3]
        levels.append([band(layout, f"{name}_{label}", parts, body, axis=0)])
    for label, device in LOADS:
        parts = [load_part(side, label, device, sizes) for side in SIDES]
        levels.append([band(layout, f"{name}_{label}", parts, NETS[instance("L", device)][3], axis=0)])
    levels.append(pair_bands(layout, name, sizes))

    # The NMOS mirror keeps the two PMOS levels apart, whose N-wells would
    # otherwise stand closer than their least space.
    nmos, pmos = bias_parts(sizes)
    levels.append([band(layout, f"{name}_bias_n", [nmos], NETS[BIAS_N[0]][3])])
    levels.append([band(layout, f"{name}_bias_p", pmos, NETS[BIAS_P[1]][3])])
    return levels


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------


def twin(net):
    """The other comparator's net, or the net itself where both share it."""
    for side, (reference, output) in SIDES.items():
        other = "H" if side == "L" else "L"
        if net.startswith(f"{side}_"):
            return f"{other}_{net[2:]}"
        if net in (reference, output):
            return SIDES[other][(reference, output).index(net)]
    return net


def plan_risers(found):
    """x of a met3 riser for each net with more than one site, the H risers the mirror of the L ones.

    Every site is a group of its own, whatever its band, so a riser lands
    on every site of its net and must lie over each of them. Shared nets
    take the axis first.
    """
    nets = {}
    for site in found:
        nets.setdefault(site.net, []).append([site])
    routed = {net: groups for net, groups in nets.items() if len(groups) > 1}

    spans, extents = {}, {}
    for net, groups in routed.items():
        spans[net] = feasible(groups)
        if not spans[net]:
            raise ValueError(f"no riser of {net} lies over all of its tracks")
        ys = [site.box.center().y for group in groups for site in group]
        extents[net] = (min(ys) - RISER_WIDTH / 2, max(ys) + RISER_WIDTH / 2)

    chosen, placed = {}, []
    shared = [net for net in routed if twin(net) == net]
    for net in sorted(shared):
        x = choose(spans[net], *extents[net], placed, 0.0)
        if x is None:
            raise ValueError(f"no room for the riser of {net} clear of the others")
        chosen[net] = x
        placed.append((x, *extents[net]))

    def room(net):
        return sum(hi - lo for lo, hi in spans[net])

    left = [net for net in routed if net not in shared and (net.startswith("L_") or net in SIDES["L"])]
    for net in sorted(left, key=room):
        other = twin(net)
        if other not in routed:
            raise ValueError(f"{net} has a riser but {other} has none")
        mirrored = intersect(spans[net], [(-hi, -lo) for lo, hi in spans[other]])
        mirrored = [(lo, min(hi, -RISER_PITCH / 2)) for lo, hi in mirrored if lo <= -RISER_PITCH / 2]
        if not mirrored:
            raise ValueError(f"{net} and {other} find no risers in mirror image")
        lo, hi = max(mirrored, key=lambda span: span[1] - span[0])
        x = choose(mirrored, *extents[net], placed, hi)
        if x is None:
            raise ValueError(f"no room for the risers of {net} and {other} clear of the others")
        for name, at in ((net, x), (other, -x)):
            chosen[name] = at
            placed.append((at, *extents[name]))
    return chosen, routed


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------


def comparator_pair(layout, name, sizes):
    """Draw both comparators from sizes, {instance: (flavour, W, L, m)}.

    Bands are stacked from the top, each holding the VCL comparator's row
    left of x = 0 and the VCH comparator's copy right of it, NMOS in P+
    rings on VSS and PMOS in N+ rings on VDD. Nets between bands run on met3
    risers, those of VCH the mirror image of those of VCL. VIN joins both
    preamplifier pairs on met2. VSS meets its rings on a met1 rail at the left, VDD on
    one at the right.
    """
    check_sizes(sizes)
    top = layout.create_cell(name)
    levels = plan(layout, name, sizes)

    stack(top, levels)
    bands = [placed for level in levels for placed in level]
    pairs = next(level for level in levels if len(level) == 2)
    merge_wells(top, levels)

    # the rings of the two pairs share their side on x = 0, so only the outer one meets the rail
    body = pairs[0].body
    rails = draw_rails(top, bands, unstrapped=pairs[1:] if body == "VSS" else pairs[:1])

    # VIN across both pairs
    gates = [placed.rows[0].gate_tracks["G1"].moved(placed.offset) for placed in pairs]
    vin = d.box(top, "met2", gates[0].left, gates[0].bottom, gates[1].right, gates[0].top)

    # risers between bands
    found = sites(bands, skip=("VIN",))
    chosen, routed = plan_risers(found)
    risers = draw_risers(top, chosen, routed)
    comparators = Comparators(top, bands, dict(sizes), dummies(bands), risers)

    comparators.labels["VIN"] = ("met2", vin)
    pin_ports(top, comparators.labels, ("VCL", "VCH", "STROBE", "QL", "QH", "IBIAS"), risers, found, rails)
    finish(top, name)
    return comparators


def comparator_specimen(layout, name, schematic=None):
    """Draw the comparator pair sized from its schematic."""
    subckt = subcircuit(name, schematic, PORTS)
    check_instances(subckt, NETS, "comparators")
    comparators = comparator_pair(layout, name, read_sizes(subckt, NETS))
    check_dummies(subckt, comparators.dummies)
    return comparators
