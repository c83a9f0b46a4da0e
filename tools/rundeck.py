#!/usr/bin/env python3
"""Run a development deck of mirquad at one corner.

A development deck is a plain ngspice deck without models or cells: its first line is the
title, and its control block ends with `echo MIRQUAD_DECK_DONE`. This script puts the corner's
models, the wire loads and the cells in front of it and runs it in a folder of its own.

Usage: python3 tools/rundeck.py DECK [--corner tt] [--dir build/dev/NAME] [-P name=value ...]
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from mirquad import spice  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--dir")
    ap.add_argument("-P", action="append", default=[], help="wire parameter, e.g. wring=2")
    a = ap.parse_args()
    with open(a.deck) as f:
        lines = f.read().splitlines()
    if not lines:
        raise SystemExit(f"{a.deck}: empty deck")
    body = [l for l in lines[1:] if l.strip().lower() != ".end"]
    wires = dict(p.split("=", 1) for p in a.P)
    name = os.path.splitext(os.path.basename(a.deck))[0]
    workdir = a.dir or os.path.join(spice.ROOT, "build", "dev", f"{name}.{a.corner}")
    deck = spice.assemble("\n".join(body), a.corner, wires, title=lines[0])
    try:
        out = spice.run(deck, os.path.abspath(workdir), name=name)
    except spice.SimError as e:
        raise SystemExit(f"rundeck: {e}")
    sys.stdout.write(out)


if __name__ == "__main__":
    main()
