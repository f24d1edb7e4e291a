#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# comparator_post.py
# Figures of either comparator bench from its log
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from coomcap.sim import comparator  # noqa: E402


# the figures of each bench, by the post script's one argument
READERS = {
    "comparator": comparator.figures,
    "kickback":   comparator.kick_figures,
}


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if len(argv) != 1 or argv[0] not in READERS:
            raise ValueError(f"give one of {', '.join(READERS)}")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        found = READERS[argv[0]](Path(folder) / "run.log")
    except ValueError as error:
        print(f"comparator_post: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
