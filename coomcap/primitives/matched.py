# ----------------------------------------------------------------------------
# matched.py
# Interdigitated rows, common-centroid pair and current mirrors
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as kdb

from ..pdk import draw as d
from ..pdk.schematic import check_dummies, device, subcircuit
from ..pdk.tech import RULES
from . import guardring, mos
from .moscap import TRACK_PITCH, TRACK_WIDTH

DUMMY = "D"

# clearance from the row's drawn extent to the guard ring
CLEARANCE = 0.50

# via1 reach beyond its cut, along a track
REACH = RULES.via1 / 2 + RULES.via1_enc


@dataclass(frozen=True)
class Terminals:
    """Gate and drain nets of one device of a row."""

    gate:  str
    drain: str


@dataclass
class Row:
    """What one finger row drew, in the cell's um."""

    diff:        kdb.DBox
    gates:       list = field(default_factory=list)     # (letter, poly over the diffusion)
    tracks:      dict = field(default_factory=dict)     # S/D net: met2 track
    gate_tracks: dict = field(default_factory=dict)     # gate net: met2 track
    strips:      list = field(default_factory=list)     # (S/D net, met1 strip), left to right
    dummies:     list = field(default_factory=list)     # net of each end dummy


@dataclass
class Matched:
    """A ringed row of matched devices."""

    cell:   kdb.Cell
    row:    Row
    ring:   object
    body:   str


# ----------------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------------


def check_centroid(pattern):
    """Raise ValueError unless every letter of a row pattern has the row's centre."""
    letters = sorted(set(pattern) - {DUMMY})
    if not letters:
        raise ValueError("the pattern names no device")
    middle = Fraction(len(pattern) - 1, 2)
    for letter in letters:
        places = [index for index, mark in enumerate(pattern) if mark == letter]
        centre = Fraction(sum(places), len(places))
        if centre != middle:
            raise ValueError(f"'{letter}' of pattern {pattern} is centred on unit {float(centre)}, "
                             f"not on the row's centre {float(middle)}")


def centred_pattern(counts):
    """A row pattern that gives each letter the same centroid.

    counts maps letters to unit counts. At most one letter may have an odd
    count, and it takes the middle place. The rest are spread over both
    halves in mirror image.
    """
    odd = [letter for letter, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"no common-centroid row holds {counts}: more than one odd count")
    places = []
    for letter, count in sorted(counts.items()):
        half = count // 2
        places += [(Fraction(2 * index + 1, 2 * half), letter) for index in range(half)]
    side = "".join(letter for _, letter in sorted(places))
    centre = odd[0] if odd else ""
    return side[::-1] + centre + side


