# ----------------------------------------------------------------------------
# ringcheck.py
# Closed, contacted tap rings around listed targets
# ----------------------------------------------------------------------------

"""python3 -m coomcap.checks.ringcheck LIST GDS [GDS ...]"""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..pdk.tech import LAYERS
from .connect import Connectivity

# no point of a ring may lie farther than this from one of its contacts, um
CONTACT_REACH = 1.0

# The circle around a contact is a polygon drawn just inside it, so a ring
# is judged short of contacts by at most about 2 nm at 1 um, never the
# other way.
CIRCLE_SIDES = 64

TARGETS = ("ndiff", "pdiff", "diff")
RING_TYPES = ("p", "n")


class InputError(Exception):
    """An input that the check cannot use."""


@dataclass
class Entry:
    cell:   str
    target: str
    ring:   str
    net:    str
    box:    kdb.DBox = None

    def __str__(self):
        return f"{self.cell} {self.target} {self.ring} {self.net}"


@dataclass
class Ring:
    box:    kdb.DBox
    width:  float
    reach:  float       # farthest point from a contact, None past the limit
    net:    str
    faults: list

    def __str__(self):
        return (f"ring ({self.box.left:.3f}, {self.box.bottom:.3f})-({self.box.right:.3f}, {self.box.top:.3f}), "
                f"least width {self.width:.3f} um, farthest {self.reach:.3f} um from a contact")


@dataclass
class Result:
    entry:  Entry
    passed: bool
    detail: str = ""
    rings:  list = field(default_factory=list)

    def __str__(self):
        if self.passed:
            return f"pass {self.entry}: " + "; ".join(str(ring) for ring in self.rings)
        return f"FAIL {self.entry}: {self.detail}"


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------


def read_list(path):
    """Entries of a ring list, or InputError naming the line that does not parse."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read the list {path}: {error}") from None

    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path} line {number}"
        if len(words) != 4:
            raise InputError(f"{where}: expected cell, target, ring and net, found '{line.strip()}'")
        cell, target, ring, net = words
        entry = Entry(cell, target, ring, net)
        if target not in TARGETS:
            try:
                x0, y0, x1, y1 = (float(value) for value in target.split(","))
            except ValueError:
                raise InputError(f"{where}: unknown target '{target}' (ndiff, pdiff, diff or x0,y0,x1,y1)") from None
            if not (math.isfinite(x0 + y0 + x1 + y1) and x0 < x1 and y0 < y1):
                raise InputError(f"{where}: the box {target} has no area")
            entry.box = kdb.DBox(x0, y0, x1, y1)
        if ring not in RING_TYPES:
            raise InputError(f"{where}: unknown ring type '{ring}' (p or n)")
        entries.append(entry)

    if not entries:
        raise InputError(f"{path} lists no entry")
    return entries


def read_layouts(paths):
    """Every GDS file, read, by path."""
    if not paths:
        raise InputError("no GDS file given")
    layouts = {}
    for path in map(str, paths):
        if not Path(path).is_file():
            raise InputError(f"no GDS file {path}")
        layout = kdb.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            raise InputError(f"cannot read {path}: {error}") from None
        layouts[path] = layout
    return layouts


def flat_copy(layouts, name):
    """A layout holding a flat copy of the named cell, or None and the reason."""
    found = [path for path, layout in layouts.items() if layout.has_cell(name)]
    if not found:
        return None, f"cell {name} is in none of the GDS files"
    if len(found) > 1:
        return None, f"cell {name} is ambiguous, found in {', '.join(found)}"
    source = layouts[found[0]]
    layout = kdb.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell(name)
    top.copy_tree(source.cell(name))
    top.flatten(True)
    return layout, None


def shapes(cell, name):
    """Merged shapes of one drawing layer of a flat cell."""
    index = cell.layout().find_layer(*LAYERS[name])
    return kdb.Region() if index is None else kdb.Region(cell.shapes(index)).merged()


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------


def target_region(cell, entry):
    diff = shapes(cell, "diff")
    if entry.target == "ndiff":
        region = diff & shapes(cell, "nsdm")
    elif entry.target == "pdiff":
        region = diff & shapes(cell, "psdm")
    elif entry.target == "diff":
        region = diff
    else:
        box = entry.box.to_itype(cell.layout().dbu)
        region = kdb.Region(box) if cell.bbox().overlaps(box) else kdb.Region()
    return (region - shapes(cell, "tap")).merged()


def typed_tap(cell, kind):
    tap = shapes(cell, "tap")
    if kind == "p":
        return ((tap & shapes(cell, "psdm")) - shapes(cell, "nwell")).merged()
    return (tap & shapes(cell, "nsdm") & shapes(cell, "nwell")).merged()


def hole_around(polygon, piece):
    """Area of the ring's hole that holds the piece, or None."""
    for index in range(polygon.holes()):
        hole = kdb.Polygon(list(polygon.each_point_hole(index)))
        if (kdb.Region(piece) - kdb.Region(hole)).is_empty():
            return hole.area()
    return None


