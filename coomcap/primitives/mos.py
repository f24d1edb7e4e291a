# ----------------------------------------------------------------------------
# mos.py
# Multi-finger MOS transistor
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as kdb

from ..pdk import draw as d
from ..pdk.tech import MARKER_ENC, RULES, flavour, snap

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

# diffusion between gates: one contact and its clearance to each gate
SD_LENGTH = RULES.licon + 2 * RULES.licon_gate_space

# gate bar above the diffusion, measured from the diffusion's top edge
BAR_GAP = 0.20
BAR_HEIGHT = RULES.licon + 2 * RULES.licon_poly_enc


@dataclass
class Device:
    """Where the parts of one drawn transistor lie, in the parent's um."""

    model:      str
    w:          float
    l:          float
    fingers:    int
    diff:       kdb.DBox
    gates:      list = field(default_factory=list)
    strips:     list = field(default_factory=list)     # met1 of each S/D strip
    bars:       dict = field(default_factory=dict)     # end: met1 over the poly contacts
    poly_bars:  dict = field(default_factory=dict)

    @property
    def gate_bar(self):
        return self.bars.get("top") or self.bars["bottom"]


def check(model, w, l, fingers):
    """Raise ValueError on a size that the flavour's model cannot take."""
    kind = flavour(model)
    if not kind.l_min - 1e-9 <= l <= kind.l_max + 1e-9:
        raise ValueError(f"{model}: L = {l} um is outside the model's range "
                         f"{kind.l_min} um to {kind.l_max} um")
    if w < kind.w_min - 1e-9:
        raise ValueError(f"{model}: W = {w} um is under the least width of {kind.w_min} um")
    if int(fingers) != fingers or fingers < 1:
        raise ValueError(f"{model}: fingers must be a whole number of one or more, not {fingers}")
    if snap(w) != round(w, 6) or snap(l) != round(l, 6):
        raise ValueError(f"{model}: W and L must lie on the 5 nm grid (W = {w}, L = {l})")
    return kind


def size(w, l, fingers):
    """Width and height of the diffusion of a device."""
    return fingers * l + (fingers + 1) * SD_LENGTH, w


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------


def draw_device(cell, model, w, l, fingers, x0=0.0, y0=0.0, markers=True, ends=("top",)):
    """Draw a transistor with its diffusion's lower left corner at (x0, y0).

    Gates run upright and meet in a contacted poly bar at each end named in
    ends ("top", "bottom" or both). Each S/D strip carries li1 and met1 over
    a column of contacts. Nothing joins the strips: the caller wires source
    and drain.
    """
    kind = check(model, w, l, fingers)
    if not ends or set(ends) - {"top", "bottom"}:
        raise ValueError(f"gate bars go at the top, the bottom or both, not {ends}")
    width, height = size(w, l, fingers)
    diff = d.box(cell, "diff", x0, y0, x0 + width, y0 + height)
    device = Device(kind.model, w, l, fingers, diff)

    # gates, reaching each bar or ending in a plain endcap
    top = y0 + height + BAR_GAP + BAR_HEIGHT if "top" in ends else y0 + height + RULES.poly_endcap
    bottom = y0 - BAR_GAP - BAR_HEIGHT if "bottom" in ends else y0 - RULES.poly_endcap
    for index in range(fingers):
        left = x0 + SD_LENGTH + index * (l + SD_LENGTH)
        device.gates.append(d.box(cell, "poly", left, bottom, left + l, top))
    bar_left = device.gates[0].left
    bar_right = device.gates[-1].right

    # poly bars with contacts, li1 and met1
    for end in ends:
        low = y0 + height + BAR_GAP if end == "top" else bottom
        device.poly_bars[end], device.bars[end] = poly_bar(cell, bar_left, bar_right, low)

    # source and drain strips
    for index in range(fingers + 1):
        x = x0 + SD_LENGTH / 2 + index * (l + SD_LENGTH)
        device.strips.append(sd_strip(cell, model, x, y0, y0 + height))

    if markers:
        draw_markers(cell, kind, diff)
    return device


def poly_bar(cell, left, right, low):
    """A contacted poly bar from left to right, its lower edge at low.

    A bar narrower than one contact and its enclosure is widened about its
    centre. Returns the poly box and the met1 box over the contacts.
    """
    least = RULES.licon + 2 * RULES.licon_poly_side
    if right - left < least:
        middle = (left + right) / 2
        left, right = snap(middle - least / 2), snap(middle + least / 2)
    poly = d.box(cell, "poly", left, low, right, low + BAR_HEIGHT)
    contact_y = low + RULES.licon_poly_enc + RULES.licon / 2
    row = kdb.DBox(left + RULES.licon_poly_side, contact_y - RULES.licon / 2,
                   right - RULES.licon_poly_side, contact_y + RULES.licon / 2)
    placed = d.cuts(cell, "licon", row, RULES.licon, RULES.licon_space)
    npc = kdb.DBox(placed[0].left, placed[0].bottom, placed[-1].right, placed[-1].top)
    d.draw(cell, "npc", d.grow(npc, RULES.npc_enc))
    metal = d.li_met1_bar(cell, contact_y, placed[0].left - RULES.li_enc, placed[-1].right + RULES.li_enc)
    return poly, metal


def sd_strip(cell, model, x, y0, y1):
    """A contacted S/D strip centred on x over diffusion from y0 to y1; returns its met1."""
    column = d.licon_column(cell, x, y0, y1, RULES.licon_diff_enc)
    if not column:
        raise ValueError(f"{model}: W = {y1 - y0:g} um leaves no room for a contact")
    return d.li_met1_strip(cell, x, column[0].bottom - RULES.li_enc, column[-1].top + RULES.li_enc)


def draw_markers(cell, kind, region):
    """Implant, threshold and oxide layers over a region of diffusion."""
    for name in kind.markers:
        d.draw(cell, name, d.grow(region, MARKER_ENC[name]))


# ----------------------------------------------------------------------------
# Transistor cell
# ----------------------------------------------------------------------------


def transistor(layout, name, model, w, l, fingers=1):
    """A transistor cell with ports D, G and S on metal.

    Source strips are joined by met1 below the diffusion, drain strips by
    met2 over it. The body is left to a guard ring around the cell.
    """
    check(model, w, l, fingers)
    cell = layout.create_cell(name)
    device = draw_device(cell, model, w, l, fingers)

    # source strips and their bar below the diffusion
    sources = device.strips[0::2]
    drains = device.strips[1::2]
    rail = RULES.via1 + 2 * RULES.via1_side
    low = min(strip.bottom for strip in device.strips) - RULES.met1_space - rail
    source_rail = d.box(cell, "met1", sources[0].left, low, sources[-1].right, low + rail)
    for strip in sources:
        d.box(cell, "met1", strip.left, low, strip.right, strip.bottom)

    # drain strips and their met2 bar over the diffusion
    middle = device.diff.center().y
    for strip in drains:
        d.via1(cell, strip.center().x, middle)
    drain_rail = d.box(cell, "met2", drains[0].left, middle - rail / 2, drains[-1].right, middle + rail / 2)

    d.pin(cell, "met1", "S", source_rail)
    d.pin(cell, "met2", "D", drain_rail)
    d.pin(cell, "met1", "G", device.gate_bar)
    return cell
