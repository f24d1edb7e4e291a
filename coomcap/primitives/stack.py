# ----------------------------------------------------------------------------
# stack.py
# Split MOS-capacitor array with MiM units stacked over it
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from ..pdk import draw as d
from ..pdk.schematic import DUMMY_INSTANCE, Group, check_dummies, groups_of, subcircuit, unit_sizes
from ..pdk.spice import Subckt
from ..pdk.tech import GRID, MIM, RULES, snap
from .mimcap import (INSET, MODEL, PLATE_GAP, SAME_GAP, TAB, UNIT_STEP, check_layout, check_line, draw_unit,
                     runs)
from .moscap import GROUP_PROPERTY, SPLIT_PATTERN, check_split, moscap_array

PORTS = ["T1", "X", "A", "B", "F", "VSS"]
SPLIT = (("C1a", "C1b"),)

# GDS attribute that marks a MiM unit instance, beside its group
MIM_PROPERTY = 2
MIM_MARK = "mim"

# schematic instance prefix of the MiM units: group name
MIM_GROUPS = {
    "XM1a_": "C1a",
    "XM1b_": "C1b",
    "XM2_":  "C2",
}

# met3 island under a via2 with a via3 stacked on it, of the least met3 area
ISLAND_SHORT = snap(MIM.via3 + 2 * MIM.via3_met3_enc)
ISLAND_LONG = round(math.ceil(RULES.met3_area / ISLAND_SHORT / UNIT_STEP - 1e-9) * UNIT_STEP, 6)

# capm edge to the centre of a via2 on a bottom-plate tab
VIA2_REACH = MIM.capm_via2_space + RULES.via2 / 2

# met2 beyond the centre of a via2 at the end of a line
LANDING = RULES.via2 / 2 + RULES.via2_met2_enc
LINE_WIDTH = RULES.via2 + 2 * RULES.via2_met2_side

# met3 around a via2 on a plate
PAD3 = max(RULES.via2 / 2 + RULES.via2_met3_enc, RULES.met3_width / 2)


@dataclass
class Stack:
    """What the stacked generator drew, for tests and benches."""

    array:      object                                # the MOS array under the MiM units
    mim:        dict = field(default_factory=dict)    # group name: [capm boxes]
    places:     dict = field(default_factory=dict)    # (row, column): capm box
    plates:     dict = field(default_factory=dict)    # net: [met3 bottom plates]
    islands:    dict = field(default_factory=dict)    # (gate net, end): met3 island
    wiring:     dict = field(default_factory=dict)    # net: [(layer, box)] added over the array
    area_um2:   float = 0.0

    @property
    def cell(self):
        return self.array.cell

    @property
    def centre(self):
        return self.array.centre


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------


def gap(first, second):
    """capm to capm between two units: one plate net merges, two need the plate space."""
    return SAME_GAP if first == second else PLATE_GAP


def _edges(start, size, spaces):
    edges = [snap(start)]
    for space in spaces:
        edges.append(snap(edges[-1] + size + space))
    return edges


def capm_places(pattern, groups, w, l, centre):
    """capm box of every unit, (row, column): box, all centred on the array.

    Columns share one set of x places. Each column is its own stack of rows,
    so the columns of one plate net, whose rows merge at the capm space,
    stand shorter than those that change net between rows.
    """
    by_letter = {group.letter: group for group in groups}
    rows, columns = len(pattern), len(pattern[0])
    across = [gap([by_letter[line[c]].plate for line in pattern], [by_letter[line[c + 1]].plate for line in pattern])
              for c in range(columns - 1)]
    lefts = _edges(centre.x - (columns * w + sum(across)) / 2, w, across)
    places = {}
    for column in range(columns):
        nets = [by_letter[line[column]].plate for line in pattern]
        down = [gap(nets[r], nets[r + 1]) for r in range(rows - 1)]
        bottoms = _edges(centre.y - (rows * l + sum(down)) / 2, l, list(reversed(down)))[::-1]
        for row in range(rows):
            places[(row, column)] = kdb.DBox(lefts[column], bottoms[row], lefts[column] + w, bottoms[row] + l)
    return places


def clear_of(box, others, space):
    """Whether box keeps space from every box of others, in x or in y."""
    for other in others:
        grown = d.grow(other, space - 1e-6)
        apart = box.left >= grown.right or box.right <= grown.left or box.bottom >= grown.top or box.top <= grown.bottom
        if not apart:
            return False
    return True


