# ----------------------------------------------------------------------------
# mimcap.py
# MiM-capacitor unit arrays with split halves
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from . import draw as d
from .moscap import GROUP_PROPERTY, Group, check_pattern, check_split
from .tech import GRID, LABELS_MET4, MIM, PINS_MET4, RULES, snap

MODEL = "sky130_fd_pr__cap_mim_m3_1"
DUMMY = "D"

# cap_mim_m3_1 at the nominal corner is C = ca (W + dw)(L + dw), with ca and
# dw from sw_cap_mim_ca and sw_cap_mim_dw in
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice,
# the models that sign-off simulates. They hold no separate perimeter term,
# so dw stands for the edge.
AREA_CAP = 2.0      # fF/um2
EDGE_BIAS = 0.15    # um

# capacitance of each group in fF
TARGETS = {
    "C1a": 128.0,
    "C1b": 128.0,
    "C2":  256.0,
}

# placement of C1a (A), C1b (B) and C2 (F), which a half turn maps onto
# itself with A and B exchanged
PATTERN = [
    "AFFB",
    "BFFA",
    "BFFA",
    "AFFB",
]

PORTS = ["T1", "X", "A", "B", "F", "VSS"]
SPLIT = (("C1a", "C1b"),)

# ----------------------------------------------------------------------------
# Spacing
# ----------------------------------------------------------------------------

# capm to capm between neighbouring units. Magic holds every met3 of another
# net, a tab included, 1.34 um from capm, where the KLayout deck measures
# plates only 0.14 um around capm, so a tab widens its gap.
SAME_GAP = MIM.capm_space                                           # one bottom plate, merged
PLATE_GAP = 2 * MIM.capm_met3_enc + MIM.plate_space                 # two bottom plates
TAB = MIM.capm_via2_space + RULES.via2 + RULES.via2_met3_enc        # bottom plate beyond capm
TAB_GAP = TAB + MIM.capm_plate_space                                # a tab on one side

# Unit sides keep to twice the grid, so that unit centres and via arrays lie
# on the grid and a half turn maps them onto it.
UNIT_STEP = 2 * GRID

# met4 edge inside capm over a via3 array
INSET = MIM.capm_via3_enc - MIM.via3_met4_enc

# met2 lines and met1 spines under the array
LINE_WIDTH = RULES.via2 + 2 * RULES.via2_met2_side
LINE_PITCH = LINE_WIDTH + RULES.met2_space
SPINE_WIDTH = RULES.via1 + 2 * RULES.via1_side
VIA2_OFFSET = MIM.capm_via2_space + RULES.via2 / 2


@dataclass
class MimArray:
    """What the array generator drew, for tests and benches."""

    layout:     kdb.Layout
    cell:       kdb.Cell
    pattern:    list                                  # rows top first, dummy ring included
    gaps_x:     list                                  # capm to capm, left to right
    gaps_y:     list                                  # capm to capm, top to bottom
    units:      dict = field(default_factory=dict)    # group name: [capm boxes]
    outline:    kdb.DBox = None
    area_um2:   float = 0.0


# ----------------------------------------------------------------------------
# Unit size
# ----------------------------------------------------------------------------


def capacitance(w, l):
    """Nominal capacitance of one cap_mim_m3_1 in fF."""
    return AREA_CAP * (w + EDGE_BIAS) * (l + EDGE_BIAS)


def unit_side(target):
    """W = L of a square unit of target fF, in unit steps."""
    if not target > 0:
        raise ValueError(f"a unit capacitance must be positive, not {target} fF")
    side = round(round((math.sqrt(target / AREA_CAP) - EDGE_BIAS) / UNIT_STEP) * UNIT_STEP, 6)
    if side < MIM.capm_width - 1e-9:
        raise ValueError(f"{target} fF needs a unit of {side} um, under the least capm width of {MIM.capm_width} um")
    return side


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------


def half_turn(pattern, first, second):
    """The pattern turned by 180 degrees with two letters exchanged."""
    swap = str.maketrans(first + second, second + first)
    return [line[::-1].translate(swap) for line in reversed(pattern)]


def runs(letters):
    """Maximal runs of one letter down a column: (letter, first row, last row)."""
    found = []
    for row, letter in enumerate(letters):
        if found and found[-1][0] == letter:
            found[-1] = (letter, found[-1][1], row)
        else:
            found.append((letter, row, row))
    return found


def with_ring(pattern):
    """The pattern inside one ring of dummy units."""
    width = len(pattern[0]) + 2
    return [DUMMY * width, *(DUMMY + line + DUMMY for line in pattern), DUMMY * width]


