# ----------------------------------------------------------------------------
# amplifier.py
# Layout of the folded-cascode residue amplifier
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as kdb

from ..pdk import draw as d
from ..pdk.schematic import subcircuit
from ..pdk.tech import MIM, RULES, flavour, snap
from ..primitives.matched import Terminals, balanced_pattern, diff_pair, tracks_fit
from ..primitives.mimcap import INSET, check_line
from .bands import (RAIL_WIDTH, RISER_PITCH, RISER_WIDTH, ROW_LIMIT, Band, Part, band, check_devices,
                    check_dummies, check_instances, choose, draw_rails, draw_risers, dummies, feasible, finish,
                    intersect, merge_wells, pack, pair_rows, pin_ports, read_sizes, shares, sites, stack)

# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

PORTS = ["INP", "INN", "OUT", "IBIAS", "VDD", "VSS"]

# drain, gate, source and body of every instance, as in the schematic
NETS = {
    "XM1":  ("FOLD1", "INP",   "TAIL",  "VSS"),
    "XM2":  ("FOLD2", "INN",   "TAIL",  "VSS"),
    "XM0":  ("TAIL",  "IBIAS", "VSS",   "VSS"),
    "XM3":  ("FOLD1", "BP1",   "VDD",   "VDD"),
    "XM4":  ("FOLD2", "BP1",   "VDD",   "VDD"),
    "XM5":  ("NMIR",  "BP2",   "FOLD1", "VDD"),
    "XM6":  ("OUT",   "BP2",   "FOLD2", "VDD"),
    "XM7":  ("NMIR",  "BN2",   "N1",    "VSS"),
    "XM8":  ("OUT",   "BN2",   "N2",    "VSS"),
    "XM9":  ("N1",    "NMIR",  "VSS",   "VSS"),
    "XM10": ("N2",    "NMIR",  "VSS",   "VSS"),
    "XB1":  ("IBIAS", "IBIAS", "VSS",   "VSS"),
    "XB2":  ("BP1",   "IBIAS", "VSS",   "VSS"),
    "XB3":  ("BP1",   "BP1",   "VDD",   "VDD"),
    "XB5":  ("BP2",   "IBIAS", "VSS",   "VSS"),
    "XB4":  ("BP2",   "BP2",   "VDD",   "VDD"),
    "XB7":  ("BN2",   "BP1",   "VDD",   "VDD"),
    "XB6":  ("BN2",   "BN2",   "VSS",   "VSS"),
}

# devices that share one flavour, W and L, each mirror's reference first
MIRRORS = {
    "mirror_p": ["XB3", "XM3", "XM4", "XB7"],
    "bias":     ["XB1", "XM0", "XB2", "XB5"],
    "mirror_n": ["XM9", "XM10"],
}

# Pattern letters of the mirrors, and the order in which their odd units
# take the middle of a row or its ends: the matched outputs come first.
LETTERS = {
    "mirror_p": ({"XB3": "R", "XM3": "a", "XM4": "b", "XB7": "c"}, "abRc"),
    "bias":     ({"XB1": "R", "XM0": "a", "XB2": "b", "XB5": "c"}, "aRbc"),
    "mirror_n": ({"XM9": "A", "XM10": "B"}, "AB"),
}

# an optional MiM load on the output, top plate first
LOAD = "XCC"
LOAD_NETS = ["OUT", "VSS"]

# nets of the pair primitive's ports
PAIR_NETS = {"D1": "FOLD1", "D2": "FOLD2", "S": "TAIL", "G1": "INP", "G2": "INN"}
PAIR_PATTERN = "ABBA"

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

# The OUT riser rises this far above the top band to its via3, and the
# load's capm keeps Magic's capm.11 space from that via's met3 pad.
LOAD_RISE = 0.60
LOAD_STRAP = 0.40


