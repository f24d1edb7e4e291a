# ----------------------------------------------------------------------------
# moscap.py
# MOS-capacitor unit arrays with split halves
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as kdb

from . import draw as d
from . import guardring, mos
from .tech import RULES

DUMMY = "D"

# GDS attribute on each unit instance that names its group
GROUP_PROPERTY = 1

# met2 tracks: width holds a via1 or via2 landing, pitch adds a metal space
TRACK_WIDTH = max(RULES.via1 + 2 * RULES.via1_side, RULES.via2 + 2 * RULES.via2_met2_side)
TRACK_PITCH = TRACK_WIDTH + RULES.met2_space

# Gate tracks between rows: the via landings of two facing rows, which may
# be on different nets, must clear each other by a met1 space.
LANDING = RULES.via1 + 2 * RULES.via1_side
CHANNEL_PITCH = LANDING + RULES.met1_space + 0.06

# met3 buses on both sides of the array
BUS_WIDTH = 0.34
BUS_PITCH = BUS_WIDTH + RULES.met3_space

# clearance from the array's drawn extent to buses and to the ring
CLEARANCE = 0.50
UNIT_GAP_X = 0.30


@dataclass(frozen=True)
class Group:
    """A named set of units sharing one gate net and one S/D net."""

    name:   str
    letter: str
    gate:   str
    plate:  str
    units:  int


@dataclass
class Array:
    """What the array generator drew, for tests and benches."""

    layout:     kdb.Layout
    cell:       kdb.Cell
    pattern:    list                                  # rows top first, dummy ring included
    pitch:      tuple
    units:      dict = field(default_factory=dict)    # group name: [diff boxes]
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
    if not pattern or any(len(line) != len(pattern[0]) for line in pattern):
        raise ValueError("the placement pattern must be a non-empty rectangle of letters")
    letters = {group.letter: group for group in groups}
    if DUMMY in letters or len(letters) != len(groups):
        raise ValueError(f"each group needs its own letter, and '{DUMMY}' is kept for dummies")
    for line in pattern:
        for mark in line:
            if mark not in letters and mark != DUMMY:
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


def with_ring(pattern):
    """The pattern inside one ring of dummy units."""
    width = len(pattern[0]) + 2
    return [DUMMY * width, *(DUMMY + line + DUMMY for line in pattern), DUMMY * width]


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------


def plate_order(plates, split):
    """S/D nets across a row: each split pair's halves at mirrored places."""
    first = [pair[0] for pair in split if pair[0] in plates and pair[1] in plates]
    second = [pair[1] for pair in split if pair[0] in plates and pair[1] in plates]
    middle = [net for net in plates if net not in first and net not in second]
    return [*reversed(second), *middle, *first], first, second


