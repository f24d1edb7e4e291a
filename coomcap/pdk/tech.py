# ----------------------------------------------------------------------------
# tech.py
# SKY130 layers and the drawing rules used here
# ----------------------------------------------------------------------------

"""Layers and design rules of sky130A, in um, as the generators use them."""

from dataclasses import dataclass

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "npc":    (95, 20),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via1":   (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "lvtn":   (125, 44),
    "hvtp":   (78, 44),
    "hvi":    (75, 20),
    "lvid":   (81, 60),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "capm":   (89, 44),
}

# text and pin purposes of the routing layers
LABELS = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
}
PINS = {
    "li":   (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
}

# met4 text and pin purposes, kept apart because the net tracer in
# connect.py reads every layer in LABELS
LABELS_MET4 = {"met4": (71, 5)}
PINS_MET4 = {"met4": (71, 16)}

GRID = 0.005
DBU = 0.001


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Rules:
    """Widths, spaces and enclosures shared by every device flavour."""

    # contacts and local interconnect
    licon:              float = 0.17
    licon_space:        float = 0.17
    licon_diff_enc:     float = 0.06     # both ends of a contact column
    licon_diff_side:    float = 0.04
    licon_gate_space:   float = 0.06
    licon_poly_enc:     float = 0.08
    licon_poly_side:    float = 0.05
    licon_tap_enc:      float = 0.12
    polycont_diff:      float = 0.19
    npc_enc:            float = 0.10
    li_width:           float = 0.17
    li_space:           float = 0.17
    li_enc:             float = 0.08
    mcon:               float = 0.17
    mcon_space:         float = 0.19
    met1_mcon_enc:      float = 0.06
    met1_mcon_side:     float = 0.03

    # metals and vias
    met1_width:         float = 0.14
    met1_space:         float = 0.14
    met1_area:          float = 0.083
    via1:               float = 0.15
    via1_space:         float = 0.17
    via1_enc:           float = 0.085
    via1_side:          float = 0.055
    met2_width:         float = 0.14
    met2_space:         float = 0.14
    met2_area:          float = 0.0676
    via2:               float = 0.20
    via2_space:         float = 0.20
    via2_met2_enc:      float = 0.085
    via2_met2_side:     float = 0.04
    via2_met3_enc:      float = 0.065
    met3_width:         float = 0.30
    met3_space:         float = 0.30
    met3_area:          float = 0.24

    # front end
    poly_width:         float = 0.15
    poly_space:         float = 0.21
    poly_endcap:        float = 0.13
    poly_diff_space:    float = 0.075
    implant_enc:        float = 0.125
    implant_width:      float = 0.38
    implant_space:      float = 0.38
    lvtn_enc:           float = 0.18
    tap_width:          float = 0.15
    nwell_width:        float = 0.84


RULES = Rules()


# MiM capacitor rules, from the deck that sign-off runs
# ($PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc) and, where Magic's
# full rules are stricter, from $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech.
@dataclass(frozen=True)
class MimRules:
    """Widths, spaces and enclosures of cap_mim_m3_1 and its via3 and met4."""

    capm_width:         float = 1.0      # capm.1
    capm_space:         float = 0.84     # capm.2a
    plate_space:        float = 1.2      # capm.2b, bottom plate to bottom plate
    capm_met3_enc:      float = 0.14     # capm.3
    capm_via3_enc:      float = 0.14     # capm.4
    capm_via3_space:    float = 0.14     # capm.5
    capm_via2_space:    float = 0.14     # capm.8, coded in Magic only
    capm_plate_space:   float = 1.34     # capm.11 in Magic: another net's met3 to capm
    via3:               float = 0.20
    via3_space:         float = 0.20
    via3_met4_enc:      float = 0.065
    met4_width:         float = 0.30
    met4_wide_space:    float = 0.40     # met4.5ab, beside metal wider than 3 um
    via3_met3_enc:      float = 0.09     # via3.5, taken on every side


MIM = MimRules()


# ----------------------------------------------------------------------------
# Device flavours
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Flavour:
    """What one transistor model needs drawn around its gate."""

    model:          str
    polarity:       str           # "n" or "p"
    l_min:          float
    l_max:          float
    w_min:          float
    diff_width:     float         # least diffusion width
    diff_space:     float         # diffusion to diffusion
    diff_tap_space: float         # diffusion to a tap of the other type
    markers:        tuple         # layers laid over the whole device
    thick_oxide:    bool


FLAVOURS = {
    "nfet_01v8_lvt": Flavour(
        model="sky130_fd_pr__nfet_01v8_lvt", polarity="n",
        l_min=0.15, l_max=100.0, w_min=0.42,
        diff_width=0.15, diff_space=0.27, diff_tap_space=0.27,
        markers=("nsdm", "lvtn"), thick_oxide=False),
    "nfet_01v8": Flavour(
        model="sky130_fd_pr__nfet_01v8", polarity="n",
        l_min=0.15, l_max=100.0, w_min=0.42,
        diff_width=0.15, diff_space=0.27, diff_tap_space=0.27,
        markers=("nsdm",), thick_oxide=False),
    "pfet_01v8": Flavour(
        model="sky130_fd_pr__pfet_01v8", polarity="p",
        l_min=0.15, l_max=100.0, w_min=0.42,
        diff_width=0.15, diff_space=0.27, diff_tap_space=0.27,
        markers=("psdm", "nwell"), thick_oxide=False),
    "pfet_01v8_lvt": Flavour(
        model="sky130_fd_pr__pfet_01v8_lvt", polarity="p",
        l_min=0.35, l_max=100.0, w_min=0.42,
        diff_width=0.15, diff_space=0.27, diff_tap_space=0.27,
        markers=("psdm", "lvtn", "nwell"), thick_oxide=False),
    # The kit's model of the native device covers L from 0.5 um to 0.908 um.
    "nfet_03v3_nvt": Flavour(
        model="sky130_fd_pr__nfet_03v3_nvt", polarity="n",
        l_min=0.5, l_max=0.908, w_min=0.42,
        diff_width=0.29, diff_space=0.30, diff_tap_space=0.37,
        markers=("nsdm", "lvtn", "hvi", "lvid"), thick_oxide=True),
}

# enclosure of the device's diffusion by each marker layer
MARKER_ENC = {
    "nwell": 0.18,
    "nsdm": 0.125,
    "psdm": 0.125,
    "lvtn": 0.18,
    "hvi":  0.18,
    "lvid": 0.18,
}


def flavour(name):
    """The flavour of that name, or a clear error."""
    try:
        return FLAVOURS[name]
    except KeyError:
        known = ", ".join(sorted(FLAVOURS))
        raise ValueError(f"unknown device flavour '{name}' (known: {known})") from None