def grown(cuts, radius):
    """Every cut grown by radius in database units, with round corners."""
    templates = {}
    region = kdb.Region()
    for cut in cuts:
        size = (cut.width(), cut.height())
        if size not in templates:
            points = []
            for step in range(CIRCLE_SIDES):
                angle = 2 * math.pi * (step + 0.5) / CIRCLE_SIDES
                dx, dy = radius * math.cos(angle), radius * math.sin(angle)
                points.append(kdb.Point(int(dx) + (size[0] if dx > 0 else 0), int(dy) + (size[1] if dy > 0 else 0)))
            templates[size] = kdb.Polygon(points)
        region.insert(templates[size].moved(cut.left, cut.bottom))
    return region


def judge_ring(polygon, cell, nets, net):
    """Width, contact reach and net of one ring, and what keeps it from qualifying."""
    dbu = cell.layout().dbu
    region = kdb.Region(polygon)
    extent = polygon.bbox()
    width = min(pair.distance() for pair in region.width_check(extent.width() + extent.height()).each())
    faults = []

    # net, probed inside the ring
    points = list(polygon.decompose_trapezoids()[0].each_point())
    inside = kdb.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))
    name = nets.label_at("tap", inside.x * dbu, inside.y * dbu) or ""
    if not name:
        faults.append("is on no named net")
    elif name != net:
        faults.append(f"is on net {name}")

    # contacts on the ring, under li
    cuts = [cut.bbox() for cut in shapes(cell, "licon").inside(region).inside(shapes(cell, "li")).each()]
    limit = round(CONTACT_REACH / dbu)
    gaps = region - grown(cuts, limit)
    reach = None
    if not gaps.is_empty():
        centre = next(gaps.each()).bbox().center().to_dtype(dbu)
        faults.append(f"has a stretch with no contact within {CONTACT_REACH} um at ({centre.x:.3f}, {centre.y:.3f})")
    else:
        # largest distance to a contact, to one database unit
        low, high = 0, limit
        while high - low > 1:
            middle = (low + high) // 2
            if (region - grown(cuts, middle)).is_empty():
                high = middle
            else:
                low = middle
        reach = high * dbu

    return Ring(extent.to_dtype(dbu), width * dbu, reach, name, faults)


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------


def judge(entry, layouts):
    layout, reason = flat_copy(layouts, entry.cell)
    if layout is None:
        return Result(entry, False, reason)
    cell = layout.cell(entry.cell)
    target = target_region(cell, entry)
    if target.is_empty():
        return Result(entry, False, f"the target {entry.target} is empty in cell {entry.cell}")

    dbu = layout.dbu
    rings = [polygon for polygon in typed_tap(cell, entry.ring).each() if polygon.holes()]
    nets = None
    judged = {}
    used = []
    failures = []
    pieces = sorted(target.each(), key=lambda piece: (piece.bbox().bottom, piece.bbox().left))
    for piece in pieces:
        centre = piece.bbox().center().to_dtype(dbu)
        where = f"the piece at ({centre.x:.3f}, {centre.y:.3f})"
        around = sorted((area, index) for index, polygon in enumerate(rings)
                        if (area := hole_around(polygon, piece)) is not None)
        if not around:
            failures.append(f"no closed {entry.ring} ring around {where}")
            continue

        # innermost first, and the first that qualifies passes the piece
        chosen = None
        for _, index in around:
            if index not in judged:
                nets = nets or Connectivity(layout, cell)
                judged[index] = judge_ring(rings[index], cell, nets, entry.net)
            if not judged[index].faults:
                chosen = index
                break
        if chosen is None:
            innermost = "innermost " if len(around) > 1 else ""
            faults = " and ".join(judged[around[0][1]].faults)
            failures.append(f"the {innermost}{entry.ring} ring around {where} {faults}")
        elif chosen not in used:
            used.append(chosen)

    if failures:
        return Result(entry, False, f"{failures[0]} ({len(failures)} of {len(pieces)} pieces fail)")
    return Result(entry, True, rings=[judged[index] for index in used])


def check(list_path, gds_paths):
    """One Result for each entry of the list, in its order."""
    entries = read_list(list_path)
    layouts = read_layouts(gds_paths)
    return [judge(entry, layouts) for entry in entries]


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        results = check(argv[0], argv[1:])
    except InputError as error:
        print(f"ringcheck: {error}", file=sys.stderr)
        return 2

    for result in results:
        print(result)
    failed = sum(not result.passed for result in results)
    if failed:
        print(f"ringcheck: {failed} of {len(results)} entries failed")
        return 1
    print(f"ringcheck: all {len(results)} entries passed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
