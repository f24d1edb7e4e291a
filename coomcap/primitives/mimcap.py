# ----------------------------------------------------------------------------
# mimcap.py
# MiM-capacitor unit arrays with split halves
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from ..pdk import draw as d
from ..pdk.schematic import DUMMY_INSTANCE, Group, group_of, subcircuit
from ..pdk.tech import GRID, LABELS_MET4, MIM, PINS_MET4, RULES, snap
from .moscap import DUMMY_GROUP, GROUP_PROPERTY, check_pattern, check_split

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# cap_mim_m3_1 at the nominal corner is C = ca (W + dw)(L + dw), with ca and
# dw from sw_cap_mim_ca and sw_cap_mim_dw in
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice,
# the models that sign-off simulates. They hold no separate perimeter term,
# so dw stands for the edge.
AREA_CAP = 2.0      # fF/um2
EDGE_BIAS = 0.15    # um

# Device capacitance of each group in fF, at the nominal corner. These are
# set below the extracted C1a = C1b = 127.874 fF and C2 = 255.822 fF of
# moscap_nvt at tt by the wiring that extraction adds (about 6.5 fF on A and
# B and 14.3 fF on F, to T1 and X together), so that the extracted totals of
# the two arrays agree.
TARGETS = {
    "C1a": 121.06,
    "C1b": 121.06,
    "C2":  242.11,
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

# dummies as thin as capm allows
DUMMY_WIDTH = MIM.capm_width

# capm of the top and bottom rows to the cell edge, over a met4 bus of the
# least width at the wide-metal space from their pads
BUS_EDGE = MIM.met4_wide_space + MIM.met4_width - INSET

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
    pattern:    list                                  # rows top first
    gaps_x:     list                                  # capm to capm, dummies included, left to right
    gaps_y:     list                                  # capm to capm, top to bottom
    units:      dict = field(default_factory=dict)    # group name: [capm boxes]
    dummies:    list = field(default_factory=list)    # capm box of each dummy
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
    """Column and row gaps of the array, capm to capm.

    The column gaps run from the left dummy to the right one. The outer
    columns carry bottom-plate tabs toward the dummies. Inner columns and
    rows whose neighbours all share a plate net sit at the capm space, with
    their plates merged.
    """
    rows, columns = len(pattern), len(pattern[0])
    across = [TAB_GAP, PLATE_GAP, *[SAME_GAP] * (columns - 3), PLATE_GAP, TAB_GAP]
    down = []
    for row in range(rows - 1):
        same = pattern[row][0] == pattern[row + 1][0] and pattern[row][-1] == pattern[row + 1][-1]
        down.append(SAME_GAP if same else PLATE_GAP)
    return across, down


def _edges(start, sizes, spaces):
    """Lower edges of a run of units of the given sizes and spaces."""
    edges = [start]
    for size, space in zip(sizes, spaces):
        edges.append(snap(edges[-1] + size + space))
    return edges


def draw_unit(layout, name, w, l):
    """One capacitor: capm, its bottom plate, a via3 array and a met4 pad."""
    unit = layout.create_cell(name)
    capm = d.box(unit, "capm", 0, 0, w, l)
    d.draw(unit, "met3", d.grow(capm, MIM.capm_met3_enc))
    d.cuts(unit, "via3", d.grow(capm, -MIM.capm_via3_enc), MIM.via3, MIM.via3_space)
    d.draw(unit, "met4", d.grow(capm, -INSET))
    return unit


def mimcap_array(layout, name, w, l, groups, pattern, split=SPLIT, ground="VSS"):
    """Draw a common-centroid cap_mim_m3_1 array and return a MimArray.

    Top plates (capm) are reached from met4 and bottom plates (met3) from
    met2 below. The outer columns hold the split halves, whose shared top
    plate net runs on met4 straps over both columns, joined by a bus along
    the top and the bottom edge of the cell. The inner group's top plates
    share one met4 pad. Each plate run of an outer column has a met3 tab
    toward the dummies, with via2 down to met2. The first half's bottom
    plate has a met1 spine under the left tabs and a met2 line to each of
    its runs on the right, the second half the same turned by 180 degrees,
    and the inner group's merged plate a met2 line along the middle gap.
    A dummy column stands at each side, one dummy of the least capm width
    and the unit's height in each row, with both plates on ground.
    """
    for size in (w, l, DUMMY_WIDTH):
        if size < MIM.capm_width - 1e-9:
            raise ValueError(f"{MODEL}: a capm side of {size} um is under the least capm width of {MIM.capm_width} um")
        if abs(size / UNIT_STEP - round(size / UNIT_STEP)) > 1e-6:
            raise ValueError(f"{MODEL}: W and L must be whole steps of {UNIT_STEP * 1000:g} nm (W = {w}, L = {l})")
    first, second, inner = check_layout(pattern, groups, split)
    across, down = gaps(pattern)
    by_letter = {group.letter: group for group in groups}
    rows, columns = len(pattern), len(pattern[0])
    margin = MIM.capm_met3_enc

    # capm places: x of the left dummy, the units and the right dummy, and
    # y of the rows, top first, with a met4 bus beyond the top and bottom rows
    widths = [DUMMY_WIDTH, *[w] * columns]
    lefts = _edges(margin, widths, across)
    bottoms = list(reversed(_edges(BUS_EDGE, [l] * rows, list(reversed(down)))))

    def capm(row, column):
        return kdb.DBox(lefts[column + 1], bottoms[row], lefts[column + 1] + w, bottoms[row] + l)

    def dummy(row, side):
        x = lefts[0] if side < 0 else lefts[-1]
        return kdb.DBox(x, bottoms[row], x + DUMMY_WIDTH, bottoms[row] + l)

    outline = kdb.DBox(0, 0, snap(lefts[-1] + DUMMY_WIDTH + margin), snap(bottoms[0] + l + BUS_EDGE))

    cell = layout.create_cell(name)
    unit = draw_unit(layout, f"{name}_unit", w, l)
    result = MimArray(layout, cell, list(pattern), across, down, {group.name: [] for group in groups},
                      outline=outline)
    for row, line in enumerate(pattern):
        for column, mark in enumerate(line):
            place = capm(row, column)
            instance = cell.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(place.left, place.bottom)))
            instance.set_property(GROUP_PROPERTY, by_letter[mark].name)
            result.units[by_letter[mark].name].append(place)

    # dummy columns
    dummy_unit = draw_unit(layout, f"{name}_dummy", DUMMY_WIDTH, l)
    for side in (-1, 1):
        for row in range(rows):
            place = dummy(row, side)
            instance = cell.insert(kdb.DCellInstArray(dummy_unit.cell_index(), kdb.DTrans(place.left, place.bottom)))
            instance.set_property(GROUP_PROPERTY, DUMMY_GROUP)
            result.dummies.append(place)
    _dummy_columns(cell, [[dummy(row, side) for row in range(rows)] for side in (-1, 1)], outline)

    # bottom plates of the outer columns, with a tab toward the dummies
    left, right = 0, columns - 1
    plate_runs = {}
    for column, outward in ((left, -1), (right, 1)):
        for letter, top, bottom in runs([line[column] for line in pattern]):
            upper, lower = capm(top, column), capm(bottom, column)
            near = upper.left - TAB if outward < 0 else upper.left - margin
            far = upper.right + margin if outward < 0 else upper.right + TAB
            d.box(cell, "met3", near, lower.bottom - margin, far, upper.top + margin)
            centres = [capm(row, column).center().y for row in range(top, bottom + 1)]
            plate_runs.setdefault((column, by_letter[letter].plate), []).append(centres)

    # inner group's plate, one piece
    block = d.grow(capm(0, 1) + capm(rows - 1, columns - 2), margin)
    d.draw(cell, "met3", block)

    # met2 and met1 under the array
    x_left = snap(capm(0, left).left - VIA2_OFFSET)
    x_right = snap(capm(0, right).right + VIA2_OFFSET)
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
    top_bus = _bus(cell, capm(0, left), capm(0, right), above=True)
    bottom_bus = _bus(cell, capm(rows - 1, left), capm(rows - 1, right), above=False)
    for column in (left, right):
        d.box(cell, "met4", capm(0, column).left + INSET, bottom_bus.bottom, capm(0, column).right - INSET, top_bus.top)
    pin_met4(cell, first.gate, top_bus)
    pad = d.grow(capm(0, 1) + capm(rows - 1, columns - 2), -INSET)
    pin_met4(cell, inner.gate, d.draw(cell, "met4", pad))
    pin_met4(cell, ground, d.grow(dummy(0, -1), -INSET))

    drawn = cell.dbbox()
    if drawn != outline:
        raise ValueError(f"{name}: the drawing spans {drawn}, not the outline {outline}")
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


