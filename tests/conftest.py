# ----------------------------------------------------------------------------
# conftest.py
# Shared layout probes and builds for the tests
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as kdb

from coomcap import build
from coomcap.pdk import draw
from coomcap.pdk.tech import LAYERS

SCHEMATICS = Path(__file__).resolve().parent.parent / "schematics"


def region(cell, name):
    """Merged shapes of one drawing layer, the cell's children included."""
    number, datatype = LAYERS[name]
    index = cell.layout().find_layer(number, datatype)
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def on_metal(cell, name, x, y):
    """Whether a point in um lies on a shape of the named layer."""
    probe = kdb.Region(kdb.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(cell.layout().dbu))
    return not region(cell, name).interacting(probe).is_empty()


def labelled_once_on_metal(top, ports):
    """Whether every port is labelled exactly once, on a metal shape under its label."""
    found = draw.labels(top)
    assert sorted(found) == sorted(ports)
    for port, places in found.items():
        assert len(places) == 1, port
        layer_name, x, y = places[0]
        assert layer_name.startswith("met"), port
        assert on_metal(top, layer_name, x, y), port
    return True


def built(folder, names):
    """Build the named specimens into folder and read each GDS back."""
    build.build(folder, names)
    layouts = {}
    for name in names:
        layout = kdb.Layout()
        layout.read(str(folder / f"{name}.gds"))
        layouts[name] = layout
    return layouts


def edited(tmp_path, name, old, new):
    """A copy of a specimen's schematic with one piece of text replaced."""
    return rewritten(name, tmp_path, (old, new))


def rewritten(name, tmp_path, *edits):
    """A copy of a specimen's schematic with each (old, new) replaced in turn."""
    text = (SCHEMATICS / f"{name}.spice").read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    schematic = tmp_path / f"{name}.spice"
    schematic.write_text(text)
    return schematic


def line_of(name, instance):
    """A specimen schematic's line of one instance, as written."""
    (line,) = [line for line in (SCHEMATICS / f"{name}.spice").read_text().splitlines()
               if line.split()[:1] == [instance]]
    return line


def with_value(line, key, value):
    return re.sub(rf"\b{key}=\S+", f"{key}={value}", line)


def value_of(line, key):
    return float(re.search(rf"\b{key}=(\S+)", line).group(1))


def turned(items, centre):
    """Wiring items (layer, box or point) turned by 180 degrees about centre."""
    found = set()
    for layer, shape in items:
        if isinstance(shape, kdb.DPoint):
            found.add((layer, round(2 * centre.x - shape.x, 3), round(2 * centre.y - shape.y, 3)))
        else:
            found.add((layer, round(2 * centre.x - shape.right, 3), round(2 * centre.y - shape.top, 3),
                       round(2 * centre.x - shape.left, 3), round(2 * centre.y - shape.bottom, 3)))
    return found


def plain(items):
    """The same items unturned, in the same form."""
    return {(layer, round(shape.x, 3), round(shape.y, 3)) if isinstance(shape, kdb.DPoint)
            else (layer, round(shape.left, 3), round(shape.bottom, 3), round(shape.right, 3), round(shape.top, 3))
            for layer, shape in items}
