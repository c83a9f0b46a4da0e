#!/usr/bin/env python3
"""Write the junction rule of mirquad.junction onto every device line of the given netlists
(default: cells/*.sp and benches/dev/*.sp), in place. Re-running it changes nothing."""
import glob
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from mirquad import junction  # noqa: E402


def main(paths):
    paths = paths or sorted(glob.glob(os.path.join(ROOT, "cells", "*.sp")) +
                            glob.glob(os.path.join(ROOT, "benches", "dev", "*.sp")))
    for p in paths:
        with open(p) as f:
            lines = f.readlines()
        new = junction.apply_all(lines)
        if new != lines:
            with open(p, "w") as f:
                f.writelines(new)
            print(f"{os.path.relpath(p, ROOT)}: {sum(a != b for a, b in zip(lines, new))} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
