# ----------------------------------------------------------------------------
# bands.py
# Ringed bands, risers, rails and pins of the column blocks
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as kdb

from ..pdk import draw as d
from ..pdk.schematic import device
from ..pdk.tech import RULES, flavour, snap
from ..primitives import guardring, mos
from ..primitives.matched import CLEARANCE, REACH, Row, finger_row, tie
from ..primitives.moscap import TRACK_WIDTH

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
    nets:   dict = field(default_factory=dict)      # net in the band's cell: net of the block
    offset: kdb.DVector = field(default_factory=kdb.DVector)


@dataclass
class Site:
    """A met2 track that a riser may land on, anywhere from lo to hi."""

    net:  str
    band: int
    box:  kdb.DBox
    lo:   float
    hi:   float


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


def check_instances(subckt, nets, block, extra=()):
    """Raise ValueError on an instance that is neither a device in nets, one of extra, nor a dummy."""
    for instance in subckt.instances:
        if instance.name not in nets and instance.name not in extra and not instance.name.startswith("XD_"):
            raise ValueError(f"{subckt.name}: {instance.name} is neither a device of the {block} nor a dummy")


def read_sizes(subckt, nets):
    """{instance: (flavour, W, L, m)} of every device in nets, each wired as nets gives it."""
    sizes = {}
    for instance, wiring in nets.items():
        sizes[instance] = device(subckt, instance)
        wired = subckt.instance(instance).nets
        if wired != list(wiring):
            raise ValueError(f"{subckt.name}: {instance} is wired {' '.join(wired)}, "
                             f"not {' '.join(wiring)} as drawn")
    return sizes


def check_dummies(subckt, drawn):
    """Raise ValueError unless the schematic's XD_ dummies are exactly the drawn ones."""
    listed = {instance.name for instance in subckt.instances if instance.name.startswith("XD_")}
    for instance, dummy in drawn.items():
        line = dummy_line(instance, dummy)
        if instance not in listed:
            raise ValueError(f"{subckt.name}: the schematic lacks the drawn dummy '{line}'")
        net, model, w, l, count, body = dummy
        if subckt.instance(instance).nets != [net, net, net, body] or device(subckt, instance) != (model, w, l, count):
            raise ValueError(f"{subckt.name}: {instance} must read '{line}', as drawn")
    extra = sorted(listed - set(drawn))
    if extra:
        raise ValueError(f"{subckt.name}: {', '.join(extra)} of the schematic are not drawn")


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------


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


# ----------------------------------------------------------------------------
# Risers
# ----------------------------------------------------------------------------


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


def intersect(first, second):
    result = []
    for lo, hi in first:
        for low, high in second:
            if max(lo, low) <= min(hi, high):
                result.append((max(lo, low), min(hi, high)))
    return result


def feasible(groups):
    spans = [(site.lo, site.hi) for site in groups[0]]
    for group in groups[1:]:
        spans = intersect(spans, [(site.lo, site.hi) for site in group])
    return spans


def _clear(x, low, high, placed):
    for other, other_low, other_high in placed:
        overlap = low < other_high + RULES.met3_space and other_low < high + RULES.met3_space
        if overlap and abs(x - other) < RISER_PITCH - 1e-9:
            return False
    return True


def choose(spans, low, high, placed, hint):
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
# Dummies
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


def dummy_line(name, dummy):
    net, model, w, l, count, body = dummy
    return f"{name} {net} {net} {net} {body} sky130_fd_pr__{model} W={w:g} L={l:g} m={count}"