def check_over_own(places, pattern, groups, units):
    """Raise ValueError unless each capm lies over its own group's diffusion and no other's."""
    by_letter = {group.letter: group for group in groups}
    for (row, column), box in places.items():
        own = by_letter[pattern[row][column]].name
        region = kdb.DBox(box.left + 1e-6, box.bottom + 1e-6, box.right - 1e-6, box.top - 1e-6)
        if not any(region.overlaps(diff) for diff in units[own]):
            raise ValueError(f"the MiM unit at row {row}, column {column} is not over a MOS unit of {own}")
        for name, diffs in units.items():
            if name != own and any(region.overlaps(diff) for diff in diffs):
                raise ValueError(f"the MiM unit of {own} at row {row}, column {column} lies over a MOS unit of {name}")


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------


def moscap_stack(layout, name, model, w, l, fingers, groups, pattern, mim_w, mim_l,
                 split=SPLIT, ground="VSS"):
    """Draw a split MOS-capacitor array with a MiM unit over each MOS unit.

    The MOS array is the stacked form of moscap_array. Each cap_mim_m3_1
    unit stands over a MOS unit of its own group and in parallel with it:
    the bottom plate (met3) on the group's S/D net, the top plate (capm,
    via3 and met4) on its gate net. The inner group's plates merge into
    one and reach its met2 tracks through via2 in the gaps between its
    columns. Each plate run of an outer column has a tab outward, where a
    via2 lands on its net's track, carried out beyond the core. The top
    plates of an outer column share a met4 strap, and those of the inner
    group one pad. The left strap reaches the top gate line through a met3
    island at the left side, the right strap the bottom line at the right
    side, and the pad reaches the inner gate net's riser through an island
    at the top and at the bottom. Every island keeps Magic's space to
    unrelated metal3 from every capm.

    The capm stands over edges of diffusion, poly, li1 and met1. Rule
    capm.10 of the foundry forbids that, and sky130A.lydrc codes it, but
    neither deck that sign-off runs checks it.
    """
    for size in (mim_w, mim_l):
        if size < MIM.capm_width - 1e-9:
            raise ValueError(f"{MODEL}: a unit of {size} um is under the least capm width of {MIM.capm_width} um")
        if abs(size / UNIT_STEP - round(size / UNIT_STEP)) > 1e-6:
            raise ValueError(f"{MODEL}: W and L must be whole steps of {UNIT_STEP * 1000:g} nm "
                             f"(W = {mim_w}, L = {mim_l})")
    first, second, inner = check_layout(pattern, groups, split)
    array = moscap_array(layout, name, model, w, l, fingers, groups, pattern, split, ground, stacked=True)
    cell = array.cell
    centre = array.centre
    if abs(snap(centre.x) - centre.x) > 1e-6 or abs(snap(centre.y) - centre.y) > 1e-6:
        raise ValueError(f"the array's centre ({centre.x:.4f}, {centre.y:.4f}) is off the "
                         f"{GRID * 1000:g} nm grid, so no MiM unit can follow the half turn")
    if (inner.gate, "top") not in array.risers:
        raise ValueError(f"the gate net {inner.gate} of {inner.name} has no riser to reach its top plates")
    outline = cell.dbbox()
    by_letter = {group.letter: group for group in groups}
    rows, columns = len(pattern), len(pattern[0])

    places = capm_places(pattern, groups, mim_w, mim_l, centre)
    check_over_own(places, pattern, groups, array.units)
    result = Stack(array, {group.name: [] for group in groups}, places)
    result.wiring = {net: [] for net in {ground, *(g.gate for g in groups), *(g.plate for g in groups)}}

    def wire(net, layer, shape):
        result.wiring[net].append((layer, shape))
        return shape

    # units
    unit = draw_unit(layout, f"{name}_mim", mim_w, mim_l)
    for (row, column), box in sorted(places.items()):
        group = by_letter[pattern[row][column]]
        instance = cell.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(box.left, box.bottom)))
        instance.set_property(GROUP_PROPERTY, group.name)
        instance.set_property(MIM_PROPERTY, MIM_MARK)
        result.mim[group.name].append(box)
    capms = list(places.values())

    # islands: the split halves' gate line at the sides, the inner gate at the ends
    for end, side in (("top", "left"), ("bottom", "right")):
        line = array.gate_lines[(first.gate, end)]
        y = line.center().y
        x = outline.left + ISLAND_SHORT / 2 if side == "left" else outline.right - ISLAND_SHORT / 2
        island = _island(cell, x, y, ISLAND_SHORT, ISLAND_LONG)
        far = x - LANDING if side == "left" else x + LANDING
        near = line.left if side == "left" else line.right
        wire(first.gate, "met2", d.box(cell, "met2", far, line.bottom, near, line.top))
        result.islands[(first.gate, end)] = wire(first.gate, "met3", island)
    for end, sense in (("top", 1), ("bottom", -1)):
        riser = array.risers[(inner.gate, end)]
        x = riser.center().x
        y = outline.top - ISLAND_SHORT / 2 if end == "top" else outline.bottom + ISLAND_SHORT / 2
        island = _island(cell, x, y, ISLAND_LONG, ISLAND_SHORT)
        low, high = sorted((riser.center().y, y + sense * LANDING))
        wire(inner.gate, "met2", d.box(cell, "met2", x - LINE_WIDTH / 2, low, x + LINE_WIDTH / 2, high))
        result.islands[(inner.gate, end)] = wire(inner.gate, "met3", island)
    for key, island in result.islands.items():
        if not clear_of(island, capms, MIM.capm_plate_space):
            raise ValueError(f"the island of {key[0]} at the {key[1]} lies within {MIM.capm_plate_space} um "
                             f"of a capm, so the MiM units are too large for the array")
        if not outline.contains(island.p1) or not outline.contains(island.p2):
            raise ValueError(f"the island of {key[0]} at the {key[1]} leaves the cell")

    # bottom plate of the inner group, with via2 in the gaps between its columns
    inside = [column for column in range(columns) if all(line[column] == inner.letter for line in pattern)]
    block = d.grow(places[(0, inside[0])] + places[(rows - 1, inside[-1])], MIM.capm_met3_enc)
    wire(inner.plate, "met3", d.draw(cell, "met3", block))
    result.plates[inner.plate] = [block]
    for left, right in zip(inside, inside[1:]):
        x = snap((places[(0, left)].right + places[(0, right)].left) / 2)
        for row in range(rows):
            for slot, net in enumerate(array.tracks):
                if net == inner.plate:
                    y = array.track_boxes[(row, slot)].center().y
                    d.via2(cell, x, y, alone=False)
                    wire(net, "via2", kdb.DPoint(x, y))

    # bottom plates of the outer columns, each run with a tab outward
    for column, outward in ((0, -1), (columns - 1, 1)):
        for letter, top, bottom in runs([line[column] for line in pattern]):
            net = by_letter[letter].plate
            run = places[(top, column)] + places[(bottom, column)]
            plate = d.grow(run, MIM.capm_met3_enc)
            if outward < 0:
                plate = kdb.DBox(run.left - TAB, plate.bottom, plate.right, plate.top)
                x = snap(run.left - VIA2_REACH)
            else:
                plate = kdb.DBox(plate.left, plate.bottom, run.right + TAB, plate.top)
                x = snap(run.right + VIA2_REACH)
            wire(net, "met3", d.draw(cell, "met3", plate))
            result.plates.setdefault(net, []).append(plate)
            for row in range(top, bottom + 1):
                for slot, track_net in enumerate(array.tracks):
                    if track_net != net:
                        continue
                    track = array.track_boxes[(row, slot)]
                    near = track.left if outward < 0 else track.right
                    wire(net, "met2", d.box(cell, "met2", x - outward * LANDING, track.bottom, near, track.top))

                    # A track near the run's edge lands its via2 inside the
                    # plate, so that no via2 pad nears another run's capm.
                    y = min(max(track.center().y, plate.bottom + PAD3), plate.top - PAD3)
                    if abs(y - track.center().y) > 1e-6:
                        low, high = sorted((track.center().y, y))
                        wire(net, "met2", d.box(cell, "met2", x - LINE_WIDTH / 2, low, x + LINE_WIDTH / 2, high))
                    d.via2(cell, x, y, alone=False)
                    wire(net, "via2", kdb.DPoint(x, y))

    # top plates: a met4 strap on each outer column, one pad on the inner group
    straps = {}
    for column in (0, columns - 1):
        run = places[(0, column)] + places[(rows - 1, column)]
        straps[column] = wire(first.gate, "met4", d.draw(cell, "met4", d.grow(run, -INSET)))
    pad = places[(0, inside[0])] + places[(rows - 1, inside[-1])]
    pad = wire(inner.gate, "met4", d.draw(cell, "met4", d.grow(pad, -INSET)))

    # met4 to the islands
    for (net, end), island in result.islands.items():
        if net == first.gate:
            strap = straps[0] if end == "top" else straps[columns - 1]
            if end == "top":
                arm = kdb.DBox(island.left, island.bottom, strap.right, island.top)
            else:
                arm = kdb.DBox(strap.left, island.bottom, island.right, island.top)
            wire(net, "met4", d.draw(cell, "met4", arm))
            leg = kdb.DBox(strap.left, min(strap.bottom, island.bottom), strap.right, max(strap.top, island.top))
            wire(net, "met4", d.draw(cell, "met4", leg))
        else:
            leg = kdb.DBox(island.left, min(pad.bottom, island.bottom), island.right, max(pad.top, island.top))
            wire(net, "met4", d.draw(cell, "met4", leg))

    result.area_um2 = outline.width() * outline.height()
    drawn = cell.dbbox()
    if max(abs(a - b) for a, b in zip((drawn.left, drawn.bottom, drawn.right, drawn.top),
                                      (outline.left, outline.bottom, outline.right, outline.top))) > 1e-6:
        raise ValueError(f"the MiM wiring leaves the outline of the MOS array {outline}")
    return result


