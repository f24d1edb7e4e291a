# ----------------------------------------------------------------------------
# capmcheck.py
# MiM top plates over lower-layer edges
# ----------------------------------------------------------------------------

"""python3 -m coomcap.checks.capmcheck GDS [GDS ...]

The kit's rule capm.10 keeps every edge of nwell, diff, tap, poly, li and
met1 out from under a capm, which must lie wholly over or wholly beside
each of them. The deck that signoff runs and Magic's rules leave it out,
so this check stands in for it on cells that hold MiM capacitors.
"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..pdk.tech import DBU, LAYERS

UNDER = ("nwell", "diff", "tap", "poly", "li", "met1")


@dataclass
class Result:
    cell:  str
    found: dict = field(default_factory=dict)     # layer: edges under capm

    @property
    def passed(self):
        return not any(edges.count() for edges in self.found.values())


def _region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def check(path):
    """Edges of each lower layer that lie under a capm but off its edge."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no layout at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path} cannot be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]

    capm = _region(layout, top, "capm")
    if capm.is_empty():
        raise ValueError(f"{top.name} holds no capm, so there is nothing to judge")
    result = Result(top.name)
    for name in UNDER:
        inside = capm & _region(layout, top, name)
        result.found[name] = inside.edges() - capm.edges()
    return result


def count_edges(path):
    """Lower-layer edges under capm in a layout, zero where it holds no capm."""
    try:
        result = check(path)
    except ValueError as error:
        if "holds no capm" not in str(error):
            raise
        return 0
    return sum(edges.count() for edges in result.found.values())


def report(result):
    """One line for a passing cell, one for each layer of a failing one."""
    if result.passed:
        return [f"PASS {result.cell}: no lower-layer edge under capm"]
    lines = []
    for name, edges in result.found.items():
        if edges.count():
            first = next(iter(edges.each())).to_dtype(DBU)
            lines.append(f"FAIL {result.cell} {name}: {edges.count()} edges under capm, "
                         f"first from ({first.p1.x:.3f}, {first.p1.y:.3f})")
    return lines


def main(argv):
    if not argv:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    failed = False
    for path in argv:
        try:
            result = check(path)
        except ValueError as error:
            print(f"capmcheck: {error}", file=sys.stderr)
            return 2
        for line in report(result):
            print(line)
        failed = failed or not result.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