@dataclass
class Amplifier:
    """The drawn amplifier and where its parts lie."""

    cell:     kdb.Cell
    bands:    list
    sizes:    dict
    dummies:  dict = field(default_factory=dict)    # instance: (net, flavour, W, L, count, body)
    risers:   dict = field(default_factory=dict)    # net: met3 box
    labels:   dict = field(default_factory=dict)    # port: (layer, box)
    load:     kdb.DBox = None                       # capm of the MiM load


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------


def check_sizes(sizes):
    """Raise ValueError unless sizes gives a fitting device for every instance."""
    check_devices("residue_amp", NETS, sizes)
    if sizes["XM1"] != sizes["XM2"]:
        raise ValueError(f"XM1 and XM2 must have one size, not {sizes['XM1']} and {sizes['XM2']}")
    for group in MIRRORS.values():
        shapes = {name: sizes[name][:3] for name in group}
        if len(set(shapes.values())) > 1:
            raise ValueError(f"{', '.join(group)} must share flavour, W and L, not {shapes}")


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------


def _half(model, w, tracks):
    """w / 2 where two fingers of it can stand for one of w, else None."""
    half = snap(w / 2)
    if half != round(w / 2, 6) or half < flavour(model).w_min - 1e-9 or not tracks_fit(model, half, tracks):
        return None
    return half


