# ----------------------------------------------------------------------------
# connect.py
# Layout connectivity and net names from labels
# ----------------------------------------------------------------------------

import klayout.db as kdb

from ..pdk.tech import LABELS, LAYERS

# conductors from diffusion up to met3, and the cuts between them
CONDUCTORS = ["sd", "tap", "poly", "li", "met1", "met2", "met3"]
CUTS = [
    ("sd",   "licon", "li"),
    ("tap",  "licon", "li"),
    ("poly", "licon", "li"),
    ("li",   "mcon",  "met1"),
    ("met1", "via1",  "met2"),
    ("met2", "via2",  "met3"),
]

# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------


class Connectivity:
    """Nets of a flattened cell, named by the label texts on each metal.

    S/D diffusion (sd) is diff less poly, so a gate separates its source
    from its drain. Wells and substrate are left out: a tap joins no net
    but the one its own contacts reach.
    """

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        for name in ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3"):
            self.layers[name] = self.l2n.make_layer(layout.layer(*LAYERS[name]), name)
        self.layers["sd"] = self.layers["diff"] - self.layers["poly"]
        self.l2n.register(self.layers["sd"], "sd")

        for name in CONDUCTORS:
            self.l2n.connect(self.layers[name])
        for lower, cut, upper in CUTS:
            self.l2n.connect(self.layers[cut])
            self.l2n.connect(self.layers[lower], self.layers[cut])
            self.l2n.connect(self.layers[cut], self.layers[upper])
        for name, (number, datatype) in LABELS.items():
            texts = self.l2n.make_text_layer(layout.layer(number, datatype), f"{name}_label")
            self.l2n.connect(self.layers[name], texts)
        self.l2n.extract_netlist()

    def net_at(self, name, x, y):
        """Name of the net on layer name at (x, y) in um, or None where nothing lies.

        A net with no label gets a name of the form $N.
        """
        net = self.l2n.probe_net(self.layers[name], kdb.DPoint(x, y))
        return None if net is None else net.expanded_name()

    def label_at(self, name, x, y):
        """Label of the net on layer name at (x, y) in um, or None where it has none."""
        net = self.l2n.probe_net(self.layers[name], kdb.DPoint(x, y))
        return (net.name or None) if net is not None else None