def check_layout(pattern, groups, split):
    """Split halves and the inner group in the places that the wiring needs.

    Returns the first half, the second half and the inner group.
    """
    check_split(groups, split)
    check_pattern(pattern, groups)
    by_name = {group.name: group for group in groups}
    pairs = [(by_name[a], by_name[b]) for a, b in split if a in by_name and b in by_name]
    if len(pairs) != 1 or len(groups) != 3:
        raise ValueError("the MiM array holds one split pair and one other group")
    first, second = pairs[0]
    inner = next(group for group in groups if group not in (first, second))
    if first.gate != second.gate or inner.gate == first.gate:
        raise ValueError(f"{first.name} and {second.name} must share a top plate net that {inner.name} does not")
    plates = [first.plate, second.plate, inner.plate]
    if len(set(plates)) != 3 or len({*plates, first.gate, inner.gate}) != 5:
        raise ValueError("every group needs its own bottom plate net, apart from the top plate nets")
    if half_turn(pattern, first.letter, second.letter) != pattern:
        raise ValueError(f"a half turn of the pattern must map {first.name} onto {second.name}")
    rows, columns = len(pattern), len(pattern[0])
    if columns < 3 or rows % 2:
        raise ValueError("the MiM array needs three columns or more and an even number of rows")
    for line in pattern:
        if {line[0], line[-1]} - {first.letter, second.letter} or set(line[1:-1]) != {inner.letter}:
            raise ValueError(f"the MiM array needs the split halves in the outer columns "
                             f"and {inner.name} in every column between them")
    return first, second, inner


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------


def gaps(pattern):
    """Column and row gaps of the array with its dummy ring, capm to capm.

    The outer columns carry bottom-plate tabs toward the ring. Inner
    columns and rows whose neighbours all share a plate net sit at the
    capm space, with their plates merged.
    """
    rows, columns = len(pattern), len(pattern[0])
    across = [TAB_GAP, PLATE_GAP, *[SAME_GAP] * (columns - 3), PLATE_GAP, TAB_GAP]
    down = [PLATE_GAP]
    for row in range(rows - 1):
        same = pattern[row][0] == pattern[row + 1][0] and pattern[row][-1] == pattern[row + 1][-1]
        down.append(SAME_GAP if same else PLATE_GAP)
    down.append(PLATE_GAP)
    return across, down


def _edges(start, size, spaces):
    """Lower edges of units of one size separated by the given spaces."""
    edges = [start]
    for space in spaces:
        edges.append(snap(edges[-1] + size + space))
    return edges


def _draw_unit(layout, name, w, l):
    """One capacitor: capm, its bottom plate, a via3 array and a met4 pad."""
    unit = layout.create_cell(f"{name}_unit")
    capm = d.box(unit, "capm", 0, 0, w, l)
    d.draw(unit, "met3", d.grow(capm, MIM.capm_met3_enc))
    d.cuts(unit, "via3", d.grow(capm, -MIM.capm_via3_enc), MIM.via3, MIM.via3_space)
    d.draw(unit, "met4", d.grow(capm, -INSET))
    return unit


