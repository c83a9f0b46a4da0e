#!/usr/bin/env python3
"""ring bench: tuning curves of every band of the ring group at one corner (schematic).

Runs the ring, its regulator and its eight phase buffers, each buffer loaded by its next
stage's input (mirquad.tuning), through $SIGNOFF_HEADER and $SIGNOFF_NETLIST: one start-up from
a supply ramp with every node at 0 and no .ic (R7), the ring starting in band 0 at vc = 0.20 V
and run until it oscillates; then the regulator's and its bias block's nodes set to their levels
after their own start-up (a run of those blocks alone, the ring's current drawn by a resistor),
so that the first window need not wait 32 to 48 ns for the regulator to settle; then vc stepped
up through the levels that the figures need, every band measured at each level with the band
bits switched during the run (the design review, R19):
  every band   0.20 and 0.50 V (the window's ends), VDD/2 (the search's hold) and one level
               midway on each side of VDD/2 (monotonicity, the search's reach, Kvco)
  band 0       the lower reach tap 0.31*VDD
  band 7       the upper reach tap 0.68*VDD and VDD (the regulator's top)
A tap within 5 mV of a level already run is read off the curve. The transient is continued in
segments, one a vc level, each at its own maximum step: 50 steps a cycle at the highest
frequency that it measures (mirquad.tuning). Prints, as `name = value`:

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
  band_n12        that band
  started         1 if the ring oscillated after the ramp, and in every band at every level of
                  the window (R7)
  step_ps         the smallest of the segments' maximum steps (the one that measures band 7
                  at VDD)
  sim_ns          the run's simulated length
  wall_s          the bench's wall time (also `ring_wall_s` on stderr)

F0_GHZ, band 0 at vc = 0.20 V at each corner, sets the first segment's step and the first
window; the bench says on stderr when a run finds it off.
Writes its tuning table (tuning.csv) and plot (tuning.png) in $SIGNOFF_DIR (or --dir).
Exits non-zero when a simulation fails.
"""
import argparse
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from mirquad import measure, raw, search, spice, tuning  # noqa: E402

WINDOW = (0.20, 0.50)
# Band 0 at vc = 0.20 V, the slowest point, at each corner in GHz (from the bench's runs): the
# first segment's step is taken at 1.3 times it, and each window lasts one period at 0.75 times
# it, so that every point shows at least four of the quadrature outputs' merged rising edges
# (tuning.ring_frequency needs three).
F0_GHZ = {"tt": 0.99, "ss_cold": 0.61, "ss_hot": 0.75, "ff_cold": 1.1, "ff_hot": 1.3}
F0_HIGH, F0_LOW = 1.3, 0.75


def plan(vdd):
    """The points of the run, [(vc, band)] in the order run (tuning.sequence)."""
    hold = round(vdd / 2, 4)
    lo, hi = WINDOW
    need = {v: set(range(8)) for v in
            (lo, round((lo + hold) / 2, 4), hold, round((hold + hi) / 2, 4), hi)}
    for v, b in ((round(0.31 * vdd, 4), 0), (round(0.68 * vdd, 4), 7), (round(vdd, 4), 7)):
        if all(abs(v - u) > 0.005 for u in need):
            need[v] = {b}
    return tuning.sequence(sorted(need.items()), start_band=0)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--dir", default=None)
    ap.add_argument("--wires", default="", help="e.g. wring=2,wtap=2,wgate=2")
    a = ap.parse_args()
    corner = a.corner or spice.current_corner()
    workdir = os.path.abspath(a.dir or os.environ.get("SIGNOFF_DIR") or
                              os.path.join(ROOT, "build", "ring", corner))
    wires = dict(w.split("=") for w in a.wires.split(",") if w)
    vdd = spice.corner_values(corner)["vdd"]
    t0 = time.time()
    points = plan(vdd)
    f0 = F0_GHZ.get(corner, min(F0_GHZ.values())) * 1e9
    try:
        res, info = tuning.run(corner, points, workdir, F0_HIGH * f0, name="tune", wires=wires,
                               window=1e9 / (F0_LOW * f0))
    except (spice.SimError, raw.RawError, measure.MeasureError, ValueError) as e:
        print(f"ring: {e}", file=sys.stderr)
        return 1
    if res[0][2] < F0_LOW * f0 or res[0][2] > F0_HIGH * f0:
        print(f"ring: band 0 at {res[0][0]} V runs at {res[0][2] / 1e9:.3f} GHz, outside "
              f"{F0_LOW} to {F0_HIGH} times F0_GHZ[{corner!r}]: set F0_GHZ from it",
              file=sys.stderr)
    dead = [(v, b) for v, b, f, _ in res if f == 0]
    if dead:
        print(f"ring: no frequency (under three edges in the window) at {dead}", file=sys.stderr)
    curves = tuning.curves_of(res)
    with open(os.path.join(workdir, "tuning.csv"), "w") as f:
        f.write("# ring group tuning, schematic, corner %s; made by benches/ring.py\n" % corner)
        f.write("band,vc_v,f_ghz,vreg_v\n")
        for b, c in curves.items():
            for v, fr, vr in c:
                f.write(f"{b},{v:.4f},{fr / 1e9:.5f},{vr:.4f}\n")
    try:
        fig = search.figures(curves, vdd, WINDOW)
    except search.CurveError as e:
        print(f"ring: {e}", file=sys.stderr)
        return 1
    wall = time.time() - t0
    fig.update({"step_ps": info["step_ps"], "sim_ns": info["sim_ns"], "wall_s": wall})
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    print(f"ring_wall_s = {wall:.0f}", file=sys.stderr)
    print(f"ring: running {info['run_ns']:.0f} ns after the ramp; regulator preset "
          f"{info['presets']} time(s), last with a {info['r_load']:.0f} ohm load; first window at "
          f"{info['start_ns']:.0f} ns", file=sys.stderr)
    print(f"ring: steps {', '.join(f'{x:.3g}' for x in info['steps_ps'])} ps by segment, "
          f"{info['reruns']} segment(s) run again; {info['timepoints']:.0f} time points, "
          f"{info['iterations'] / max(info['timepoints'], 1):.2f} Newton iterations a point, "
          f"{info['analysis_s']:.0f} s of transient analysis", file=sys.stderr)
    try:
        search.plot(curves, os.path.join(workdir, "tuning.png"), corner)
    except ImportError:
        print("ring: matplotlib is missing; no plot", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
