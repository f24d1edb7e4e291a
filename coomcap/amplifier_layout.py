# ----------------------------------------------------------------------------
# amplifier_layout.py
# Layout of the folded-cascode residue amplifier
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as kdb

from . import draw as d
from . import guardring, mos
from .matched import (CLEARANCE, REACH, Row, Terminals, balanced_pattern, diff_pair, finger_row, tie,
                      tracks_fit)
from .mimcap import INSET, check_line
from .moscap import TRACK_WIDTH
from .tech import MIM, RULES, flavour, snap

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

# diffusion to diffusion between the rows of a band
ROW_SPACE = 0.80

# between the drawn extents of neighbouring bands, implants and N-well included
BAND_SPACE = 0.60

# met3 risers between bands
RISER_WIDTH = RULES.via2 + 2 * RULES.via2_met3_enc
RISER_PITCH = RISER_WIDTH + RULES.met3_space

# a via2 landing reaches this far along its met2 track
LANDING_REACH = RULES.via2 / 2 + RULES.via2_met2_enc

# supply rails outside the rings, on met1
RAIL_WIDTH = 0.50
RAIL_SPACE = 0.60

# The OUT riser rises this far above the top band to its via3, and the
# load's capm keeps Magic's capm.11 space from that via's met3 pad.
LOAD_RISE = 0.60
LOAD_STRAP = 0.40

# The column is 40 um wide. A band's rows keep clear of that by the rails,
# the ring and its N-well, and 0.4 um for what a row draws past its
# diffusion.
CELL_WIDTH = 40.0
ROW_LIMIT = snap(CELL_WIDTH - 2 * (RAIL_SPACE + RAIL_WIDTH)
                 - 2 * (CLEARANCE + guardring.TAP_WIDTH + guardring.NWELL_ENC[False]) - 0.4)


@dataclass
class Part:
    """One row of a band: a finger row, or a diode drawn as one transistor."""

    name:      str              # dummies are named after it
    model:     str
    w:         float
    l:         float
    fingers:   int
    pattern:   str
    terminals: dict             # letter: Terminals
    source:    str
    devices:   dict             # letter: instance
    diode:     bool = False

    @property
    def width(self):
        count = self.fingers if self.diode else len(self.pattern) * self.fingers + 2
        return mos.size(self.w, self.l, count)[0]


@dataclass
class Band:
    """A ringed band of rows, placed in the top cell at offset."""

    name:   str
    cell:   kdb.Cell
    body:   str
    parts:  list
    rows:   list
    ring:   object
    nets:   dict = field(default_factory=dict)      # net in the band's cell: net of the amplifier
    offset: kdb.DVector = field(default_factory=kdb.DVector)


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


def check_devices(cell, nets, sizes):
    """Raise ValueError unless sizes gives a thin-oxide device of the body's polarity for every instance."""
    missing = [name for name in nets if name not in sizes]
    if missing:
        raise ValueError(f"{cell} needs sizes for {', '.join(missing)}")
    for name, (model, w, l, count) in sizes.items():
        kind = mos.check(model, w, l, count)
        body = nets[name][3]
        if kind.polarity != ("n" if body == "VSS" else "p"):
            raise ValueError(f"{name} has its body on {body}, so it cannot be a {model}")
        if kind.thick_oxide:
            raise ValueError(f"{name}: {cell} takes thin-oxide devices only, not {model}")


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


def shares(counts, pieces):
    """Split each count over pieces as evenly as it goes, the remainders spread round."""
    split = [dict() for _ in range(pieces)]
    turn = 0
    for letter, count in counts.items():
        for index in range(pieces):
            share = count // pieces + (1 if (index - turn) % pieces < count % pieces else 0)
            if share:
                split[index][letter] = share
        turn = (turn + count % pieces) % pieces
    return split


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


