# ----------------------------------------------------------------------------
# switch.py
# Switches with their local inverter drivers
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as kdb

from ..pdk import draw as d
from ..pdk.schematic import device, subcircuit
from ..pdk.tech import RULES, snap
from . import guardring, mos
from .matched import CLEARANCE, REACH
from .moscap import TRACK_PITCH, TRACK_WIDTH

# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

# drain, gate, source and body of every instance, as in the schematics
NETS = {
    "XN1":  ("CB", "CTL", "VSS", "VSS"),
    "XP1":  ("CB", "CTL", "VDD", "VDD"),
    "XN2":  ("CD", "CB", "VSS", "VSS"),
    "XP2":  ("CD", "CB", "VDD", "VDD"),
    "XSWN": ("A", "CD", "B", "VSS"),
    "XSWP": ("A", "CB", "B", "VDD"),
}

# columns from left to right, as (NMOS, PMOS)
COLUMNS = {
    "n":  [("XN1", "XP1"), ("XN2", "XP2"), ("XSWN", None)],
    "p":  [("XN1", "XP1"), (None, "XSWP")],
    "tg": [("XN1", "XP1"), ("XN2", "XP2"), ("XSWN", "XSWP")],
}

SWITCHES = ("XSWN", "XSWP")
PORTS = ["A", "B", "CTL", "VDD", "VSS"]

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

# Columns sit 0.8 um apart, diffusion to diffusion, so that the lvtn marker
# of a switch stays well clear of the thin-oxide inverter beside it.
COLUMN_SPACE = 0.80

# met2 verticals and their via1 landings
VERTICAL_WIDTH = RULES.via1 + 2 * RULES.via1_side
VERTICAL_PITCH = 0.50

# switch gate stubs, off the column centre so the NMOS and PMOS ones miss
STUB_OFFSET = 0.25

# met1 tracks in the channel between the rings
CHANNEL_WIDTH = RULES.via1 + 2 * RULES.via1_side
CHANNEL_PITCH = CHANNEL_WIDTH + RULES.met1_space

# met3 risers joining the S/D tracks of a transmission gate
RISER_WIDTH = RULES.via2 + 2 * RULES.via2_met3_enc
RISER_PITCH = RISER_WIDTH + RULES.met3_space


@dataclass
class Switch:
    """A drawn switch cell and where its parts lie."""

    cell:     kdb.Cell
    kind:     str
    devices:  dict = field(default_factory=dict)     # instance name: mos.Device
    rings:    dict = field(default_factory=dict)     # "p" around the NMOS, "n" around the PMOS
    gates:    dict = field(default_factory=dict)     # instance name: (x, y) of its gate via1
    drains:   dict = field(default_factory=dict)     # inverter name: (x, y) of its drain via1
    tracks:   dict = field(default_factory=dict)     # switch name: {"A": met2, "B": met2}


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------


def polarity_of(instance):
    """Polarity that an instance of the driver or switch must have."""
    return "n" if instance.startswith(("XN", "XSWN")) else "p"


def instances(kind):
    """Instance names drawn for a kind of switch."""
    if kind not in COLUMNS:
        raise ValueError(f"a switch is 'n', 'p' or 'tg', not '{kind}'")
    return [name for column in COLUMNS[kind] for name in column if name]


def check_sizes(kind, sizes):
    """Raise ValueError unless sizes gives a fitting device for every instance of kind."""
    needed = instances(kind)
    missing = [name for name in needed if name not in sizes]
    if missing:
        raise ValueError(f"a '{kind}' switch needs sizes for {', '.join(missing)}")
    extra = sorted(set(sizes) - set(needed))
    if extra:
        raise ValueError(f"a '{kind}' switch has no {', '.join(extra)}")
    for name in needed:
        model = sizes[name][0]
        flavour = mos.check(*sizes[name])
        if flavour.polarity != polarity_of(name):
            raise ValueError(f"{name} must be a {polarity_of(name)}fet, not {model}")
        if flavour.thick_oxide:
            raise ValueError(f"{name}: a switch cell takes thin-oxide devices only, not {model}")

    # The drains and gates of an inverter meet on one vertical each.
    for nmos, pmos in COLUMNS[kind]:
        if nmos in NETS and pmos in NETS and nmos not in SWITCHES:
            if sizes[nmos][2:] != sizes[pmos][2:]:
                raise ValueError(f"{nmos} and {pmos} must share L and fingers, not "
                                 f"{sizes[nmos][2:]} and {sizes[pmos][2:]}")


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------