def _dummy_columns(cell, columns, outline):
    """Join the plates of each dummy column and tie both columns to ground.

    The bottom plates of a column merge in met3 and the top plates in met4,
    with via3 down to met3 in each gap between dummies. A met3 pad beyond
    the top and the bottom dummy takes a via2 down to a met2 line that runs
    across the cell to the other column.
    """
    margin = MIM.capm_met3_enc
    centre = outline.center()
    reach = MIM.capm_via2_space + RULES.via2 / 2
    for dummies in columns:
        top, bottom = dummies[0], dummies[-1]
        d.box(cell, "met3", top.left - margin, bottom.bottom - margin, top.right + margin, top.top + margin)
        d.box(cell, "met4", top.left + INSET, bottom.bottom + INSET, top.right - INSET, top.top - INSET)
        for upper, lower in zip(dummies, dummies[1:]):
            region = kdb.DBox(upper.left + MIM.capm_via3_enc, lower.top + MIM.capm_via3_space,
                              upper.right - MIM.capm_via3_enc, upper.bottom - MIM.capm_via3_space)
            _via3_array(cell, region, centre)
        x = top.center().x
        for y in (snap(top.top + reach), snap(bottom.bottom - reach)):
            d.via2(cell, x, y, alone=False)
    for y in (snap(columns[0][0].top + reach), snap(columns[0][-1].bottom - reach)):
        _line(cell, outline.left, outline.right, y)


