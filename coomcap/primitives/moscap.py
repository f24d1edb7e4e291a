# ----------------------------------------------------------------------------
# moscap.py
# MOS-capacitor unit arrays with split halves
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as kdb

from ..pdk import draw as d
from ..pdk.schematic import DUMMY_INSTANCE, check_dummies, groups_of, subcircuit, unit_sizes
from ..pdk.tech import MARKER_ENC, RULES, snap
from . import guardring, mos

# GDS attribute on each unit instance that names its group
GROUP_PROPERTY = 1
DUMMY_GROUP = "dummy"

# met2 tracks: width holds a via1 or via2 landing, pitch adds a metal space
TRACK_WIDTH = max(RULES.via1 + 2 * RULES.via1_side, RULES.via2 + 2 * RULES.via2_met2_side)
TRACK_PITCH = TRACK_WIDTH + RULES.met2_space

# a via1 landing reaches this far from its track's centre line
LANDING_REACH = RULES.via1 / 2 + RULES.via1_enc

# met3 buses run over the units
BUS_WIDTH = 0.34

# The poly bars sit as close to the diffusion as their contacts allow.
BAR_GAP = RULES.polycont_diff - RULES.licon_poly_enc

# The ring keeps the space of a poly contact to P+ diffusion (licon.9 with
# psdm.5a) from the gate contacts, and the same from the threshold implant
# at the sides, which covers the thick-oxide space from diffusion to tap.
CLEARANCE = 0.235
SIDE_MARGIN = MARKER_ENC["lvtn"]

# Stacked arrays keep met3 and above free over the units. Their S/D buses
# run on met1 over a gate finger, clear of the S/D strips on either side.
SPINE_WIDTH = RULES.via1 + 2 * RULES.via1_side
STRIP_HALF = max(RULES.mcon / 2 + RULES.met1_mcon_side, RULES.via1 / 2 + RULES.via1_side)

# In a stacked array the gate net joined in met1 rises past the other gate
# net's met2 line to a via1 of its own, so the ring stands this much farther
# from the gate bars.
PAD_HALF = RULES.via1 / 2 + RULES.via1_side
RISER_REACH = TRACK_WIDTH / 2 + RULES.met2_space + 2 * PAD_HALF
END_ROOM = snap(RISER_REACH + RULES.met1_space - (guardring.TAP_WIDTH - guardring.STRAP_WIDTH) / 2
                - RULES.licon / 2 - CLEARANCE)


@dataclass
class Array:
    """What the array generator drew, for tests and benches."""

    layout:     kdb.Layout
    cell:       kdb.Cell
    pattern:    list                                  # rows top first
    pitch:      tuple                                 # column and row pitch
    units:      dict = field(default_factory=dict)    # group name: [diff boxes]
    dummies:    list = field(default_factory=list)    # diff box of each dummy finger
    tracks:     list = field(default_factory=list)    # S/D net of each track over a row, top first
    wiring:     dict = field(default_factory=dict)    # net: [(layer, box)] of its routing
    track_boxes: dict = field(default_factory=dict)   # (row, slot): met2 track
    gate_lines: dict = field(default_factory=dict)    # (gate net, end): labelled joint or line
    risers:     dict = field(default_factory=dict)    # (gate net, end): met2 pad of a stacked riser
    centre:     object = None                         # centre of the half turn
    core:       object = None                         # box of the unit diffusion
    ring:       object = None
    area_um2:   float = 0.0


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------


def centroid(pattern, letter):
    """Centroid of a letter's cells, in exact cell pitches (column, row)."""
    cells = [(column, row) for row, line in enumerate(pattern)
             for column, mark in enumerate(line) if mark == letter]
    if not cells:
        raise ValueError(f"the pattern holds no '{letter}'")
    count = len(cells)
    return (Fraction(sum(c for c, _ in cells), count), Fraction(sum(r for _, r in cells), count))


def check_pattern(pattern, groups):
    """Raise ValueError unless the pattern places every group common-centroid."""
    if not pattern or any(len(line) != len(pattern[0]) for line in pattern) or not pattern[0]:
        raise ValueError("the placement pattern must be a non-empty rectangle of letters")
    letters = {group.letter: group for group in groups}
    if len(letters) != len(groups):
        raise ValueError("each group needs its own letter")
    for line in pattern:
        for mark in line:
            if mark not in letters:
                raise ValueError(f"the pattern holds '{mark}', which names no group")
    for group in groups:
        placed = sum(line.count(group.letter) for line in pattern)
        if placed != group.units:
            raise ValueError(f"{group.name} has {group.units} units but the pattern places {placed}")
    centres = {group.name: centroid(pattern, group.letter) for group in groups}
    first = next(iter(centres.values()))
    for name, centre in centres.items():
        if centre != first:
            raise ValueError(f"the centroid of {name} is not that of {groups[0].name}: "
                             f"{tuple(map(float, centre))} against {tuple(map(float, first))} cell pitches")