def lone_row(name, instance, size, letter="A"):
    """One device on its own diffusion, beginning and ending on its source where it can.

    An odd m is drawn as 2m fingers of W / 2 where two S/D tracks fit on
    that width, so that the end dummies sit on the source.
    """
    model, w, l, count = size
    drain, gate, source, _ = NETS[instance]
    terminals = {letter: Terminals(gate, drain)}
    devices = {letter: instance}
    if count % 2 == 0:
        return Part(name, model, w, l, 2, letter * (count // 2), terminals, source, devices)
    half = _half(model, w, 2)
    if half is not None:
        return Part(name, model, half, l, 2, letter * count, terminals, source, devices)
    return Part(name, model, w, l, 1, letter * count, terminals, source, devices)


def diode(name, instance, size):
    """A diode-connected device drawn as one transistor."""
    model, w, l, count = size
    drain, gate, source, _ = NETS[instance]
    if drain != gate:
        raise ValueError(f"{instance} is not diode-connected")
    return Part(name, model, w, l, count, "A", {"A": Terminals(gate, drain)}, source, {"A": instance}, True)


def _spread(pattern):
    """Sum over letters of each one's distance from the row's centre, in fingers."""
    middle = Fraction(len(pattern) - 1, 2)
    total = Fraction(0)
    for letter in set(pattern):
        places = [index for index, mark in enumerate(pattern) if mark == letter]
        total += abs(Fraction(sum(places), len(places)) - middle)
    return total


def _letters(pattern, devices):
    return {letter: instance for letter, instance in devices.items() if letter in pattern}


def mirror_rows(name, group, sizes, limit=None):
    """Bands of rows of devices that share gate and source, each band a list of rows.

    Each m is one finger of W. Where every m is even the devices form one
    row of two-finger units. Otherwise two fingers of W / 2 stand for each
    m where the S/D tracks fit on that width. Failing that, a device of odd
    m keeps one finger at an end of the row, and the devices that find no
    end go to rows of their own beside it.

    A row of units wider than limit is folded into as many rows as it
    needs, each in a band of its own, every other one in mirror image.
    """
    limit = limit or ROW_LIMIT
    letters, order = LETTERS[group]
    instances = MIRRORS[group]
    model, w, l, _ = sizes[instances[0]]
    source = NETS[instances[0]][2]
    terminals = {letters[name]: Terminals(NETS[name][1], NETS[name][0]) for name in instances}
    devices = {letters[name]: name for name in instances}
    counts = {letters[name]: sizes[name][3] for name in instances}
    tracks = 1 + len({terminal.drain for terminal in terminals.values()} - {source})

    half = _half(model, w, tracks)
    if all(count % 2 == 0 for count in counts.values()):
        width, units = w, {letter: count // 2 for letter, count in counts.items()}
    elif half is not None:
        width, units = half, counts
    else:
        units = None
    if units is not None:
        for pieces in range(1, sum(units.values()) + 1):
            rows = []
            for index, part_counts in enumerate(shares(units, pieces)):
                pattern = balanced_pattern(part_counts, [letter for letter in order if letter in part_counts])
                pattern = pattern[::-1] if index % 2 else pattern
                label = name if pieces == 1 else f"{name}{chr(ord('a') + index)}"
                rows.append(Part(label, model, width, l, 2, pattern, terminals, source, _letters(pattern, devices)))
            if max(row.width for row in rows) <= limit:
                return [[row] for row in rows]
        raise ValueError(f"{', '.join(instances)}: no fold of the mirror fits in {limit:g} um")

    singles = [letter for letter in order if counts[letter] % 2]
    ends, apart = singles[:2], singles[2:]
    units = {letter: count // 2 for letter, count in counts.items() if count // 2 and letter not in apart}
    interior = balanced_pattern(units, [letter for letter in order if letter in units]) if units else ""
    choices = []
    for inner in (interior, interior[::-1]):
        pattern = (ends[0] if ends else "") + "".join(letter * 2 for letter in inner) + "".join(ends[1:])
        choices.append(pattern)
    pattern = min(choices, key=_spread)
    rows = [Part(name, model, w, l, 1, pattern, terminals, source, _letters(pattern, devices))]
    for letter in apart:
        instance = devices[letter]
        rows.append(lone_row(instance[1:], instance, sizes[instance], letter))
    return pack(rows, limit)


# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------


def pair_band(layout, name, size):
    """The input pair in its own ring, split into units of an even finger count.

    Each device's m is drawn as m * k fingers of W / k, with k the least of
    1, 2 and 4 that makes two units of an even count, so that both drains
    lie between sources and FOLD1 and FOLD2 see the same strips.
    """
    model, w, l, count = size
    for split in (1, 2, 4):
        if count * split % 4 == 0:
            break
    width = snap(w / split)
    if width != round(w / split, 6):
        raise ValueError(f"XM1: W = {w:g} um does not split into {split} fingers on the grid")
    fingers = count * split // 2
    pair = diff_pair(layout, name, model, width, l, fingers, PAIR_PATTERN, labels=False)
    part = Part("M12", model, width, l, fingers, PAIR_PATTERN,
                {"A": Terminals("INP", "FOLD1"), "B": Terminals("INN", "FOLD2")}, "TAIL",
                {"A": "XM1", "B": "XM2"})
    result = Band(name, pair.cell, "VSS", [part], [pair.row], pair.ring, dict(PAIR_NETS))
    result.offset = kdb.DVector(-pair.row.diff.center().x, 0)
    return result


def plan(layout, name, sizes):
    """Every band from top to bottom.

    The NMOS cascodes and their mirror sit at the top, so OUT stays in the
    upper half, and the input pair at the bottom, so INN leaves the cell
    beside nothing but the pair.
    """
    groups = [
        ("cascode_n", "VSS", pair_rows(lone_row("M7", "XM7", sizes["XM7"]), lone_row("M8", "XM8", sizes["XM8"]),
                                       diode("B6", "XB6", sizes["XB6"]), ROW_LIMIT)),
        ("mirror_n",  "VSS", mirror_rows("M910", "mirror_n", sizes)),
        ("cascode_p", "VDD", pair_rows(lone_row("M5", "XM5", sizes["XM5"]), lone_row("M6", "XM6", sizes["XM6"]),
                                       diode("B4", "XB4", sizes["XB4"]), ROW_LIMIT)),
        ("mirror_p",  "VDD", mirror_rows("M34", "mirror_p", sizes)),
        ("bias",      "VSS", mirror_rows("M0", "bias", sizes)),
    ]
    bands = []
    for group, body, rows in groups:
        for index, parts in enumerate(rows):
            matched = group.startswith("cascode") and len(parts) > 1 and not parts[1].diode
            axis = 0 if matched else None
            label = group if len(rows) == 1 else f"{group}{index + 1}"
            bands.append(band(layout, f"{name}_{label}", parts, body, axis))
    bands.append(pair_band(layout, f"{name}_pair", sizes["XM1"]))
    return bands


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------


def plan_risers(found, tops=None):
    """x of a met3 riser for each net that lands in more than one band.

    tops carries the riser of a net up to a given y. FOLD1 and FOLD2 are
    placed first, in mirror image, and then the nets with the least room.
    """
    tops = tops or {}
    nets = {}
    for site in found:
        nets.setdefault(site.net, {}).setdefault(site.band, []).append(site)
    routed = {net: [bands[key] for key in sorted(bands)] for net, bands in nets.items() if len(bands) > 1}

    spans, extents = {}, {}
    for net, groups in routed.items():
        spans[net] = feasible(groups)
        if not spans[net]:
            raise ValueError(f"no riser of {net} reaches its tracks in every band")
        ys = [site.box.center().y for group in groups for site in group]
        extents[net] = (min(ys) - RISER_WIDTH / 2, max([max(ys) + RISER_WIDTH / 2, *tops.get(net, ())]))

    chosen, placed = {}, []

    def place(net, x):
        chosen[net] = x
        placed.append((x, *extents[net]))

    if "FOLD1" in routed and "FOLD2" in routed:
        mirrored = intersect(spans["FOLD1"], [(-hi, -lo) for lo, hi in spans["FOLD2"]])
        mirrored = [(lo, min(hi, -RISER_PITCH / 2)) for lo, hi in mirrored if lo <= -RISER_PITCH / 2]
        if not mirrored:
            raise ValueError("FOLD1 and FOLD2 find no risers in mirror image")
        lo, hi = max(mirrored, key=lambda span: span[1] - span[0])
        x = snap((lo + hi) / 2)
        place("FOLD1", x)
        place("FOLD2", -x)

    def room(net):
        return sum(hi - lo for lo, hi in spans[net])

    for net in sorted(set(routed) - set(chosen), key=room):
        lo, hi = max(spans[net], key=lambda span: span[1] - span[0])
        x = choose(spans[net], *extents[net], placed, (lo + hi) / 2)
        if x is None:
            raise ValueError(f"no room for the riser of {net} clear of the others")
        place(net, x)
    return chosen, routed


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------


def draw_load(cell, size, riser, rail):
    """A MiM load above the top band, its top plate on the OUT riser and its bottom plate on the VSS rail.

    The OUT riser ends past the top band in a via3, and met4 joins it to
    the top plate. A met3 tab from the bottom plate reaches a via2 and via1
    over the VSS rail, which is carried up to meet it. Returns the capm box
    and the rail as lengthened.
    """
    w, l = size
    x = riser.center().x
    half = MIM.via3 / 2
    met3_half = half + MIM.via3_met3_enc
    pad_y = snap(riser.top - met3_half)
    d.box(cell, "met3", x - met3_half, pad_y - met3_half, x + met3_half, pad_y + met3_half)
    d.box(cell, "via3", x - half, pad_y - half, x + half, pad_y + half)
    met4_half = max(half + MIM.via3_met4_enc, LOAD_STRAP / 2)

    # capm, bottom plate, via3 array and top plate
    bottom = snap(pad_y + met3_half + MIM.capm_plate_space + 0.1)
    capm = d.box(cell, "capm", -w / 2, bottom, w / 2, bottom + l)
    plate = d.draw(cell, "met3", d.grow(capm, MIM.capm_met3_enc))
    d.cuts(cell, "via3", d.grow(capm, -MIM.capm_via3_enc), MIM.via3, MIM.via3_space)
    top_plate = d.draw(cell, "met4", d.grow(capm, -INSET))
    d.box(cell, "met4", x - met4_half, pad_y - met4_half, x + met4_half, top_plate.bottom + met4_half)
    if not top_plate.left + met4_half <= x <= top_plate.right - met4_half:
        d.box(cell, "met4", min(x - met4_half, top_plate.left), top_plate.bottom,
              max(x + met4_half, top_plate.right), top_plate.bottom + 2 * met4_half)

    # bottom plate to the VSS rail
    rail_x = rail.center().x
    tab_y = plate.center().y
    tab_half = max(RULES.via2 / 2 + RULES.via2_met3_enc, RULES.met3_width / 2)
    d.box(cell, "met3", min(rail_x - tab_half, plate.left), tab_y - tab_half,
          max(rail_x + tab_half, plate.right), tab_y + tab_half)
    d.via2(cell, rail_x, tab_y, lower="x", alone=False)
    d.via1(cell, rail_x, tab_y, lower="x", upper="x")
    rail = d.box(cell, "met1", rail.left, rail.bottom, rail.right, max(rail.top, tab_y + RAIL_WIDTH / 2))
    return capm, rail


def residue_amp(layout, name, sizes, load=None):
    """Draw the amplifier from sizes, {instance: (flavour, W, L, m)}.

    load gives W and L of a MiM capacitor from OUT to VSS, drawn above the
    top band, or None.

    Bands of rows are stacked from the top, each in its own guard ring,
    NMOS in P+ rings on VSS and PMOS in N+ rings on VDD. Nets between bands
    run on met3 risers that land on the rows' met2 tracks. VSS joins its
    rings on a met1 rail at the left, VDD on one at the right.
    """
    check_sizes(sizes)
    top = layout.create_cell(name)
    bands = plan(layout, name, sizes)

    levels = [[placed] for placed in bands]
    stack(top, levels)
    merge_wells(top, levels)
    rails = draw_rails(top, bands)

    # risers between bands
    found = sites(bands)
    tops = {"OUT": (snap(top.dbbox().top + LOAD_RISE),)} if load else {}
    chosen, routed = plan_risers(found, tops)
    risers = draw_risers(top, chosen, routed, tops)
    amplifier = Amplifier(top, bands, dict(sizes), dummies(bands), risers)
    if load:
        amplifier.load, rails["VSS"] = draw_load(top, load, risers["OUT"], rails["VSS"])

    pin_ports(top, amplifier.labels, ("INP", "INN", "IBIAS", "OUT"), risers, found, rails)
    finish(top, name)
    return amplifier


def load_size(subckt):
    """W and L of the MiM load, which must be one capacitor from OUT to VSS."""
    w, l, _, top, bottom = check_line(subckt.name, subckt.instance(LOAD))
    if [top, bottom] != LOAD_NETS:
        raise ValueError(f"{subckt.name}: {LOAD} must be a capacitor from {' to '.join(LOAD_NETS)}, "
                         f"not on {top} and {bottom}")
    if min(w, l) < MIM.capm_width - 1e-9 or snap(w) != round(w, 6) or snap(l) != round(l, 6):
        raise ValueError(f"{subckt.name}: {LOAD} must be {MIM.capm_width:g} um wide at least, on the grid")
    if w > ROW_LIMIT:
        raise ValueError(f"{subckt.name}: {LOAD} is {w:g} um wide, over the {ROW_LIMIT:g} um of a band")
    return w, l


def amplifier_specimen(layout, name, schematic=None):
    """Draw the residue amplifier sized from its schematic."""
    subckt = subcircuit(name, schematic, PORTS)
    check_instances(subckt, NETS, "amplifier", extra=(LOAD,))
    load = None
    if any(instance.name == LOAD for instance in subckt.instances):
        load = load_size(subckt)
    amplifier = residue_amp(layout, name, read_sizes(subckt, NETS), load)
    check_dummies(subckt, amplifier.dummies)
    return amplifier
