#!/usr/bin/env python3
"""ring bench: tuning curves of every band of the ring group at one corner (schematic).

Runs the ring, its regulator and its eight phase buffers, each loaded with its next stage
(mirquad.tuning), through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, one ngspice run a band. Each
run starts from a supply ramp with every node at 0 and no .ic (R7), then steps vc over the Vctrl
window and the reach-check taps. Prints, as `name = value`:

  fmin_ghz        band 0 at vc = 0.20 V (row range_low)
  fmax_ghz        band 7 at vc = 0.50 V (row range_high)
  overlap_pct     worst overlap of adjacent bands over 0.20 to 0.50 V, as a share of the wider
                  band's span (row band_overlap)
  monotonic       1 if frequency rises with vc in every band and with the band at every vc
  f_tap_lo_ghz    band 0 at the lower reach tap 0.31*VDD (project row reach_tap_low)
  f_tap_hi_ghz    band 7 at the upper reach tap 0.68*VDD (project row reach_tap_high)
  fring_lo_ghz    band 0 at vc = 0.20 V, the lowest level run (R9: below the window the ring
                  slows towards a stop at vc = 0, where the divider sees no edge at all)
  fring_hi_ghz    band 7 at vc = VDD, the regulator's top (the ring's highest, R9)
  reach           1 if every target N*250 MHz, N = 8..13, lies inside the window of the band
                  that the search picks, with 20 mV to spare (R6)
  reach_margin_mv least distance of a target's vc from the window's edges, over N = 8..13
  kvco_ghz_per_v  d f / d vc at 3.0 GHz in the band that the search picks for N = 12
  started         1 if the ring oscillated after the ramp in every band, 0 and 7 included (R7)

Writes its tuning table (tuning.csv) and plot (tuning.png) in $SIGNOFF_DIR (or --dir).
Exits non-zero when a simulation fails.
"""
import argparse
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from mirquad import search, spice, tuning  # noqa: E402

WINDOW = (0.20, 0.50)


def levels_for(vdd, band):
    """vc levels of a band's run, rising: the window's ends, VDD/2, the reach taps and points
    between; band 7 ends at vc = VDD, the regulator's top (R9)."""
    lv = [0.20, 0.25, 0.30, 0.40, 0.45, 0.50]
    # the taps and VDD/2, unless within 5 mV of a level already run (0.68*VDD is 0.4998 V at ff):
    # they are then read off the curve; levels rise by 50 mV at most, so the regulator's
    # overshoot on a step (up to 14 %) has died out inside each window
    for extra in (round(vdd / 2, 4), round(0.31 * vdd, 4), round(0.68 * vdd, 4)):
        if all(abs(extra - v) > 0.005 for v in lv):
            lv.append(extra)
    lv.sort()
    if band == 7:
        lv.append(round(vdd, 4))
    return lv


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--dir", default=None)
    ap.add_argument("--bands", default="0,1,2,3,4,5,6,7")
    ap.add_argument("--wires", default="", help="e.g. wring=2,wtap=2,wgate=2")
    a = ap.parse_args()
    corner = a.corner or spice.current_corner()
    workdir = os.path.abspath(a.dir or os.environ.get("SIGNOFF_DIR") or
                              os.path.join(ROOT, "build", "ring", corner))
    wires = dict(w.split("=") for w in a.wires.split(",") if w)
    vdd = spice.corner_values(corner)["vdd"]
    t0 = time.time()
    curves = {}
    try:
        for b in [int(x) for x in a.bands.split(",")]:
            curves[b] = tuning.run_band(corner, b, levels_for(vdd, b), workdir, wires=wires)
    except (spice.SimError, RuntimeError) as e:
        print(f"ring: {e}", file=sys.stderr)
        return 1
    with open(os.path.join(workdir, "tuning.csv"), "w") as f:
        f.write("# ring group tuning, schematic, corner %s; made by benches/ring.py\n" % corner)
        f.write("band,vc_v,f_ghz,vreg_v\n")
        for b, c in sorted(curves.items()):
            for v, fr, vr in c:
                f.write(f"{b},{v:.4f},{fr / 1e9:.5f},{vr:.4f}\n")
    fig = search.figures(curves, vdd, WINDOW)
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    print(f"ring_wall_s = {time.time() - t0:.0f}", file=sys.stderr)
    try:
        search.plot(curves, os.path.join(workdir, "tuning.png"), corner)
    except ImportError:
        print("ring: matplotlib is missing; no plot", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