def check_split(groups, pairs):
    """Raise ValueError where the two halves of a split differ in unit count."""
    by_name = {group.name: group for group in groups}
    for first, second in pairs:
        if first in by_name and second in by_name and by_name[first].units != by_name[second].units:
            raise ValueError(f"split halves differ: {first} has {by_name[first].units} units "
                             f"and {second} has {by_name[second].units}")


def split_pairs(groups, split):
    """The split pairs whose two halves are both among the groups."""
    by_name = {group.name: group for group in groups}
    return [(by_name[first], by_name[second]) for first, second in split
            if first in by_name and second in by_name]


def half_turn(pattern, swap):
    """The pattern turned by 180 degrees, with the letters exchanged by swap."""
    table = str.maketrans(swap)
    return [line[::-1].translate(table) for line in reversed(pattern)]


def check_half_turn(pattern, groups, split):
    """Raise ValueError unless a half turn maps each split half onto the other."""
    swap = {}
    for first, second in split_pairs(groups, split):
        swap[first.letter], swap[second.letter] = second.letter, first.letter
    if half_turn(pattern, swap) != list(pattern):
        raise ValueError("a half turn of the pattern must map every unit of each split half "
                         "onto a unit of the other half, and every other unit onto its own group")


def column_gates(pattern, groups):
    """Gate net of each column, which its poly fingers run through."""
    by_letter = {group.letter: group for group in groups}
    gates = []
    for column in range(len(pattern[0])):
        nets = {by_letter[line[column]].gate for line in pattern}
        if len(nets) != 1:
            raise ValueError(f"column {column} mixes the gate nets {', '.join(sorted(nets))}, "
                             f"but its fingers run through every row")
        gates.append(nets.pop())
    return gates


def gate_runs(gates):
    """Runs of neighbouring columns on one gate net, {net: [[column, ...], ...]}."""
    runs = {}
    for column, net in enumerate(gates):
        if column and gates[column - 1] == net:
            runs[net][-1].append(column)
        else:
            runs.setdefault(net, []).append([column])
    return runs