def _bus(cell, left_unit, right_unit, above):
    """met4 bus along a row of units, beyond it, clear of their pads."""
    if above:
        low = left_unit.top - INSET + MIM.met4_wide_space
    else:
        low = left_unit.bottom + INSET - MIM.met4_wide_space - MIM.met4_width
    return d.box(cell, "met4", left_unit.left + INSET, low, right_unit.right - INSET, low + MIM.met4_width)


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


def check_line(where, instance, single=True):
    """W, L, m, top plate and bottom plate of one cap_mim_m3_1 line of a schematic.

    Raises ValueError unless the line names the model, gives W and L and
    joins two plates, and, where single is set, stands for one unit.
    """
    if instance.model != MODEL:
        raise ValueError(f"{where}: {instance.name} is a {instance.model}, not a {MODEL}")
    missing = [key for key in ("w", "l") if key not in instance.params]
    if missing:
        raise ValueError(f"{where}: {instance.name} gives no {', '.join(missing)}")
    if len(instance.nets) != 2:
        raise ValueError(f"{where}: {instance.name} must have two plates, not {len(instance.nets)} nets")
    count = instance.params.get("m", 1)
    if single and count != 1:
        raise ValueError(f"{where}: {instance.name} must be one unit, not m = {count:g}")
    top, bottom = instance.nets
    return instance.params["w"], instance.params["l"], count, top, bottom


def unit_instances(subckt):
    """Groups, unit W and L, and the dummies of a MiM array schematic.

    The dummies are returned as (W, L, count), or None where the schematic
    lists none.
    """
    found, sizes, dummies = {}, set(), None
    for instance in subckt.instances:
        if instance.name == DUMMY_INSTANCE:
            w, l, count, top, bottom = check_line(subckt.name, instance, single=False)
            if (top, bottom) != ("VSS", "VSS") or count != int(count) or count < 1:
                raise ValueError(f"{subckt.name}: {DUMMY_INSTANCE} must be a whole count of dummies "
                                 f"with both plates on VSS")
            dummies = (w, l, int(count))
            continue
        w, l, _, top, bottom = check_line(subckt.name, instance)
        sizes.add((w, l))
        name, letter = group_of(subckt, instance)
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
    subckt = subcircuit(name, schematic, PORTS)
    groups, w, l, dummies = unit_instances(subckt)
    check_split(groups, SPLIT)
    check_targets(groups, w, l)
    array = mimcap_array(layout, name, w, l, groups, pattern)

    # the schematic's dummies must be the drawn ones
    first = array.dummies[0]
    drawn = (round(first.width(), 6), round(first.height(), 6), len(array.dummies))
    if dummies is None or any(abs(listed - made) > 1e-6 for listed, made in zip(dummies, drawn)):
        listed = "none" if dummies is None else _dummy_text(*dummies)
        raise ValueError(f"{name}: {DUMMY_INSTANCE} must be the drawn dummies, "
                         f"{_dummy_text(*drawn)}, not {listed}")
    return array


def _dummy_text(w, l, count):
    return f"W={w:g} L={l:g} m={count}"