def moscap_array(layout, name, model, w, l, fingers, groups, pattern,
                 split=(("C1a", "C1b"),), ground="VSS"):
    """Draw a common-centroid MOS-capacitor array and return an Array.

    Every unit is one transistor with source and drain tied and its gate
    contacted at both ends. Groups take their gate net and S/D net from
    Group. The core pattern is surrounded by a ring of dummy units, whose
    gates and S/D are tied to ground, and the whole array sits in a P+ guard
    ring on ground.

    Rows carry their S/D nets on met2 tracks over the units, and gate nets
    run on met2 tracks in the channels between rows. Every net has a met3
    bus on each side where it is reached. The first half of each split pair
    is reached on the left and the second on the right, at mirrored places,
    so a pattern that maps one half onto the other under a half turn gives
    both halves the same wiring.
    """
    kind = mos.check(model, w, l, fingers)
    if kind.polarity != "n":
        raise ValueError(f"{model}: MOS capacitors are drawn in NMOS only")
    check_split(groups, split)
    check_pattern(pattern, groups)
    full = with_ring(pattern)
    by_letter = {group.letter: group for group in groups}
    by_name = {group.name: group for group in groups}
    pairs = [(by_name[a].plate, by_name[b].plate) for a, b in split if a in by_name and b in by_name]

    # unit cell
    unit = layout.create_cell(f"{name}_unit")
    device = mos.draw_device(unit, model, w, l, fingers, markers=False, ends=("top", "bottom"))
    top_bar, bottom_bar = device.bars["top"], device.bars["bottom"]
    centre_x = device.diff.center().x
    pitch_x = unit.dbbox().width() + UNIT_GAP_X
    pitch_y = top_bar.center().y + 2 * CHANNEL_PITCH - bottom_bar.center().y

    # gate nets: both channel edges carry the first, the middle the second
    gates = sorted({group.gate for group in groups})
    if len(gates) > 2:
        raise ValueError(f"at most two gate nets fit the channels between rows, not {len(gates)}")
    channel = {"low": gates[0], "middle": gates[-1], "high": gates[0]}

    # S/D nets: ground at both edges of each row
    plates = sorted({group.plate for group in groups})
    order, left_plates, right_plates = plate_order(plates, pairs)
    across = [ground, *order, ground]
    middle = device.diff.center().y
    offsets = [(index - (len(across) - 1) / 2) * TRACK_PITCH for index in range(len(across))]
    room = min(middle - device.strips[0].bottom, device.strips[0].top - middle)
    if max(offsets) + RULES.via1 / 2 + RULES.via1_enc > room:
        raise ValueError(f"W = {w} um is too narrow for {len(across)} S/D tracks over each unit")
    grounds = [middle + offsets[0], middle + offsets[-1]]
    plate_y = {net: middle + offset for net, offset in zip(order, offsets[1:-1])}

    cell = layout.create_cell(name)
    rows = len(full)
    result = Array(layout, cell, full, (pitch_x, pitch_y), {group.name: [] for group in groups})

    # units, their gate landings and their S/D vias
    for row_from_top, line in enumerate(full):
        row = rows - 1 - row_from_top
        y0 = row * pitch_y
        for column, mark in enumerate(line):
            x0 = column * pitch_x
            instance = cell.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(x0, y0)))
            group = by_letter.get(mark)
            instance.set_property(GROUP_PROPERTY, group.name if group else "dummy")
            strips = [strip.moved(x0, y0) for strip in device.strips]
            if group is None:
                _tie_dummy(cell, strips, top_bar.moved(x0, y0), bottom_bar.moved(x0, y0))
                for strip in strips:
                    for y in grounds:
                        d.via1(cell, strip.center().x, y0 + y)
                continue
            result.units[group.name].append(device.diff.moved(x0, y0))
            middle_track = group.gate != channel["low"]
            _land_gate(cell, x0 + centre_x, y0 + top_bar.center().y, +1, middle_track)
            _land_gate(cell, x0 + centre_x, y0 + bottom_bar.center().y, -1, middle_track)
            for strip in strips:
                d.via1(cell, strip.center().x, y0 + plate_y[group.plate])

    array_box = cell.dbbox()

    # buses on each side, gates innermost
    shared = [net for net in order if net not in left_plates + right_plates]
    sides = {"left": [*gates, *left_plates, *shared], "right": [*gates, *right_plates, *shared]}
    bus_x = {}
    for side, nets in sides.items():
        sign = -1 if side == "left" else 1
        edge = array_box.left if side == "left" else array_box.right
        for index, net in enumerate(nets):
            bus_x[(side, net)] = edge + sign * (CLEARANCE + BUS_WIDTH / 2 + index * BUS_PITCH)
    outer_left = min(bus_x.values()) - BUS_WIDTH / 2
    outer_right = max(bus_x.values()) + BUS_WIDTH / 2
    inner = kdb.DBox(outer_left - CLEARANCE, array_box.bottom - CLEARANCE,
                     outer_right + CLEARANCE, array_box.top + CLEARANCE)
    ring = guardring.draw_ring(cell, inner, "p", kind.thick_oxide)
    result.ring = ring

    # tracks
    reached = {}
    drawn_channels = set()

    def track(net, y, left, right):
        half = TRACK_WIDTH / 2
        reach = RULES.via1 / 2 + RULES.via1_enc
        d.box(cell, "met2", left - reach, y - half, right + reach, y + half)
        for side in ("left", "right"):
            x = bus_x.get((side, net))
            if x is not None:
                d.via2(cell, x, y, alone=False)
                reached.setdefault((side, net), []).append(y)

    ring_left, ring_right = ring.sides["left"].center().x, ring.sides["right"].center().x
    for row_from_top, line in enumerate(full):
        row = rows - 1 - row_from_top
        y0 = row * pitch_y
        for y in grounds:
            d.via1(cell, ring_left, y0 + y, lower="x")
            d.via1(cell, ring_right, y0 + y, lower="x")
            track(ground, y0 + y, ring_left, ring_right)
        if DUMMY * len(line) == line:
            continue
        for net in order:
            track(net, y0 + plate_y[net], bus_x[("left", sides["left"][-1])], bus_x[("right", sides["right"][-1])])
        for low in (y0 + top_bar.center().y, y0 + bottom_bar.center().y - 2 * CHANNEL_PITCH):
            for offset, place in ((0, "low"), (CHANNEL_PITCH, "middle"), (2 * CHANNEL_PITCH, "high")):
                net = channel[place]
                y = low + offset
                if (net, round(y, 4)) in drawn_channels:
                    continue
                drawn_channels.add((net, round(y, 4)))
                track(net, y, bus_x[("left", net)], bus_x[("right", net)])

    # buses, labelled on the left
    for (side, net), ys in sorted(reached.items()):
        if net == ground:
            continue
        x = bus_x[(side, net)]
        reach = BUS_WIDTH / 2 + 0.1
        bus = d.box(cell, "met3", x - BUS_WIDTH / 2, min(ys) - reach, x + BUS_WIDTH / 2, max(ys) + reach)
        if side == "left" or net in right_plates:
            d.pin(cell, "met3", net, bus)
    d.pin(cell, "met1", ground, ring.sides["bottom"])

    # implants and markers over the units, up to the ring's own implant
    diffs = kdb.DBox()
    for row_from_top, line in enumerate(full):
        for column, _ in enumerate(line):
            diffs += device.diff.moved(column * pitch_x, (rows - 1 - row_from_top) * pitch_y)
    guardring.fill_inside(cell, ring, [(kind, diffs)])

    result.area_um2 = ring.outer.width() * ring.outer.height()
    return result


def _tie_dummy(cell, strips, top_bar, bottom_bar):
    """Join a dummy's S/D strips to both its gate bars in met1."""
    top = min(strip.top for strip in strips)
    d.box(cell, "met1", strips[0].left, top - RULES.met1_width, strips[-1].right, top_bar.bottom + RULES.met1_width)
    bottom = max(strip.bottom for strip in strips)
    d.box(cell, "met1", strips[0].left, bottom + RULES.met1_width, strips[-1].right, bottom_bar.top - RULES.met1_width)


def _land_gate(cell, x, bar_y, sense, middle):
    """Via from a gate bar to its channel track, with a met1 strap to the middle track."""
    y = bar_y + sense * CHANNEL_PITCH if middle else bar_y
    if middle:
        half = LANDING / 2
        d.box(cell, "met1", x - half, bar_y, x + half, y + sense * half)
    d.via1(cell, x, y, lower="x")