def fold(part, pieces):
    """A row of one device split into pieces rows, as evenly as its units go."""
    if pieces == 1:
        return [part]
    letter = part.pattern[0]
    step = part.fingers if part.fingers > 1 else 2
    total = len(part.pattern) * part.fingers
    units = total // step
    rows = []
    for index, share in enumerate(shares({letter: units}, pieces)):
        count = share.get(letter, 0) * step + (total % step if index == 0 else 0)
        if not count:
            continue
        fingers = part.fingers
        pattern = letter * (count // fingers)
        rows.append(Part(f"{part.name}{chr(ord('a') + index)}", part.model, part.w, part.l, fingers,
                         pattern, part.terminals, part.source, part.devices, part.diode))
    return rows


def pieces_for(part, limit):
    """The fewest rows that a one-device row folds into within limit."""
    for pieces in range(1, len(part.pattern) + 1):
        if max(row.width for row in fold(part, pieces)) <= limit:
            return pieces
    raise ValueError(f"{', '.join(part.devices.values())}: no fold fits in {limit:g} um")


def pack(parts, limit):
    """Rows side by side, broken into bands where they would pass limit."""
    bands, width = [], 0.0
    for part in parts:
        if part.width > limit:
            raise ValueError(f"{part.name} is {part.width:.2f} um wide, over the {limit:g} um of a band")
        if bands and width + ROW_SPACE + part.width <= limit:
            bands[-1].append(part)
            width += ROW_SPACE + part.width
        else:
            bands.append([part])
            width = part.width
    return bands


def pair_rows(left, right, extra, limit):
    """Bands of two matched devices side by side, folded alike, and a diode after them."""
    pieces = max(pieces_for(left, (limit - ROW_SPACE) / 2), pieces_for(right, (limit - ROW_SPACE) / 2))
    bands = [list(pair) for pair in zip(fold(left, pieces), fold(right, pieces))]
    if sum(part.width for part in bands[-1]) + 2 * ROW_SPACE + extra.width <= limit:
        bands[-1].append(extra)
    else:
        bands.append([extra])
    return bands


# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------


def _diode_row(cell, part, x0, y0):
    """A diode transistor with its drains on its gate bar and a met2 landing on the bar."""
    device = mos.draw_device(cell, part.model, part.w, part.l, part.fingers, x0, y0, markers=False)
    bar = device.bars["top"]
    gate = part.terminals["A"].gate
    for strip in device.strips[1::2]:
        tie(cell, strip, bar, "top")
    x, y = bar.center().x, bar.center().y
    d.via1(cell, x, y, lower="x")
    landing = d.box(cell, "met2", x - REACH, y - TRACK_WIDTH / 2, x + REACH, y + TRACK_WIDTH / 2)
    nets = [part.source if index % 2 == 0 else gate for index in range(len(device.strips))]
    gates = [("A", kdb.DBox(poly.left, y0, poly.right, y0 + part.w)) for poly in device.gates]
    return Row(device.diff, gates, {}, {gate: landing}, list(zip(nets, device.strips)))


def band(layout, name, parts, body, axis=None):
    """Rows side by side in one guard ring, their diffusions' tops on y = 0.

    The gap after parts[axis] is centred on x = 0, or the whole band where
    axis is None. A gate net of neighbouring rows is joined on one met2
    line. Sources on the body net drop to the ring's bottom side on met1,
    except in a row of two gate nets, whose bottom gate bar is in the way.
    Such a row must stand at an end of the band, and its body track runs
    on met2 to the ring's outer side there.
    """
    cell = layout.create_cell(name)
    lefts, right = [], 0.0
    for part in parts:
        lefts.append(right + (ROW_SPACE if lefts else 0.0))
        right = lefts[-1] + part.width
    centre = right / 2 if axis is None else lefts[axis] + parts[axis].width + ROW_SPACE / 2
    lefts = [snap(left - centre) for left in lefts]

    rows = []
    for index, (part, x0) in enumerate(zip(parts, lefts)):
        if part.diode:
            rows.append(_diode_row(cell, part, x0, -part.w))
            continue
        if len({part.terminals[letter].gate for letter in part.pattern}) > 1 and 0 < index < len(parts) - 1:
            raise ValueError(f"{part.name}: a row of two gate nets must stand at an end of its band")
        rows.append(finger_row(cell, part.model, part.w, part.l, part.fingers, part.pattern,
                               part.terminals, part.source, x0, -part.w))

    # gate lines across neighbouring rows
    for left, right in zip(rows, rows[1:]):
        for net in set(left.gate_tracks) & set(right.gate_tracks):
            first, second = left.gate_tracks[net], right.gate_tracks[net]
            if abs(first.center().y - second.center().y) < 1e-6:
                line = d.box(cell, "met2", first.left, first.bottom, second.right, first.top)
                for row in rows:
                    if row.gate_tracks.get(net) in (first, second):
                        row.gate_tracks[net] = line

    inner = d.grow(cell.dbbox(), CLEARANCE)
    kinds = [flavour(part.model) for part in parts]
    ring = guardring.draw_ring(cell, inner, "p" if kinds[0].polarity == "n" else "n")
    guardring.fill_inside(cell, ring, [(kind, row.diff) for kind, row in zip(kinds, rows)])

    # sources on the body net to the ring
    strap = ring.sides["bottom"]
    for index, row in enumerate(rows):
        if len(row.gate_tracks) == 1:
            for net, strip in row.strips:
                if net == body:
                    d.box(cell, "met1", strip.left, strap.center().y, strip.right, strip.center().y)
        elif body in row.tracks:
            track = row.tracks[body]
            x = ring.sides["left" if index == 0 else "right"].center().x
            d.via1(cell, x, track.center().y)
            row.tracks[body] = d.box(cell, "met2", min(x - REACH, track.left), track.bottom,
                                     max(x + REACH, track.right), track.top)
    return Band(name, cell, body, parts, rows, ring)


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


@dataclass
class Site:
    """A met2 track that a riser may land on, anywhere from lo to hi."""

    net:  str
    band: int
    box:  kdb.DBox
    lo:   float
    hi:   float


def sites(bands, skip=()):
    """Landing sites of every net but the bodies and those in skip, in the top cell's um.

    Every S/D track and every gate track is a site, and each site carries
    the index of its band. A net that is both a drain and a gate of one
    row has two sites there, its gate track's first, so that a riser over
    both lands on the gate track and a lone port is labelled on it.
    """
    found = []
    margin = LANDING_REACH + 0.02
    for index, placed in enumerate(bands):
        for row in placed.rows:
            tracks = {**row.tracks, **row.gate_tracks}
            drains = [(net, row.tracks[net]) for net in row.tracks if net in row.gate_tracks]
            for net, box in [*tracks.items(), *drains]:
                net = placed.nets.get(net, net)
                if net == placed.body or net in skip:
                    continue
                moved = box.moved(placed.offset)
                diff = row.diff.moved(placed.offset)
                lo = min(diff.left, moved.left) + margin
                hi = max(diff.right, moved.right) - margin
                found.append(Site(net, index, moved, lo, hi))
    return found


def _intersect(first, second):
    result = []
    for lo, hi in first:
        for low, high in second:
            if max(lo, low) <= min(hi, high):
                result.append((max(lo, low), min(hi, high)))
    return result


def _feasible(groups):
    spans = [(site.lo, site.hi) for site in groups[0]]
    for group in groups[1:]:
        spans = _intersect(spans, [(site.lo, site.hi) for site in group])
    return spans


def _clear(x, low, high, placed):
    for other, other_low, other_high in placed:
        overlap = low < other_high + RULES.met3_space and other_low < high + RULES.met3_space
        if overlap and abs(x - other) < RISER_PITCH - 1e-9:
            return False
    return True


def _choose(spans, low, high, placed, hint):
    """The x in spans nearest hint that keeps a riser pitch from every placed riser."""
    candidates = []
    for lo, hi in spans:
        points = [hint] + [other + step for other, _, _ in placed for step in (-RISER_PITCH, RISER_PITCH)]
        candidates += [snap(min(max(point, lo), hi)) for point in points]
    candidates = [x for x in candidates if any(lo - 1e-9 <= x <= hi + 1e-9 for lo, hi in spans)]
    for x in sorted(set(candidates), key=lambda x: (abs(x - hint), x)):
        if _clear(x, low, high, placed):
            return x
    return None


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
        spans[net] = _feasible(groups)
        if not spans[net]:
            raise ValueError(f"no riser of {net} reaches its tracks in every band")
        ys = [site.box.center().y for group in groups for site in group]
        extents[net] = (min(ys) - RISER_WIDTH / 2, max([max(ys) + RISER_WIDTH / 2, *tops.get(net, ())]))

    chosen, placed = {}, []

    def place(net, x):
        chosen[net] = x
        placed.append((x, *extents[net]))

    if "FOLD1" in routed and "FOLD2" in routed:
        mirrored = _intersect(spans["FOLD1"], [(-hi, -lo) for lo, hi in spans["FOLD2"]])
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
        x = _choose(spans[net], *extents[net], placed, (lo + hi) / 2)
        if x is None:
            raise ValueError(f"no room for the riser of {net} clear of the others")
        place(net, x)
    return chosen, routed


def draw_risers(cell, chosen, routed, tops=None):
    """Land each riser on one track of every band it joins; returns the met3 boxes.

    tops carries the riser of a net up to a given y.
    """
    tops = tops or {}
    risers = {}
    for net, x in chosen.items():
        ys = []
        for group in routed[net]:
            site = next(site for site in group if site.lo - 1e-9 <= x <= site.hi + 1e-9)
            box, y = site.box, site.box.center().y
            if x - LANDING_REACH < box.left or x + LANDING_REACH > box.right:
                d.box(cell, "met2", min(box.left, x - LANDING_REACH), box.bottom,
                      max(box.right, x + LANDING_REACH), box.top)
            d.via2(cell, x, y, alone=False)
            ys.append(y)
        half = RISER_WIDTH / 2
        risers[net] = d.box(cell, "met3", x - half, min(ys) - half, x + half, max([max(ys) + half, *tops.get(net, ())]))
    return risers


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------


def stack(top, levels):
    """Place levels of bands from the top down, the bands of a level side by side."""
    cursor = 0.0
    for level in levels:
        extent_top = max(placed.cell.dbbox().top for placed in level)
        height = max(placed.cell.dbbox().height() for placed in level)
        for placed in level:
            placed.offset = kdb.DVector(placed.offset.x, snap(cursor - extent_top))
            top.insert(kdb.DCellInstArray(placed.cell.cell_index(), kdb.DTrans(placed.offset)))
        cursor = snap(cursor - height - BAND_SPACE)


def merge_wells(top, levels):
    """One N-well over each two neighbouring levels that are lone PMOS bands."""
    for upper, lower in zip(levels, levels[1:]):
        if len(upper) == len(lower) == 1 and upper[0].body == lower[0].body == "VDD":
            wells = [d.grow(level[0].ring.outer.moved(level[0].offset), guardring.NWELL_ENC[False])
                     for level in (upper, lower)]
            d.box(top, "nwell", min(well.left for well in wells), wells[1].bottom,
                  max(well.right for well in wells), wells[0].top)


def draw_rails(top, bands, unstrapped=()):
    """VSS on a met1 rail at the left and VDD at the right, strapped to each band's ring.

    Bands in unstrapped share a ring side with a strapped band and get no
    strap of their own.
    """
    extents = [placed.cell.dbbox().moved(placed.offset) for placed in bands]
    rails = {}
    for net, side in (("VSS", "left"), ("VDD", "right")):
        ringed = [placed for placed in bands if placed.body == net]
        outers = [placed.ring.outer.moved(placed.offset) for placed in ringed]
        if side == "left":
            inner = min(extent.left for extent in extents) - RAIL_SPACE
            x0, x1 = inner - RAIL_WIDTH, inner
        else:
            inner = max(extent.right for extent in extents) + RAIL_SPACE
            x0, x1 = inner, inner + RAIL_WIDTH
        rails[net] = d.box(top, "met1", x0, min(outer.bottom for outer in outers), x1,
                           max(outer.top for outer in outers))
        for placed in ringed:
            if any(placed is other for other in unstrapped):
                continue
            strap = placed.ring.sides[side].moved(placed.offset)
            y = strap.center().y
            d.box(top, "met1", min(x0, strap.left), y - RAIL_WIDTH / 2, max(x1, strap.right), y + RAIL_WIDTH / 2)
    return rails


def pin_ports(top, labels, ports, risers, found, rails):
    """Pin each port on its riser, or else on its lone met2 track, and the supplies on their rails."""
    for port in ports:
        if port in risers:
            labels[port] = ("met3", risers[port])
        else:
            lone = [site for site in found if site.net == port]
            labels[port] = ("met2", lone[0].box)
    labels["VDD"] = ("met1", rails["VDD"])
    labels["VSS"] = ("met1", rails["VSS"])
    for port, (layer, box) in labels.items():
        d.pin(top, layer, port, box)


def finish(top, name):
    """Flatten the cell and hold it to the column's width."""
    top.flatten(-1, True)
    if top.dbbox().width() > CELL_WIDTH + 1e-9:
        raise ValueError(f"{name} is {top.dbbox().width():.2f} um wide, over the column's {CELL_WIDTH:g} um")


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------


def dummies(bands):
    """The end dummies of every finger row, grouped by row and net."""
    found = {}
    for placed in bands:
        for part, row in zip(placed.parts, placed.rows):
            if part.diode:
                continue
            nets = [placed.nets.get(net, net) for net in row.dummies]
            for net in dict.fromkeys(nets):
                name = f"XD_{part.name}" if len(set(nets)) == 1 else f"XD_{part.name}_{net}"
                found[name] = (net, part.model, part.w, part.l, nets.count(net), placed.body)
    return found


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


def dummy_line(name, dummy):
    net, model, w, l, count, body = dummy
    return f"{name} {net} {net} {net} {body} sky130_fd_pr__{model} W={w:g} L={l:g} m={count}"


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
    from .specimens import device, subcircuit

    subckt = subcircuit(name, schematic, PORTS)
    for instance in subckt.instances:
        if instance.name not in NETS and instance.name != LOAD and not instance.name.startswith("XD_"):
            raise ValueError(f"{name}: {instance.name} is neither a device of the amplifier nor a dummy")
    load = None
    if any(instance.name == LOAD for instance in subckt.instances):
        load = load_size(subckt)
    sizes = {}
    for instance, nets in NETS.items():
        sizes[instance] = device(subckt, instance)
        wired = subckt.instance(instance).nets
        if wired != list(nets):
            raise ValueError(f"{name}: {instance} is wired {' '.join(wired)}, not {' '.join(nets)} as drawn")
    amplifier = residue_amp(layout, name, sizes, load)

    # the schematic's dummies must be the drawn ones
    listed = {instance.name for instance in subckt.instances if instance.name.startswith("XD_")}
    for instance, dummy in amplifier.dummies.items():
        line = dummy_line(instance, dummy)
        if instance not in listed:
            raise ValueError(f"{name}: the schematic lacks the drawn dummy '{line}'")
        net, model, w, l, count, body = dummy
        if subckt.instance(instance).nets != [net, net, net, body] or device(subckt, instance) != (model, w, l, count):
            raise ValueError(f"{name}: {instance} must read '{line}', as drawn")
    extra = sorted(listed - set(amplifier.dummies))
    if extra:
        raise ValueError(f"{name}: {', '.join(extra)} of the schematic are not drawn")
    return amplifier