def switch_cell(layout, name, kind, sizes):
    """Draw a switch with its driver, so that CTL high closes it.

    sizes maps the instance names of NETS to (flavour, W, L, fingers). The
    NMOS devices sit side by side in a P+ ring with their gate bars up, the
    PMOS devices above them in an N+ ring with their gate bars down, and
    each stage takes one column. Nets that leave a ring cross it on met2 or
    met3, and join between columns on met1 in the channel between the rings.
    """
    check_sizes(kind, sizes)
    columns = COLUMNS[kind]
    cell = layout.create_cell(name)
    switch = Switch(cell, kind)

    # column centres
    centres, right = [], 0.0
    for column in columns:
        half = max(mos.size(*sizes[device][1:])[0] for device in column if device) / 2
        centre = right + (COLUMN_SPACE if centres else 0.0) + half
        centres.append(centre)
        right = centre + half
    lower = [(device, centre) for (device, _), centre in zip(columns, centres) if device]
    upper = [(device, centre) for (_, device), centre in zip(columns, centres) if device]
    risers = _riser_places(sizes, dict(lower + upper)) if kind == "tg" else {}

    # NMOS row, then the channel above its ring, then the PMOS row
    ring_n = _ringed_row(cell, switch, sizes, lower, "n", risers)

    low_track = ring_n.sides["top"].top + RULES.met1_space + CHANNEL_WIDTH / 2
    high_track = low_track + CHANNEL_PITCH
    strap_bottom = high_track + CHANNEL_WIDTH / 2 + RULES.met1_space
    floor = strap_bottom - (guardring.TAP_WIDTH - guardring.STRAP_WIDTH) / 2
    ring_p = _ringed_row(cell, switch, sizes, upper, "p", risers, floor)

    # inverter inputs and outputs across the channel
    inputs, outputs = {}, {}
    for nmos, pmos in columns:
        if nmos in switch.drains and pmos in switch.drains:
            gate, drain = NETS[nmos][1], NETS[nmos][0]
            inputs[gate] = _vertical(cell, switch.gates[nmos], switch.gates[pmos])
            outputs[drain] = _vertical(cell, switch.drains[nmos], switch.drains[pmos])

    # switch gates, each a stub into the channel
    taps = {net: [vertical.center().x] for net, vertical in outputs.items()}
    if "CB" in inputs:
        taps["CB"].append(inputs["CB"].center().x)
    for device, y in (("XSWN", low_track), ("XSWP", high_track)):
        if device in switch.gates:
            x, _ = switch.gates[device]
            _vertical(cell, switch.gates[device], (x, y))
            taps[NETS[device][1]].append(x)

    # channel tracks, CD below CB
    for net, y in (("CD", low_track), ("CB", high_track)):
        if net in taps:
            places = sorted(taps[net])
            for x in places:
                d.via1(cell, x, y, lower="x", upper="y")
            d.box(cell, "met1", places[0] - REACH, y - CHANNEL_WIDTH / 2,
                  places[-1] + REACH, y + CHANNEL_WIDTH / 2)

    # switch terminals, on met3 risers for a transmission gate
    if risers:
        terminals = {}
        for net, x in risers.items():
            ends = [switch.tracks[device][net].center().y for device in SWITCHES]
            half = RISER_WIDTH / 2
            terminals[net] = d.box(cell, "met3", x - half, min(ends) - half, x + half, max(ends) + half)
        layer = "met3"
    else:
        (terminals,) = switch.tracks.values()
        layer = "met2"

    # labels
    for net in ("A", "B"):
        d.pin(cell, layer, net, terminals[net])
    d.pin(cell, "met2", "CTL", inputs["CTL"])
    d.pin(cell, "met1", "VSS", ring_n.sides["bottom"])
    d.pin(cell, "met1", "VDD", ring_p.sides["top"])
    return switch


def _riser_places(sizes, centres):
    """x of the A and B risers of a transmission gate.

    B rises on the column centre, A at the leftmost A strip of either switch
    and at least a met3 pitch left of B.
    """
    centre = centres["XSWN"]
    strips = []
    for device in SWITCHES:
        width, _ = mos.size(*sizes[device][1:])
        strips.append(centres[device] - width / 2 + mos.SD_LENGTH / 2)
    return {"A": min(*strips, centre - RISER_PITCH), "B": centre}


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------


def _ringed_row(cell, switch, sizes, placed, polarity, risers, floor=None):
    """Draw one row of devices and their landings inside a guard ring.

    NMOS diffusions end on y = 0 from below. PMOS diffusions are lifted so
    that the ring's outer edge lies on floor. The row is drawn first in a
    scratch cell, so the ring fits what was drawn.
    """
    layout = cell.layout()
    scratch = layout.create_cell(f"{cell.name}_{polarity}row")
    _draw_row(scratch, switch, sizes, placed, polarity, 0.0, risers)
    if floor is not None:
        base = snap(floor + guardring.TAP_WIDTH + CLEARANCE - scratch.dbbox().bottom)
        scratch.clear()
        _draw_row(scratch, switch, sizes, placed, polarity, base, risers)

    inner = d.grow(scratch.dbbox(), CLEARANCE)
    cell.copy_shapes(scratch)
    layout.delete_cell(scratch.cell_index())

    kind = "p" if polarity == "n" else "n"
    ring = guardring.draw_ring(cell, inner, kind)
    switch.rings[kind] = ring

    guardring.fill_inside(cell, ring, [(mos.check(*sizes[device]), switch.devices[device].diff)
                                       for device, _ in placed])

    # driver sources to the ring
    strap = ring.sides["bottom" if polarity == "n" else "top"]
    for device, _ in placed:
        if device not in SWITCHES:
            for strip in switch.devices[device].strips[0::2]:
                d.box(cell, "met1", strip.left, strap.center().y, strip.right, strip.center().y)
    return ring


