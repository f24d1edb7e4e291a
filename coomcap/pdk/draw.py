# ----------------------------------------------------------------------------
# draw.py
# Boxes, contact arrays, via stacks, pins and labels
# ----------------------------------------------------------------------------

import math

import klayout.db as kdb

from .tech import DBU, GRID, LABELS, LAYERS, PINS, RULES, snap

# ----------------------------------------------------------------------------
# Layers and boxes
# ----------------------------------------------------------------------------


def new_layout():
    """An empty layout on the kit's database unit."""
    layout = kdb.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name, purpose=None):
    """Index of a named drawing, label or pin layer in this layout."""
    table = {None: LAYERS, "label": LABELS, "pin": PINS}[purpose]
    number, datatype = table[name]
    return layout.layer(number, datatype)


def box(cell, name, x0, y0, x1, y1):
    """Draw one rectangle in um, corners in any order, and return it."""
    left, right = sorted((snap(x0), snap(x1)))
    bottom, top = sorted((snap(y0), snap(y1)))
    shape = kdb.DBox(left, bottom, right, top)
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def grow(shape, dx, dy=None):
    """A box grown by dx each side in x and dy in y."""
    dy = dx if dy is None else dy
    return kdb.DBox(shape.left - dx, shape.bottom - dy, shape.right + dx, shape.top + dy)


def draw(cell, name, shape):
    """Draw a DBox as it is."""
    return box(cell, name, shape.left, shape.bottom, shape.right, shape.top)


# ----------------------------------------------------------------------------
# Cut arrays
# ----------------------------------------------------------------------------


def cut_positions(start, stop, size, space):
    """Centres of as many cuts as fit between start and stop, centred."""
    room = stop - start
    count = int(math.floor((room + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    pitch = size + space
    span = count * size + (count - 1) * space
    margin = math.floor((room - span) / 2 / GRID + 1e-6) * GRID
    first = snap(start + margin + size / 2)
    return [snap(first + index * pitch) for index in range(count)]


def cuts(cell, name, region, size, space):
    """Fill a region with square cuts; returns the cut boxes drawn."""
    drawn = []
    for y in cut_positions(region.bottom, region.top, size, space):
        for x in cut_positions(region.left, region.right, size, space):
            half = size / 2
            drawn.append(box(cell, name, x - half, y - half, x + half, y + half))
    return drawn


def licon_column(cell, x, y0, y1, end_enc):
    """One column of licon cuts centred on x between y0 and y1."""
    half = RULES.licon / 2
    region = kdb.DBox(x - half, y0 + end_enc, x + half, y1 - end_enc)
    return cuts(cell, "licon", region, RULES.licon, RULES.licon_space)


def li_met1_strip(cell, x, y0, y1):
    """Vertical li1 strip with mcon cuts and a met1 strip over it.

    Returns the met1 box.
    """
    li_half = RULES.li_width / 2
    box(cell, "li", x - li_half, y0, x + li_half, y1)
    mcon_half = RULES.mcon / 2
    region = kdb.DBox(x - mcon_half, y0, x + mcon_half, y1)
    placed = cuts(cell, "mcon", region, RULES.mcon, RULES.mcon_space)
    if not placed:
        raise ValueError(f"li1 strip from {y0} to {y1} um holds no mcon")
    half = max(RULES.mcon / 2 + RULES.met1_mcon_side, RULES.via1 / 2 + RULES.via1_side)
    bottom = placed[0].bottom - RULES.met1_mcon_enc
    top = placed[-1].top + RULES.met1_mcon_enc
    return box(cell, "met1", x - half, bottom, x + half, top)


def li_met1_bar(cell, y, x0, x1):
    """Horizontal li1 bar with mcon cuts and a met1 bar over it.

    Returns the met1 box.
    """
    li_half = RULES.li_width / 2
    box(cell, "li", x0, y - li_half, x1, y + li_half)
    mcon_half = RULES.mcon / 2
    region = kdb.DBox(x0, y - mcon_half, x1, y + mcon_half)
    placed = cuts(cell, "mcon", region, RULES.mcon, RULES.mcon_space)
    if not placed:
        raise ValueError(f"li1 bar from {x0} to {x1} um holds no mcon")
    half = RULES.mcon / 2 + RULES.met1_mcon_side
    left = placed[0].left - RULES.met1_mcon_enc
    right = placed[-1].right + RULES.met1_mcon_enc
    return box(cell, "met1", left, y - half, right, y + half)


# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------


def _pad(x, y, half, side, enc, along):
    """A landing around a cut: enc along the named axis, side across it."""
    if along == "x":
        return kdb.DBox(x - half - enc, y - half - side, x + half + enc, y + half + side)
    return kdb.DBox(x - half - side, y - half - enc, x + half + side, y + half + enc)


def via1(cell, x, y, lower="y", upper="x"):
    """One via1 cut at (x, y); lower and upper name the axis of each wide landing."""
    half = RULES.via1 / 2
    box(cell, "via1", x - half, y - half, x + half, y + half)
    draw(cell, "met1", _pad(x, y, half, RULES.via1_side, RULES.via1_enc, lower))
    return draw(cell, "met2", _pad(x, y, half, RULES.via1_side, RULES.via1_enc, upper))


def via2(cell, x, y, lower="x", alone=True):
    """One via2 cut at (x, y) with met2 and met3 landings.

    A lone via gets a met3 pad of the least met3 area. One that lands on a
    wider met3 wire (alone=False) gets the bare enclosure.
    """
    half = RULES.via2 / 2
    box(cell, "via2", x - half, y - half, x + half, y + half)
    draw(cell, "met2", _pad(x, y, half, RULES.via2_met2_side, RULES.via2_met2_enc, lower))
    side = max(half + RULES.via2_met3_enc, RULES.met3_width / 2)
    if alone:
        side = max(side, math.sqrt(RULES.met3_area) / 2)
    return box(cell, "met3", x - side, y - side, x + side, y + side)


# ----------------------------------------------------------------------------
# Pins and labels
# ----------------------------------------------------------------------------


def pin(cell, name, text, shape):
    """Label a net on metal: a text at the box centre and a pin box."""
    layout = cell.layout()
    centre = shape.center()
    cell.shapes(layer(layout, name, "label")).insert(kdb.DText(text, kdb.DTrans(centre.x, centre.y)))
    cell.shapes(layer(layout, name, "pin")).insert(shape)


def labels(cell):
    """Every text in the cell, as {text: [(layer name, x, y)]}."""
    layout = cell.layout()
    found = {}
    for name, (number, datatype) in LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                found.setdefault(text.string, []).append((name, text.x, text.y))
    return found