def _island(cell, x, y, width, height):
    """A met3 island with a via2 and a via3 stacked at its centre; returns the met3."""
    island = d.box(cell, "met3", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    d.via2(cell, x, y, alone=False)
    half = MIM.via3 / 2
    d.box(cell, "via3", x - half, y - half, x + half, y + half)
    return island


# ----------------------------------------------------------------------------
# Specimen
# ----------------------------------------------------------------------------


def mim_units(name, instances):
    """Groups of the MiM units of a schematic and their one W and L.

    Returns {group name: (top plate net, bottom plate net, units)}, W and L.
    """
    found, sizes = {}, set()
    for instance in instances:
        prefix = next((key for key in MIM_GROUPS if instance.name.startswith(key)), None)
        if prefix is None or not instance.name[len(prefix):].isdigit():
            raise ValueError(f"{name}: {instance.name} belongs to no MiM group")
        w, l, _, top, bottom = check_line(name, instance)
        sizes.add((w, l))
        group = MIM_GROUPS[prefix]
        seen = found.setdefault(group, [top, bottom, 0])
        if (seen[0], seen[1]) != (top, bottom):
            raise ValueError(f"{name}: the MiM units of {group} do not share one top and one bottom plate net")
        seen[2] += 1
    if not found:
        raise ValueError(f"{name}: the schematic lists no MiM units ({', '.join(MIM_GROUPS)})")
    if len(sizes) != 1:
        raise ValueError(f"{name}: every MiM unit must have one size, found {sorted(sizes)}")
    w, l = sizes.pop()
    return {group: tuple(seen) for group, seen in found.items()}, w, l


def check_pairs(name, groups, mim):
    """Raise ValueError unless each group's MiM units match its MOS units in nets and count."""
    by_name = {group.name: group for group in groups}
    for group_name in mim:
        if group_name not in by_name:
            raise ValueError(f"{name}: {group_name} has MiM units but no MOS units")
    for group in groups:
        if group.name not in mim:
            raise ValueError(f"{name}: {group.name} has no MiM units")
        top, bottom, units = mim[group.name]
        if (top, bottom) != (group.gate, group.plate):
            raise ValueError(f"{name}: the MiM units of {group.name} join {top} and {bottom}, but its MOS "
                             f"units join {group.gate} and {group.plate}")
        if units != group.units:
            raise ValueError(f"{name}: {group.name} has {group.units} MOS units but {units} MiM units")


def stack_specimen(layout, name, schematic=None, pattern=None):
    """Draw a stacked split array sized from its schematic."""
    subckt = subcircuit(name, schematic, PORTS)
    stacked = [instance for instance in subckt.instances
               if instance.name.startswith(tuple(MIM_GROUPS)) or instance.model == MODEL]
    mos = Subckt(subckt.name, subckt.ports, [instance for instance in subckt.instances if instance not in stacked])
    model, w, l, fingers = unit_sizes(mos)
    groups = groups_of(mos)
    mim, mim_w, mim_l = mim_units(name, stacked)
    check_split(groups, SPLIT)
    check_split([Group(group, "", top, bottom, units) for group, (top, bottom, units) in mim.items()], SPLIT)
    check_pairs(name, groups, mim)
    result = moscap_stack(layout, name, model, w, l, fingers, groups, pattern or SPLIT_PATTERN, mim_w, mim_l)

    # the schematic's dummies must be the drawn ones
    if not any(instance.name == DUMMY_INSTANCE for instance in mos.instances):
        raise ValueError(f"{name}: the schematic lists no {DUMMY_INSTANCE}, but {len(result.array.dummies)} "
                         f"dummy fingers are drawn")
    check_dummies(mos, model, w, l, len(result.array.dummies))
    return result
