# ----------------------------------------------------------------------------
# conftest.py
# Shared layout probes for the tests
# ----------------------------------------------------------------------------

import klayout.db as kdb

from coomcap.tech import LAYERS


def region(cell, name):
    """Merged shapes of one drawing layer, the cell's children included."""
    number, datatype = LAYERS[name]
    index = cell.layout().find_layer(number, datatype)
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def on_metal(cell, name, x, y):
    """Whether a point in um lies on a shape of the named layer."""
    probe = kdb.Region(kdb.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(cell.layout().dbu))
    return not region(cell, name).interacting(probe).is_empty()