def _draw_row(cell, switch, sizes, placed, polarity, base, risers):
    """Devices of one row, their gate landings, drain landings and S/D tracks."""
    for device, centre in placed:
        model, w, l, fingers = sizes[device]
        width, _ = mos.size(w, l, fingers)
        y0, ends = (base - w, ("top",)) if polarity == "n" else (base, ("bottom",))
        drawn = mos.draw_device(cell, model, w, l, fingers, centre - width / 2, y0,
                                markers=False, ends=ends)
        switch.devices[device] = drawn
        if device in SWITCHES:
            offset = -STUB_OFFSET if polarity == "n" else STUB_OFFSET
            switch.gates[device] = _gate_landing(cell, drawn, centre + offset)
            switch.tracks[device] = _sd_tracks(cell, drawn, risers)
        else:
            switch.drains[device] = _drains(cell, drawn)
            switch.gates[device] = _gate_landing(cell, drawn, switch.drains[device][0] - VERTICAL_PITCH)


# ----------------------------------------------------------------------------
# Landings and wires
# ----------------------------------------------------------------------------


def _drains(cell, device):
    """Land the drain strips on met2 at the diffusion's centre; returns the first landing."""
    y = device.diff.center().y
    drains = device.strips[1::2]
    for strip in drains:
        x = strip.center().x
        d.via1(cell, x, y, lower="y", upper="y")

        # The strip of a narrow device is lengthened to keep the least met1 area.
        half = max(strip.height(), 1.2 * RULES.met1_area / strip.width()) / 2
        d.box(cell, "met1", strip.left, y - half, strip.right, y + half)
    if len(drains) > 1:
        d.box(cell, "met2", drains[0].center().x, y - VERTICAL_WIDTH / 2,
              drains[-1].center().x, y + VERTICAL_WIDTH / 2)
    return drains[0].center().x, y


def _gate_landing(cell, device, x):
    """A via1 on the met1 of a gate bar, drawn out to x; returns the via's place."""
    bar = device.gate_bar
    y = bar.center().y
    d.via1(cell, x, y, lower="x", upper="y")
    d.box(cell, "met1", min(bar.left, x), bar.bottom, max(bar.right, x), bar.top)
    return x, y


def _vertical(cell, start, end):
    """A met2 vertical between two via1 landings on one x."""
    x = start[0]
    low, high = sorted((start[1], end[1]))
    return d.box(cell, "met2", x - VERTICAL_WIDTH / 2, low - REACH, x + VERTICAL_WIDTH / 2, high + REACH)


def _sd_tracks(cell, device, risers):
    """Join the A strips and the B strips of a switch on met2 tracks over its diffusion.

    Where risers are given, each track reaches its riser's x and carries a via2.
    """
    middle = device.diff.center().y
    room = min(min(middle - strip.bottom, strip.top - middle) for strip in device.strips)
    if TRACK_PITCH / 2 + REACH > room:
        raise ValueError(f"{device.model}: W = {device.w:g} um is too narrow for the A and B tracks")
    tracks = {}
    for net, strips, y in (("A", device.strips[0::2], middle + TRACK_PITCH / 2),
                           ("B", device.strips[1::2], middle - TRACK_PITCH / 2)):
        places = [strip.center().x for strip in strips]
        for x in places:
            d.via1(cell, x, y)
        if net in risers:
            d.via2(cell, risers[net], y, alone=False)
            places.append(risers[net])
        tracks[net] = d.box(cell, "met2", min(places) - REACH, y - TRACK_WIDTH / 2,
                            max(places) + REACH, y + TRACK_WIDTH / 2)
    return tracks


# ----------------------------------------------------------------------------
# Specimen
# ----------------------------------------------------------------------------


def switch_specimen(layout, name, schematic=None):
    """Draw a switch and its driver sized from its schematic."""
    kind = name.removeprefix("switch_")
    subckt = subcircuit(name, schematic, PORTS)
    drawn = instances(kind)
    listed = [instance.name for instance in subckt.instances]
    if sorted(listed) != sorted(drawn):
        raise ValueError(f"{name}: the schematic holds {' '.join(listed)}, "
                         f"but {' '.join(drawn)} are drawn")
    sizes = {}
    for instance in drawn:
        nets = subckt.instance(instance).nets
        if nets != list(NETS[instance]):
            raise ValueError(f"{name}: {instance} is wired {' '.join(nets)}, "
                             f"not {' '.join(NETS[instance])} as drawn")
        sizes[instance] = device(subckt, instance)
    return switch_cell(layout, name, kind, sizes)
