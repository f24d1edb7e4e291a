# ----------------------------------------------------------------------------
# cell.py
# Primitive that imports a block late
# ----------------------------------------------------------------------------

from ..pdk.tech import LAYER


def cell():
    from ..blocks.block import BLOCK
    return LAYER, BLOCK
