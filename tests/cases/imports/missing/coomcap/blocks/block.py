# ----------------------------------------------------------------------------
# block.py
# Block of the import cases
# ----------------------------------------------------------------------------

from ..pdk import tech
from ..primitives.cell import CELL

BLOCK = (tech.LAYER, CELL)
