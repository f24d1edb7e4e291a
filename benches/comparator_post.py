#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# comparator_post.py
# Offset, decision, kickback and supply figures from the log
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from coomcap import comparator  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        found = comparator.figures(Path(folder) / "run.log")
    except ValueError as error:
        print(f"comparator_post: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
