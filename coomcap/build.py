# ----------------------------------------------------------------------------
# build.py
# Writes the GDS of every specimen cell
# ----------------------------------------------------------------------------

"""python3 -m coomcap.build OUTDIR [CELL ...]"""

import sys
from pathlib import Path

from .pdk import draw
from .specimens import SPECIMENS


def build(folder, names=None):
    """Draw the named specimens, then write one GDS each. Nothing is written on an error."""
    names = list(names or SPECIMENS)
    unknown = [name for name in names if name not in SPECIMENS]
    if unknown:
        raise ValueError(f"no specimen called {', '.join(unknown)}")
    drawn = {}
    for name in names:
        layout = draw.new_layout()
        SPECIMENS[name](layout, name)
        drawn[name] = layout
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, layout in drawn.items():
        layout.write(str(folder / f"{name}.gds"))
    return [folder / f"{name}.gds" for name in names]


def main(argv):
    if not argv or any(word.startswith("-") for word in argv):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        for path in build(argv[0], argv[1:]):
            print(f"wrote {path}")
    except (ValueError, FileNotFoundError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
