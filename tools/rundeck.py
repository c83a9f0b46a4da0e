#!/usr/bin/env python3
"""Run a development deck of mirquad at one corner.

A development deck is a plain ngspice deck without models or cells: its first line is the
title, and its control block ends with `echo MIRQUAD_DECK_DONE`. This script puts the corner's
models, the wire loads and the cells in front of it and runs it in a folder of its own.

Kit cells for loads and drivers (INVx1/2/4 and BUFx2/4 of asap7sc7p5t_28_R, ports VSS VDD A Y)
are copied into the run folder as kitcells.sp: a deck that uses them says `.include kitcells.sp`.

Usage: python3 tools/rundeck.py DECK [--corner tt] [--dir build/dev/NAME] [-P name=value ...]
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from mirquad import kit, spice  # noqa: E402

KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R",
             "BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"]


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
        kit.write(KIT_CELLS, os.path.abspath(workdir))
        out = spice.run(deck, os.path.abspath(workdir), name=name)
    except (spice.SimError, kit.KitError) as e:
        raise SystemExit(f"rundeck: {e}")
    sys.stdout.write(out)


if __name__ == "__main__":
    main()