def track_slots(groups, split):
    """S/D net of each met2 track over a row, top first.

    Each net gets tracks in proportion to its units, so every group has the
    same track length per unit. The first halves of the split pairs lie at
    the top, the second halves at mirrored places at the bottom, and the
    other nets in the middle.
    """
    share = math.gcd(*(group.units for group in groups))
    pairs = split_pairs(groups, split)
    swap = {}
    for first, second in pairs:
        swap[first.plate], swap[second.plate] = second.plate, first.plate
    top, centre = [], []
    for first, _ in pairs:
        top += [first.plate] * (first.units // share)
    for group in groups:
        if group.plate not in swap:
            top += [group.plate] * (group.units // share // 2)
            if group.units // share % 2:
                centre.append(group.plate)
    if len(centre) > 1:
        raise ValueError(f"the S/D nets {', '.join(centre)} cannot share the middle track")
    return [*top, *centre, *(swap.get(net, net) for net in reversed(top))]


def unit_slots(pattern, groups, slots):
    """Track of each unit, (row, column): slot, mirrored by the half turn."""
    by_letter = {group.letter: group for group in groups}
    rows, columns = len(pattern), len(pattern[0])
    chosen = {}
    for row, line in enumerate(pattern):
        for column, letter in enumerate(line):
            own = [index for index, net in enumerate(slots) if net == by_letter[letter].plate]
            chosen[(row, column)] = own[column * len(own) // columns]
    for (row, column), slot in chosen.items():
        if chosen[(rows - 1 - row, columns - 1 - column)] != len(slots) - 1 - slot:
            raise ValueError(f"the S/D tracks of {len(pattern[0])} columns cannot follow the half turn")
    return chosen


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------


def _strip(cell, x, y0, y1, low, high):
    """A contacted S/D strip whose met1 covers only low to high; returns the met1."""
    column = d.licon_column(cell, x, y0, y1, RULES.licon_diff_enc)
    if not column:
        raise ValueError(f"W = {y1 - y0:g} um leaves no room for a contact")
    half = RULES.li_width / 2
    d.box(cell, "li", x - half, column[0].bottom - RULES.li_enc, x + half, column[-1].top + RULES.li_enc)
    return d.li_met1_strip(cell, x, low, high)


def strip_places(l, fingers):
    """x of each S/D strip of a device whose diffusion starts at 0."""
    return [mos.SD_LENGTH / 2 + index * (l + mos.SD_LENGTH) for index in range(fingers + 1)]


def finger_places(l, fingers):
    """Left edge of each gate of a device whose diffusion starts at 0."""
    return [mos.SD_LENGTH + index * (l + mos.SD_LENGTH) for index in range(fingers)]


def unit_cell(layout, name, w, l, fingers, reach):
    """Diffusion and S/D strips of one unit, met1 only where the tracks cross."""
    cell = layout.create_cell(name)
    width, height = mos.size(w, l, fingers)
    diff = d.box(cell, "diff", 0, 0, width, height)
    middle = height / 2
    for x in strip_places(l, fingers):
        _strip(cell, x, 0, height, middle - reach, middle + reach)
    return cell, diff


def dummy_cell(layout, name, model, w, l):
    """Diffusion and both S/D strips of a one-finger dummy."""
    cell = layout.create_cell(name)
    width, height = mos.size(w, l, 1)
    diff = d.box(cell, "diff", 0, 0, width, height)
    strips = [mos.sd_strip(cell, model, x, 0, height) for x in strip_places(l, 1)]
    return cell, diff, strips


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------


def moscap_array(layout, name, model, w, l, fingers, groups, pattern,
                 split=(("C1a", "C1b"),), ground="VSS", stacked=False):
    """Draw a common-centroid MOS-capacitor array and return an Array.

    Units are transistors with source and drain tied, placed in a rectangle
    of rows and columns. Every column has one gate net, and its poly fingers
    run through all its rows to a contacted bar at the top and the bottom.
    The diffusion is broken between units. A one-finger dummy column on
    ground stands at each side, and the array sits in a P+ guard ring on
    ground.

    Each row carries the same met2 tracks over its units, each net having
    tracks in proportion to its units, and every unit joins one track of
    its own net. met3 buses over the array join the rows. The pattern must
    map each split half onto the other under a half turn, and the tracks,
    buses and gate wiring follow it, so both halves see the same wiring.

    A stacked array leaves met3 and above free for capacitors over it. Its
    S/D buses run on met1 over a gate finger, and the gate net joined in
    met1 rises at each end, past the met2 line of the other, to a met2 pad.
    """
    kind = mos.check(model, w, l, fingers)
    if kind.polarity != "n":
        raise ValueError(f"{model}: MOS capacitors are drawn in NMOS only")
    check_split(groups, split)
    check_pattern(pattern, groups)
    check_half_turn(pattern, groups, split)
    gates = column_gates(pattern, groups)
    runs = gate_runs(gates)
    apart = [net for net, found in runs.items() if len(found) > 1]
    if len(apart) > 1:
        raise ValueError(f"the columns of {' and '.join(apart)} both lie apart, but only one gate net "
                         f"can cross the others")
    if stacked and (l + mos.SD_LENGTH) / 2 < STRIP_HALF + RULES.met1_space + SPINE_WIDTH / 2 - 1e-9:
        raise ValueError(f"L = {l} um leaves no room for a met1 bus between the S/D strips of a stacked array")

    # Ground tracks close the bundle at both ends, so that every live track
    # has a metal neighbour on each side and couples alike to the gates.
    slots = [ground, *track_slots(groups, split), ground]
    live = slots[1:-1]
    offsets = [(index - (len(slots) - 1) / 2) * TRACK_PITCH for index in range(len(slots))]
    reach = max(offsets) + LANDING_REACH
    if reach > w / 2 + 1e-9:
        raise ValueError(f"W = {w} um is too narrow for {len(slots)} S/D tracks over each unit")
    chosen = unit_slots(pattern, groups, slots)
    by_letter = {group.letter: group for group in groups}

    # geometry
    space = kind.diff_space
    unit_width, _ = mos.size(w, l, fingers)
    dummy_width, _ = mos.size(w, l, 1)
    pitch_x, pitch_y = unit_width + space, w + space
    rows, columns = len(pattern), len(pattern[0])
    core = kdb.DBox(0, 0, columns * pitch_x - space, rows * pitch_y - space)
    top_low = core.top + BAR_GAP
    bottom_low = core.bottom - BAR_GAP - mos.BAR_HEIGHT
    finger_bottom, finger_top = bottom_low, top_low + mos.BAR_HEIGHT

    cell = layout.create_cell(name)
    result = Array(layout, cell, list(pattern), (pitch_x, pitch_y), {group.name: [] for group in groups},
                   tracks=slots, centre=core.center(), core=core)
    nets = {*gates, *slots}
    result.wiring = {net: [] for net in nets}

    def wire(net, layer, shape):
        result.wiring[net].append((layer, shape))
        return shape

    def row_y(row):
        return (rows - 1 - row) * pitch_y

    # units
    unit, unit_diff = unit_cell(layout, f"{name}_unit", w, l, fingers, reach)
    strips = strip_places(l, fingers)
    for row, line in enumerate(pattern):
        for column, letter in enumerate(line):
            group = by_letter[letter]
            x0, y0 = column * pitch_x, row_y(row)
            instance = cell.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(x0, y0)))
            instance.set_property(GROUP_PROPERTY, group.name)
            result.units[group.name].append(unit_diff.moved(x0, y0))
            y = y0 + w / 2 + offsets[chosen[(row, column)]]
            for x in strips:
                d.via1(cell, x0 + x, y)
                wire(group.plate, "via1", kdb.DPoint(x0 + x, y))

    # gate fingers and bars, column by column
    bars = {"top": [], "bottom": []}
    for column in range(columns):
        x0 = column * pitch_x
        for left in finger_places(l, fingers):
            d.box(cell, "poly", x0 + left, finger_bottom, x0 + left + l, finger_top)
        left, right = x0 + mos.SD_LENGTH, x0 + unit_width - mos.SD_LENGTH
        for end, low in (("top", top_low), ("bottom", bottom_low)):
            _, metal = mos.poly_bar(cell, left, right, low)
            bars[end].append(wire(gates[column], "met1", metal))

    # dummy columns
    dummy, dummy_diff, dummy_strips = dummy_cell(layout, f"{name}_dummy", model, w, l)
    dummy_tops = {}
    dummy_places = {"left": core.left - space - dummy_width, "right": core.right + space}
    for side, x0 in dummy_places.items():
        for row in range(rows):
            instance = cell.insert(kdb.DCellInstArray(dummy.cell_index(), kdb.DTrans(x0, row_y(row))))
            instance.set_property(GROUP_PROPERTY, DUMMY_GROUP)
            result.dummies.append(dummy_diff.moved(x0, row_y(row)))
        left = x0 + mos.SD_LENGTH
        d.box(cell, "poly", left, finger_bottom, left + l, finger_top)
        metals = [mos.poly_bar(cell, left, left + l, low)[1] for low in (top_low, bottom_low)]
        inner = dummy_strips[-1] if side == "left" else dummy_strips[0]
        dummy_tops[side] = (inner.moved(x0, 0), metals)

    # gate wiring at both ends: met1 joins neighbouring columns of one net,
    # and the net whose columns lie apart runs on met2 over the others
    gate_labels = {}
    for end in ("top", "bottom"):
        metal = bars[end]
        for net, found in runs.items():
            for run in found:
                if len(run) > 1:
                    joint = kdb.DBox(metal[run[0]].left, metal[run[0]].bottom, metal[run[-1]].right, metal[run[0]].top)
                    gate_labels.setdefault((net, end), wire(net, "met1", d.draw(cell, "met1", joint)))
            if net not in apart:
                gate_labels.setdefault((net, end), metal[found[0][0]])
        for net in apart:
            places = [column for run in runs[net] for column in run]
            y = metal[0].center().y
            line = d.box(cell, "met2", metal[places[0]].left, y - TRACK_WIDTH / 2,
                         metal[places[-1]].right, y + TRACK_WIDTH / 2)
            gate_labels[(net, end)] = wire(net, "met2", line)
            for column in places:
                x = column * pitch_x + unit_width / 2
                d.via1(cell, x, y, lower="x")
                wire(net, "via1", kdb.DPoint(x, y))

    # guard ring
    top_contacts = top_low + RULES.licon_poly_enc + RULES.licon
    bottom_contacts = bottom_low + mos.BAR_HEIGHT - RULES.licon_poly_enc - RULES.licon
    room = END_ROOM if stacked else 0.0
    array_box = kdb.DBox(core.left - space - dummy_width, bottom_contacts - room,
                         core.right + space + dummy_width, top_contacts + room)
    outer_left = array_box.left - SIDE_MARGIN
    outer_right = array_box.right + SIDE_MARGIN
    inner = kdb.DBox(outer_left - CLEARANCE, array_box.bottom - CLEARANCE,
                     outer_right + CLEARANCE, array_box.top + CLEARANCE)
    ring = guardring.draw_ring(cell, inner, "p", kind.thick_oxide)
    result.ring = ring

    # dummies tied to the ring by a met1 plate over each dummy column
    for side, (strip, metals) in dummy_tops.items():
        strap = ring.sides[side]
        left, right = (strap.center().x, strip.right) if side == "left" else (strip.left, strap.center().x)
        d.box(cell, "met1", left, min(m.bottom for m in metals), right, max(m.top for m in metals))

    # S/D tracks over every row
    track_left = core.left + strips[0] - LANDING_REACH
    track_right = core.left + (columns - 1) * pitch_x + strips[-1] + LANDING_REACH
    dummy_middle = [x0 + dummy_width / 2 for x0 in dummy_places.values()]
    track_y = {}
    for row in range(rows):
        for slot, net in enumerate(slots):
            y = row_y(row) + w / 2 + offsets[slot]
            track_y.setdefault(net, []).append(y)
            left, right = track_left, track_right
            if net == ground:
                left, right = dummy_middle[0] - LANDING_REACH, dummy_middle[1] + LANDING_REACH
                for x in dummy_middle:
                    d.via1(cell, x, y)
                    wire(net, "via1", kdb.DPoint(x, y))
            track = d.box(cell, "met2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
            result.track_boxes[(row, slot)] = wire(net, "met2", track)

    # buses over the array, one for each track of a row, at mirrored places
    # over a gate finger so that no via2 stands on a via1: met3, or met1
    # in a stacked array
    centres = sorted(column * pitch_x + left + l / 2 for column in range(columns)
                     for left in finger_places(l, fingers))
    high = max(max(track_y[net]) for net in live)
    low = min(min(track_y[net]) for net in live)
    reach3 = RULES.via2 / 2 + RULES.via2_met3_enc
    labelled = set()
    for index, net in enumerate(live):
        wanted = core.left + (index + 0.5) * core.width() / len(live)
        lean = -1 if index < len(live) / 2 else 1
        x = min(centres, key=lambda place: (abs(place - wanted), lean * place))
        if stacked:
            bus = d.box(cell, "met1", x - SPINE_WIDTH / 2, low - LANDING_REACH,
                        x + SPINE_WIDTH / 2, high + LANDING_REACH)
            wire(net, "met1", bus)
            for y in track_y[net]:
                d.via1(cell, x, y)
                wire(net, "via1", kdb.DPoint(x, y))
        else:
            bus = d.box(cell, "met3", x - BUS_WIDTH / 2, low - reach3, x + BUS_WIDTH / 2, high + reach3)
            wire(net, "met3", bus)
            for y in track_y[net]:
                d.via2(cell, x, y, alone=False)
                wire(net, "via2", kdb.DPoint(x, y))
        if net not in labelled:
            labelled.add(net)
            d.pin(cell, "met1" if stacked else "met3", net, bus)

    # risers of the gate nets joined in met1, clear of the met2 line
    if stacked:
        for end, sense in (("top", 1), ("bottom", -1)):
            for net, found in runs.items():
                if net in apart:
                    continue
                joint = gate_labels[(net, end)]
                x = snap((bars[end][found[0][0]].left + bars[end][found[0][-1]].right) / 2)
                y = snap(joint.center().y + sense * (RISER_REACH - PAD_HALF))
                wire(net, "met1", d.box(cell, "met1", x - SPINE_WIDTH / 2, joint.center().y, x + SPINE_WIDTH / 2, y))
                result.risers[(net, end)] = wire(net, "met2", d.via1(cell, x, y, lower="x"))
                wire(net, "via1", kdb.DPoint(x, y))

    # labels of the gate nets and ground
    result.gate_lines = dict(gate_labels)
    for net in runs:
        shape = gate_labels[(net, "top")]
        d.pin(cell, "met2" if net in apart else "met1", net, shape)
    d.pin(cell, "met1", ground, ring.sides["bottom"])

    # implants and markers over the diffusion, up to the ring's own implant
    diffs = kdb.DBox(array_box.left, core.bottom, array_box.right, core.top)
    guardring.fill_inside(cell, ring, [(kind, diffs)])

    result.area_um2 = ring.outer.width() * ring.outer.height()
    return result


# ----------------------------------------------------------------------------
# Specimen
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
    check_dummies(subckt, model, w, l, len(array.dummies))
    return array