def balanced_pattern(counts, order):
    """A row pattern as near to common-centroid as the counts allow.

    Where at most one count is odd this is centred_pattern. Otherwise the
    even part of each count is spread over both halves in mirror image, and
    the units left over stand in the middle, the first letters of order
    nearest the centre and alternately left and right of it.
    """
    if sorted(order) != sorted(counts):
        raise ValueError(f"order {''.join(order)} must name each letter of {sorted(counts)} once")
    try:
        return centred_pattern(counts)
    except ValueError:
        pass
    halves = {letter: count - count % 2 for letter, count in counts.items() if count > 1}
    side = centred_pattern(halves)[len(centred_pattern(halves)) // 2:] if halves else ""
    middle = ""
    for index, letter in enumerate(letter for letter in order if counts[letter] % 2):
        middle = middle + letter if index % 2 else letter + middle
    return side[::-1] + middle + side


def track_room(model, w):
    """Half the height of an S/D strip's met1 on a finger of width w."""
    layout = d.new_layout()
    strip = mos.sd_strip(layout.create_cell("room"), model, 0.0, 0.0, w)
    return min(w / 2 - strip.bottom, strip.top - w / 2)


def tracks_fit(model, w, count):
    """Whether count S/D tracks fit over fingers of width w."""
    return (count - 1) / 2 * TRACK_PITCH + REACH <= track_room(model, w)


# ----------------------------------------------------------------------------
# Finger row
# ----------------------------------------------------------------------------


def finger_row(cell, model, w, l, fingers, pattern, terminals, source, x0=0.0, y0=0.0):
    """Draw one diffusion of units, each of an even count of fingers.

    pattern names the device of each unit, and a dummy finger of one gate
    is added at each end. Every unit begins and ends on a source strip, so
    neighbours share their sources. Gates of each unit meet in their own
    poly bar, the first gate net's at the top and the second's at the
    bottom. A device whose drain is its gate net is diode-connected. Dummy
    gates and both their strips are tied to the net of the strip they
    share, which is the source unless the row ends on a drain.

    With fingers = 1 the pattern is read finger by finger, and a run of one
    letter is one unit. A unit of an odd count ends on its drain, so it
    must stand at an end of the row or beside a unit that continues from
    that drain.

    S/D nets run on met2 tracks over the diffusion, gate nets on met2 tracks
    over the bars.
    """
    mos.check(model, w, l, fingers)
    if fingers % 2 and fingers != 1:
        raise ValueError(f"a unit needs an even count of fingers, not {fingers}, to end on its source")
    if DUMMY in pattern:
        raise ValueError(f"'{DUMMY}' is kept for the dummies that the row adds at its ends")
    if not pattern:
        raise ValueError("the pattern names no device")
    unknown = sorted(set(pattern) - set(terminals))
    if unknown:
        raise ValueError(f"the pattern holds {', '.join(unknown)}, which name no device")
    gate_nets = list(dict.fromkeys(terminals[letter].gate for letter in pattern))
    if len(gate_nets) > 2:
        raise ValueError(f"a row takes two gate nets at most, not {len(gate_nets)}")
    end_of = {net: end for net, end in zip(gate_nets, ("top", "bottom"))}

    # units, as (letter, first finger, count)
    runs = []
    for letter in pattern:
        if fingers == 1 and runs and runs[-1][0] == letter:
            runs[-1][1] += 1
        else:
            runs.append([letter, fingers])
    units, first = [(DUMMY, 0, 1)], 1
    for letter, count in runs:
        units.append((letter, first, count))
        first += count
    units.append((DUMMY, first, 1))
    total = first + 1

    pitch = l + mos.SD_LENGTH
    width, _ = mos.size(w, l, total)
    row = Row(d.box(cell, "diff", x0, y0, x0 + width, y0 + w))

    def finger_x(index):
        return x0 + mos.SD_LENGTH + index * pitch

    def strip_x(index):
        return x0 + mos.SD_LENGTH / 2 + index * pitch

    nets = strip_nets(units, terminals, source, pattern)

    # gates and their bars
    top_low = y0 + w + mos.BAR_GAP
    bottom_low = y0 - mos.BAR_GAP - mos.BAR_HEIGHT
    bars = []
    for letter, first, count in units:
        end = "top" if letter == DUMMY else end_of[terminals[letter].gate]
        low = top_low if end == "top" else bottom_low
        reach_top = top_low + mos.BAR_HEIGHT if end == "top" else y0 + w + RULES.poly_endcap
        reach_bottom = bottom_low if end == "bottom" else y0 - RULES.poly_endcap
        for index in range(first, first + count):
            d.box(cell, "poly", finger_x(index), reach_bottom, finger_x(index) + l, reach_top)
            row.gates.append((letter, kdb.DBox(finger_x(index), y0, finger_x(index) + l, y0 + w)))
        _, metal = mos.poly_bar(cell, finger_x(first), finger_x(first + count - 1) + l, low)
        bars.append((letter, first, count, end, metal))

    # Neighbouring bars at one end would leave NPC gaps under its least
    # space, so one NPC band covers every bar at that end.
    for end in ("top", "bottom"):
        metals = [metal for _, _, _, bar_end, metal in bars if bar_end == end]
        if metals:
            half = RULES.licon / 2 + RULES.npc_enc
            y = metals[0].center().y
            d.box(cell, "npc", metals[0].left, y - half, metals[-1].right, y + half)

    strips = [mos.sd_strip(cell, model, strip_x(index), y0, y0 + w) for index in range(total + 1)]
    row.strips = list(zip(nets, strips))
    row.dummies = [nets[0], nets[total]]

    # dummy gates to their outer strip, diode drains to their own bar
    for position, (letter, first, count, end, metal) in enumerate(bars):
        if letter == DUMMY:
            ties = [0] if first == 0 else [total]
        elif terminals[letter].drain == terminals[letter].gate:
            ties = [index for index in range(first, first + count + 1) if nets[index] == terminals[letter].drain]
        else:
            continue
        for index in ties:
            tie(cell, strips[index], metal, end)

        # A diode at an end shares its drain strip with the dummy, which is
        # then on the diode's net: the two bars are joined to keep their
        # met1 clear of the least space.
        if letter == DUMMY:
            inner = bars[1] if first == 0 else bars[-2]
            if inner[3] == end and terminals[inner[0]].gate == nets[ties[0]]:
                left, right = sorted((metal, inner[4]), key=lambda box: box.left)
                d.box(cell, "met1", left.right - RULES.met1_width, metal.bottom,
                      right.left + RULES.met1_width, metal.top)

    # S/D tracks over the diffusion, the source in the middle
    drains = [net for net in dict.fromkeys(nets) if net != source]
    order = drains[:len(drains) // 2] + [source] + drains[len(drains) // 2:]
    middle = y0 + w / 2
    offsets = [(index - (len(order) - 1) / 2) * TRACK_PITCH for index in range(len(order))]
    room = min(min(middle - strip.bottom, strip.top - middle) for strip in strips)
    if max(offsets) + REACH > room:
        raise ValueError(f"{model}: W = {w} um is too narrow for {len(order)} S/D tracks")
    for net, offset in zip(order, offsets):
        y = middle + offset
        places = [strip_x(index) for index, name in enumerate(nets) if name == net]
        for x in places:
            d.via1(cell, x, y)
        row.tracks[net] = d.box(cell, "met2", places[0] - REACH, y - TRACK_WIDTH / 2,
                                places[-1] + REACH, y + TRACK_WIDTH / 2)

    # gate tracks over the bars
    for net, end in end_of.items():
        landed = [metal for letter, _, _, bar_end, metal in bars
                  if letter != DUMMY and bar_end == end and terminals[letter].gate == net]
        y = landed[0].center().y
        for metal in landed:
            d.via1(cell, metal.center().x, y, lower="x")
        row.gate_tracks[net] = d.box(cell, "met2", landed[0].center().x - REACH, y - TRACK_WIDTH / 2,
                                     landed[-1].center().x + REACH, y + TRACK_WIDTH / 2)
    return row


def strip_nets(units, terminals, source, pattern=""):
    """Net of each S/D strip of a row, dummies' outer strips included.

    The strips are walked from the left, each finger passing from its
    source to its drain or back. The row begins on the first device's
    source where it can, else on its drain.
    """
    first_letter = units[1][0]
    for start in (source, terminals[first_letter].drain):
        nets = [start, start]
        for letter, _, count in units[1:-1]:
            drain = terminals[letter].drain
            for _ in range(count):
                if nets[-1] == source:
                    nets.append(drain)
                elif nets[-1] == drain:
                    nets.append(source)
                else:
                    break
            else:
                continue
            break
        else:
            return nets + [nets[-1]]
    raise ValueError(f"pattern {pattern} puts two devices on one strip with no net in common, "
                     f"so a unit of an odd count must stand at an end of the row")


def tie(cell, strip, bar, end):
    """Join an S/D strip's met1 to a gate bar's met1."""
    half = strip.width() / 2
    x = strip.center().x
    if end == "top":
        d.box(cell, "met1", x - half, strip.top - half, x + half, bar.top)
    else:
        d.box(cell, "met1", x - half, bar.bottom, x + half, strip.bottom + half)
    d.box(cell, "met1", min(x - half, bar.left), bar.bottom, max(x + half, bar.right), bar.top)


# ----------------------------------------------------------------------------
# Ringed cells
# ----------------------------------------------------------------------------


def matched_row(layout, name, model, w, l, fingers, pattern, terminals, source, body, labels=True):
    """A finger row in its own guard ring, with every net labelled on metal.

    NMOS rows sit in a P+ ring on the substrate, PMOS rows in an N+ ring
    whose N-well covers the row. A source on the body net is carried to the
    ring on both sides. A row placed in a larger cell is drawn with no
    labels (labels=False), and the cell above names its nets.
    """
    kind = mos.check(model, w, l, fingers)
    cell = layout.create_cell(name)
    row = finger_row(cell, model, w, l, fingers, pattern, terminals, source)

    inner = d.grow(cell.dbbox(), CLEARANCE)
    ring = guardring.draw_ring(cell, inner, "p" if kind.polarity == "n" else "n", kind.thick_oxide)

    guardring.fill_inside(cell, ring, [(kind, row.diff)])

    # source on the body net, to the ring
    if source == body:
        track = row.tracks[source]
        y = track.center().y
        ring_x = [ring.sides[side].center().x for side in ("left", "right")]
        for x in ring_x:
            d.via1(cell, x, y)
        row.tracks[source] = d.box(cell, "met2", ring_x[0] - REACH, track.bottom, ring_x[1] + REACH, track.top)

    # labels
    if labels:
        for net, track in {**row.tracks, **row.gate_tracks}.items():
            if net != body:
                d.pin(cell, "met2", net, track)
        d.pin(cell, "met1", body, ring.sides["bottom"])
    return Matched(cell, row, ring, body)


def diff_pair(layout, name, model, w, l, fingers, pattern="ABBA", tail="S", body=None, labels=True):
    """A common-centroid pair: devices A (D1, G1) and B (D2, G2) on one tail.

    pattern gives the units of each device along the row, and both devices
    must share its centre, as in ABBA.
    """
    check_centroid(pattern)
    if set(pattern) != {"A", "B"}:
        raise ValueError(f"a pair's pattern holds A and B, not {pattern}")
    body = body or ("VSS" if mos.check(model, w, l, fingers).polarity == "n" else "VDD")
    terminals = {"A": Terminals("G1", "D1"), "B": Terminals("G2", "D2")}
    return matched_row(layout, name, model, w, l, fingers, pattern, terminals, tail, body, labels)


def current_mirror(layout, name, model, w, l, fingers, reference_units, ratios, body=None):
    """A mirror of one reference and outputs at the given ratios, interdigitated.

    The reference (IN) is diode-connected. One output is called OUT, several
    are OUT1, OUT2 and so on. Sources are on the body net.
    """
    if reference_units < 1:
        raise ValueError("a mirror needs one reference unit at least")
    counts = {"R": reference_units}
    outputs = {}
    for index, ratio in enumerate(ratios):
        units = ratio * reference_units
        if units != int(units) or units < 1:
            raise ValueError(f"ratio 1:{ratio} needs a whole count of units, not {units}")
        letter = chr(ord("a") + index)
        counts[letter] = int(units)
        outputs[letter] = "OUT" if len(ratios) == 1 else f"OUT{index + 1}"
    pattern = centred_pattern(counts)
    check_centroid(pattern)
    body = body or ("VSS" if mos.check(model, w, l, fingers).polarity == "n" else "VDD")
    terminals = {"R": Terminals("IN", "IN"), **{letter: Terminals("IN", net) for letter, net in outputs.items()}}
    return matched_row(layout, name, model, w, l, fingers, pattern, terminals, body, body)


# ----------------------------------------------------------------------------
# Specimens
# ----------------------------------------------------------------------------

PAIR_PATTERN = "ABBA"


def pair_specimen(layout, name, schematic=None, pattern=PAIR_PATTERN):
    """Draw a common-centroid pair sized from its schematic."""
    subckt = subcircuit(name, schematic, ["D1", "G1", "D2", "G2", "S", "VSS"])
    first, second = device(subckt, "XM1"), device(subckt, "XM2")
    if first != second:
        raise ValueError(f"{name}: XM1 and XM2 must have one size, not {first} and {second}")
    model, w, l, count = first
    units = pattern.count("A")
    if count % units:
        raise ValueError(f"{name}: m = {count} of XM1 does not split into {units} units")
    check_dummies(subckt, model, w, l, 2)
    return diff_pair(layout, name, model, w, l, count // units, pattern)


def mirror_specimen(layout, name, schematic=None, fingers=2):
    """Draw a 1:N mirror sized from its schematic, in units of two fingers."""
    polarity = "VSS" if name.endswith("_n") else "VDD"
    subckt = subcircuit(name, schematic, ["IN", "OUT", polarity])
    reference, output = device(subckt, "XREF"), device(subckt, "XOUT")
    if reference[:3] != output[:3]:
        raise ValueError(f"{name}: XREF and XOUT must share flavour, W and L, not {reference} and {output}")
    model, w, l, count = reference
    if count % fingers or output[3] % count:
        raise ValueError(f"{name}: m = {count} and {output[3]} do not make units of {fingers} "
                         f"fingers at a whole ratio")
    check_dummies(subckt, model, w, l, 2)
    return current_mirror(layout, name, model, w, l, fingers, count // fingers, [output[3] // count], polarity)
