# ----------------------------------------------------------------------------
# specimens.py
# Every cell that make builds, with its generator
# ----------------------------------------------------------------------------

from .blocks.amplifier import amplifier_specimen
from .blocks.comparator import comparator_specimen
from .primitives.matched import mirror_specimen, pair_specimen
from .primitives.mimcap import mimcap_specimen
from .primitives.moscap import moscap_specimen
from .primitives.stack import stack_specimen
from .primitives.switch import switch_specimen

# cell: generator that draws it from schematics/<cell>.spice
SPECIMENS = {
    "moscap_nvt":       moscap_specimen,
    "moscap_lvt":       moscap_specimen,
    "diffpair_cc":      pair_specimen,
    "mirror_n":         mirror_specimen,
    "mirror_p":         mirror_specimen,
    "switch_tg":        switch_specimen,
    "switch_p":         switch_specimen,
    "switch_n":         switch_specimen,
    "moscap_stack_nvt": stack_specimen,
    "cap_array":        moscap_specimen,
    "mimcap_array":     mimcap_specimen,
    "residue_amp":      amplifier_specimen,
    "comparator_pair":  comparator_specimen,
}
