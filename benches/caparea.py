#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# caparea.py
# Area of the MOS capacitor builds against MiM
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from coomcap.checks import capmcheck  # noqa: E402
from coomcap.study import caparea  # noqa: E402


def main():
    try:
        found = caparea.run(Path.cwd(), os.environ, capmcheck.count_edges)
    except ValueError as error:
        print(f"caparea: {error}", file=sys.stderr)
        return 1

    print("\n".join(caparea.lines(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
