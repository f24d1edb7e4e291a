# ----------------------------------------------------------------------------
# guardring.py
# Closed P+ or N+ tap rings with contacts
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as kdb

from ..pdk import draw as d
from ..pdk.tech import MARKER_ENC, RULES

# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

TAP_WIDTH = RULES.licon + 2 * RULES.licon_tap_enc
STRAP_WIDTH = RULES.licon + 2 * RULES.licon_diff_enc

# N-well around an N+ ring, thin and thick oxide
NWELL_ENC = {False: 0.18, True: 0.33}


@dataclass
class Ring:
    """The four met1 sides of a drawn ring and its outer edge."""

    inner:  kdb.DBox
    outer:  kdb.DBox
    sides:  dict        # "bottom", "top", "left", "right": met1 box


def _sides(inner, width):
    """Four boxes of a ring: bottom and top run the full length."""
    outer = d.grow(inner, width)
    return {
        "bottom": kdb.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        "top":    kdb.DBox(outer.left, inner.top, outer.right, outer.top),
        "left":   kdb.DBox(outer.left, inner.bottom, inner.left, inner.top),
        "right":  kdb.DBox(inner.right, inner.bottom, outer.right, inner.top),
    }


def _shrink_across(side, key, width):
    """A side narrowed to width about its centre line, across the ring."""
    centre = side.center()
    if key in ("bottom", "top"):
        return kdb.DBox(side.left + (side.height() - width) / 2, centre.y - width / 2,
                        side.right - (side.height() - width) / 2, centre.y + width / 2)
    return kdb.DBox(centre.x - width / 2, side.bottom, centre.x + width / 2, side.top)


def draw_ring(cell, inner, kind="p", thick_oxide=False, width=TAP_WIDTH):
    """Draw a closed tap ring whose inner edge is the box inner.

    kind "p" is a P+ ring on the substrate, "n" an N+ ring in N-well that
    also covers the enclosed area. Returns the Ring.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"a guard ring is 'p' or 'n', not '{kind}'")
    if width < TAP_WIDTH - 1e-9:
        raise ValueError(f"a guard ring needs a tap at least {TAP_WIDTH} um wide, not {width}")
    if inner.width() <= 0 or inner.height() <= 0:
        raise ValueError("a guard ring needs a box with area inside it")

    taps = _sides(inner, width)
    for side in taps.values():
        d.draw(cell, "tap", side)
    implant = "psdm" if kind == "p" else "nsdm"
    for side in _sides(d.grow(inner, -RULES.implant_enc), width + 2 * RULES.implant_enc).values():
        d.draw(cell, implant, side)
    if kind == "n":
        d.draw(cell, "nwell", d.grow(inner, width + NWELL_ENC[thick_oxide]))

    # contacts, li1 and met1 along the centre line of each side
    straps = {}
    for key, side in taps.items():
        strap = _shrink_across(side, key, STRAP_WIDTH)
        if key in ("left", "right"):
            strap = kdb.DBox(strap.left, inner.bottom - STRAP_WIDTH / 2, strap.right, inner.top + STRAP_WIDTH / 2)
        straps[key] = strap
        d.draw(cell, "li", strap)
        d.draw(cell, "met1", strap)

        # cuts keep clear of the corners, where sides meet
        if key in ("bottom", "top"):
            room = kdb.DBox(inner.left, strap.bottom, inner.right, strap.top)
        else:
            room = kdb.DBox(strap.left, inner.bottom + RULES.licon_space, strap.right, inner.top - RULES.licon_space)
        centre = room.center()
        half = RULES.licon / 2
        licon_room = kdb.DBox(room.left, centre.y - half, room.right, centre.y + half) \
            if key in ("bottom", "top") else kdb.DBox(centre.x - half, room.bottom, centre.x + half, room.top)
        d.cuts(cell, "licon", licon_room, RULES.licon, RULES.licon_space)
        half = RULES.mcon / 2
        inset = RULES.met1_mcon_enc
        mcon_room = kdb.DBox(room.left + inset, centre.y - half, room.right - inset, centre.y + half) \
            if key in ("bottom", "top") else kdb.DBox(centre.x - half, room.bottom + inset, centre.x + half, room.top - inset)
        d.cuts(cell, "mcon", mcon_room, RULES.mcon, RULES.mcon_space)

    return Ring(inner, d.grow(inner, width), straps)


def guard_ring(layout, name, inner, kind="p", thick_oxide=False, width=TAP_WIDTH, net=None):
    """A cell holding one ring, with its net labelled on met1."""
    cell = layout.create_cell(name)
    ring = draw_ring(cell, inner, kind, thick_oxide, width)
    net = net or ("VSS" if kind == "p" else "VDD")
    d.pin(cell, "met1", net, ring.sides["bottom"])
    return cell


def fill_inside(cell, ring, devices):
    """Implants and markers of the devices that a ring encloses.

    devices is a list of (flavour, diffusion box). Each implant fills the
    ring's inside up to the ring's own implant, and a thick-oxide marker
    covers the ring as well, because its tap is thick oxide too. The N-well
    is the ring's. Other markers are laid over each diffusion box.
    """
    filled = set()
    for kind, diff in devices:
        for marker in kind.markers:
            if marker in ("nsdm", "psdm", "hvi"):
                if marker not in filled:
                    filled.add(marker)
                    area = d.grow(ring.outer, MARKER_ENC[marker]) if marker == "hvi" \
                        else d.grow(ring.inner, -RULES.implant_enc)
                    d.draw(cell, marker, area)
            elif marker != "nwell":
                d.draw(cell, marker, d.grow(diff, MARKER_ENC[marker]))