def mimcap_array(layout, name, w, l, groups, pattern, split=SPLIT, ground="VSS"):
    """Draw a common-centroid cap_mim_m3_1 array and return a MimArray.

    Top plates (capm) are reached from met4 and bottom plates (met3) from
    met2 below. The outer columns hold the split halves, whose shared top
    plate net runs on met4 straps over both columns, joined by a bus in the
    gap above and below the core. The inner group's top plates share one
    met4 pad. Each plate run of an outer column has a met3 tab toward the
    dummy ring, with via2 down to met2. The first half's bottom plate has a
    met1 spine under the left tabs and a met2 line to each of its runs on
    the right, the second half the same turned by 180 degrees, and the
    inner group's merged plate a met2 line along the middle gap. A ring of
    dummy units, both plates on ground, surrounds the core.
    """
    for size in (w, l):
        if size < MIM.capm_width - 1e-9:
            raise ValueError(f"{MODEL}: a unit of {size} um is under the least capm width of {MIM.capm_width} um")
        if abs(size / UNIT_STEP - round(size / UNIT_STEP)) > 1e-6:
            raise ValueError(f"{MODEL}: W and L must be whole steps of {UNIT_STEP * 1000:g} nm (W = {w}, L = {l})")
    first, second, inner = check_layout(pattern, groups, split)
    full = with_ring(pattern)
    across, down = gaps(pattern)
    by_letter = {group.letter: group for group in groups}
    rows, columns = len(full), len(full[0])

    # unit places: x left to right, y of rows top first
    lefts = _edges(MIM.capm_met3_enc, w, across)
    bottoms = list(reversed(_edges(MIM.capm_met3_enc, l, list(reversed(down)))))

    def capm(row, column):
        return kdb.DBox(lefts[column], bottoms[row], lefts[column] + w, bottoms[row] + l)

    cell = layout.create_cell(name)
    unit = _draw_unit(layout, name, w, l)
    result = MimArray(layout, cell, full, across, down, {group.name: [] for group in groups})
    for row, line in enumerate(full):
        for column, mark in enumerate(line):
            instance = cell.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(lefts[column], bottoms[row])))
            group = by_letter.get(mark)
            instance.set_property(GROUP_PROPERTY, group.name if group else "dummy")
            if group:
                result.units[group.name].append(capm(row, column))

    outline = d.grow(capm(rows - 1, 0) + capm(0, columns - 1), MIM.capm_met3_enc)
    result.outline = outline
    _dummy_ring(cell, full, capm, outline.center())

    # bottom plates of the outer columns, with a tab toward the ring
    left, right = 1, columns - 2
    margin = MIM.capm_met3_enc
    plate_runs = {}
    for column, outward in ((left, -1), (right, 1)):
        for letter, top, bottom in runs([line[column - 1] for line in pattern]):
            upper, lower = capm(top + 1, column), capm(bottom + 1, column)
            near = upper.left - TAB if outward < 0 else upper.left - margin
            far = upper.right + margin if outward < 0 else upper.right + TAB
            d.box(cell, "met3", near, lower.bottom - margin, far, upper.top + margin)
            centres = [capm(row + 1, column).center().y for row in range(top, bottom + 1)]
            plate_runs.setdefault((column, by_letter[letter].plate), []).append(centres)

    # inner group's plate, one piece
    block = d.grow(capm(1, 2) + capm(rows - 2, columns - 3), margin)
    d.draw(cell, "met3", block)

    # met2 and met1 under the array
    x_left = snap(capm(1, left).left - VIA2_OFFSET)
    x_right = snap(capm(1, right).right + VIA2_OFFSET)
    middle = snap((bottoms[rows // 2 - 1] + bottoms[rows // 2] + l) / 2)
    lines = _bottom_wiring(cell, plate_runs, first.plate, second.plate, left, right, x_left, x_right, l / 4, middle)
    if any(abs(y - middle) < LINE_PITCH for y in lines.values()):
        raise ValueError(f"a plate line of the split halves meets the line of {inner.name} in the middle gap")
    _line(cell, outline.left, outline.right, middle)
    half = RULES.via2 / 2
    d.cuts(cell, "via2", kdb.DBox(block.left + RULES.via2_met3_enc, middle - half,
                                  block.right - RULES.via2_met3_enc, middle + half), RULES.via2, RULES.via2_space)

    # ports of the bottom plates at the cell's sides
    first_y, second_y = lines[first.plate], lines[second.plate]
    _line(cell, outline.left, x_left, first_y)
    _line(cell, x_right, outline.right, second_y)
    d.pin(cell, "met2", first.plate, _line_box(outline.left, x_left, first_y))
    d.pin(cell, "met2", second.plate, _line_box(x_right, outline.right, second_y))
    d.pin(cell, "met2", inner.plate, _line_box(outline.left, x_left, middle))

    # top plates: straps on the outer columns joined by buses, and one pad
    top_bus = _bus(cell, capm(1, left), capm(1, right), capm(0, left), above=True)
    bottom_bus = _bus(cell, capm(rows - 2, left), capm(rows - 2, right), capm(rows - 1, left), above=False)
    for column in (left, right):
        d.box(cell, "met4", capm(1, column).left + INSET, bottom_bus.bottom, capm(1, column).right - INSET, top_bus.top)
    pin_met4(cell, first.gate, top_bus)
    pad = d.grow(capm(1, 2) + capm(rows - 2, columns - 3), -INSET)
    pin_met4(cell, inner.gate, d.draw(cell, "met4", pad))
    pin_met4(cell, ground, d.grow(capm(0, 0), -INSET))

    result.area_um2 = outline.width() * outline.height()
    return result


def _positions(start, stop, centre):
    """via3 centres between start and stop, an odd grid step of slack toward centre."""
    found = d.cut_positions(start, stop, MIM.via3, MIM.via3_space)
    lead = found[0] - MIM.via3 / 2 - start if found else 0
    trail = stop - found[-1] - MIM.via3 / 2 if found else 0
    if trail - lead > GRID / 2 and (start + stop) / 2 < centre:
        found = [snap(x + GRID) for x in found]
    return found


def _via3_array(cell, region, centre):
    """via3 array in a region, placed so that a half turn about centre keeps it."""
    half = MIM.via3 / 2
    for y in _positions(region.bottom, region.top, centre.y):
        for x in _positions(region.left, region.right, centre.x):
            d.box(cell, "via3", x - half, y - half, x + half, y + half)


def _dummy_ring(cell, full, capm, centre):
    """Join the plates of neighbouring dummies in met3 and met4, with via3 between."""
    margin = MIM.capm_met3_enc
    clear = MIM.capm_via3_space
    for row, line in enumerate(full):
        for column, mark in enumerate(line):
            if mark != DUMMY:
                continue
            here = capm(row, column)
            if column + 1 < len(line) and line[column + 1] == DUMMY:
                there = capm(row, column + 1)
                d.box(cell, "met3", here.right, here.bottom - margin, there.left, here.top + margin)
                d.box(cell, "met4", here.right - INSET, here.bottom + INSET, there.left + INSET, here.top - INSET)
                region = kdb.DBox(here.right + clear, here.bottom + MIM.capm_via3_enc,
                                  there.left - clear, here.top - MIM.capm_via3_enc)
                _via3_array(cell, region, centre)
            if row + 1 < len(full) and full[row + 1][column] == DUMMY:
                there = capm(row + 1, column)
                d.box(cell, "met3", here.left - margin, there.top, here.right + margin, here.bottom)
                d.box(cell, "met4", here.left + INSET, there.top - INSET, here.right - INSET, here.bottom + INSET)
                region = kdb.DBox(here.left + MIM.capm_via3_enc, there.top + clear,
                                  here.right - MIM.capm_via3_enc, here.bottom - clear)
                _via3_array(cell, region, centre)


def _bus(cell, left_unit, right_unit, ring_unit, above):
    """met4 bus in the gap between the core and the dummy row, clear of both pads."""
    if above:
        low, high = left_unit.top - INSET, ring_unit.bottom + INSET
    else:
        low, high = ring_unit.top - INSET, left_unit.bottom + INSET
    low, high = low + MIM.met4_wide_space, high - MIM.met4_wide_space
    if high - low < MIM.met4_width - 1e-9:
        raise ValueError(f"the met4 bus between core and dummies is {high - low:.3f} um, "
                         f"under the least width of {MIM.met4_width} um")
    return d.box(cell, "met4", left_unit.left + INSET, low, right_unit.right - INSET, high)


def _line_box(x0, x1, y):
    half = LINE_WIDTH / 2
    return kdb.DBox(min(x0, x1), snap(y - half), max(x0, x1), snap(y + half))


def _line(cell, x0, x1, y):
    """Horizontal met2 line."""
    return d.draw(cell, "met2", _line_box(x0, x1, y))


def _toward(y, centre):
    """y on the grid, rounded toward the centre so that a half turn keeps it there."""
    steps = (y - centre) / GRID
    steps = math.floor(steps + 1e-6) if steps > 0 else math.ceil(steps - 1e-6)
    return snap(centre + steps * GRID)


def _bottom_wiring(cell, plate_runs, first, second, left, right, x_left, x_right, offset, centre):
    """met2 lines and met1 spines to the tabs of the outer columns.

    The first net has its spine on the left and the second on the right.
    A run on the spine's own side is stacked down to the spine at each
    unit. A run on the far side is reached by a met2 line from the spine,
    landing offset above the centre of the run's top unit for the first net
    and offset below that of its bottom unit for the second, so the two
    nets stay images of each other under a half turn and can share a row.
    Returns the y of each net's outermost line.
    """
    lines = {}
    for net, home, away, x_home, x_away, end, sense in ((first, left, right, x_left, x_right, 0, 1),
                                                         (second, right, left, x_right, x_left, -1, -1)):
        spine = []
        for centres in plate_runs.get((home, net), []):
            for y in [_toward(unit_y, centre) for unit_y in centres]:
                d.via2(cell, x_home, y, alone=False)
                d.via1(cell, x_home, y)
                spine.append(y)
        landed = []
        for centres in plate_runs.get((away, net), []):
            y = _toward(centres[end] + sense * offset, centre)
            d.via2(cell, x_away, y, alone=False)
            d.via1(cell, x_home, y)
            _line(cell, x_home, x_away, y)
            spine.append(y)
            landed.append(y)
        if not landed:
            raise ValueError(f"{net} has no plate in the far outer column")
        for other, ys in lines.items():
            if any(abs(y - mine) < LINE_PITCH for y in ys for mine in landed):
                raise ValueError(f"the plate lines of {other} and {net} meet in one row")
        lines[net] = landed
        half = SPINE_WIDTH / 2
        d.box(cell, "met1", x_home - half, min(spine) - half, x_home + half, max(spine) + half)
    return {first: max(lines[first]), second: min(lines[second])}


# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------


def pin_met4(cell, text, shape):
    """Label a net on met4: a text at the box centre and a pin box."""
    layout = cell.layout()
    centre = shape.center()
    cell.shapes(layout.layer(*LABELS_MET4["met4"])).insert(kdb.DText(text, kdb.DTrans(centre.x, centre.y)))
    cell.shapes(layout.layer(*PINS_MET4["met4"])).insert(shape)


def labels(cell):
    """Every text in the cell, met4 included, as {text: [(layer name, x, y)]}."""
    found = d.labels(cell)
    index = cell.layout().find_layer(*LABELS_MET4["met4"])
    for shape in cell.shapes(index).each() if index is not None else []:
        if shape.is_text():
            found.setdefault(shape.dtext.string, []).append(("met4", shape.dtext.x, shape.dtext.y))
    return found


# ----------------------------------------------------------------------------
# Specimen
# ----------------------------------------------------------------------------


def unit_instances(subckt):
    """Groups, unit W and L, and the dummy count of a MiM array schematic."""
    # specimens imports this module, so its helpers are taken at call time
    from .specimens import DUMMY_INSTANCE, GROUPS, KIT_PREFIX

    found, sizes, dummies = {}, set(), 0
    for instance in subckt.instances:
        if instance.model != MODEL:
            raise ValueError(f"{subckt.name}: {instance.name} is a {instance.model}, not a {MODEL[len(KIT_PREFIX):]}")
        missing = [key for key in ("w", "l") if key not in instance.params]
        if missing:
            raise ValueError(f"{subckt.name}: {instance.name} gives no {', '.join(missing)}")
        if len(instance.nets) != 2:
            raise ValueError(f"{subckt.name}: {instance.name} must have two plates, not {len(instance.nets)} nets")
        sizes.add((instance.params["w"], instance.params["l"]))
        count = instance.params.get("m", 1)
        if instance.name == DUMMY_INSTANCE:
            if instance.nets != ["VSS", "VSS"] or count != int(count):
                raise ValueError(f"{subckt.name}: {DUMMY_INSTANCE} must be a whole count of units with both plates on VSS")
            dummies = int(count)
            continue
        prefix = next((key for key in GROUPS if instance.name.startswith(key)), None)
        if prefix is None or not instance.name[len(prefix):].isdigit():
            raise ValueError(f"{subckt.name}: {instance.name} belongs to no capacitor group")
        if count != 1:
            raise ValueError(f"{subckt.name}: {instance.name} must be one unit, not m = {count:g}")
        name, letter = GROUPS[prefix]
        top, bottom = instance.nets
        seen = found.setdefault(name, [letter, top, bottom, 0])
        if (seen[1], seen[2]) != (top, bottom):
            raise ValueError(f"{subckt.name}: the units of {name} do not share one top and one bottom plate net")
        seen[3] += 1
    if len(sizes) != 1:
        raise ValueError(f"{subckt.name}: every unit must have one size, found {sorted(sizes)}")
    w, l = sizes.pop()
    groups = [Group(name, letter, top, bottom, units) for name, (letter, top, bottom, units) in found.items()]
    return groups, w, l, dummies


def check_targets(groups, w, l, targets=TARGETS):
    """Raise ValueError unless every group's units give its target capacitance."""
    for group in groups:
        if group.name not in targets:
            raise ValueError(f"{group.name} has no target capacitance")
        side = unit_side(targets[group.name] / group.units)
        if abs(w - side) > UNIT_STEP / 2 or abs(l - side) > UNIT_STEP / 2:
            raise ValueError(f"{group.name}: {targets[group.name]:g} fF in {group.units} units needs "
                             f"W = L = {side} um, not W = {w:g} L = {l:g}")


def mimcap_specimen(layout, name, schematic=None, pattern=PATTERN):
    """Draw a split MiM-capacitor array sized from its schematic."""
    from .specimens import subcircuit

    subckt = subcircuit(name, schematic, PORTS)
    groups, w, l, dummies = unit_instances(subckt)
    check_split(groups, SPLIT)
    check_targets(groups, w, l)
    array = mimcap_array(layout, name, w, l, groups, pattern)
    drawn = sum(line.count(DUMMY) for line in array.pattern)
    if dummies != drawn:
        raise ValueError(f"{name}: the schematic lists {dummies} dummy units but {drawn} are drawn")
    return array
