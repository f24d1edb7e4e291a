#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# amplifier_post.py
# Least open-loop gain from the amplifier bench's log
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from coomcap.sim import amplifier  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        found = amplifier.figures(Path(folder) / "run.log")
    except ValueError as error:
        print(f"amplifier_post: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
