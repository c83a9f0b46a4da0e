#!/usr/bin/env python3
"""quad bench: quadrature of the buffered phases at 3.0 GHz at one corner (schematic), without
mismatch (the systematic error, the design review R3) and over 16 fixed seeds (R13; the
specification's quadrature row, untrimmed).

mirquad.quad runs the ring group (the ring, its eight phase buffers, each on its next stage's
input) at an ideal vreg through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (outside signoff, the corner
table and cells/): 3.0 GHz in the band that the search picks at the corner, at the vreg of the
committed fit's curve (fits/<corner>.json, a generated file), checked by the run without mismatch
and corrected once when that run is more than 0.3 % off; then seeds 1 to 16 (delvtrand on every
device of the ring and the buffers, sigma 30 mV / sqrt(nfin), the limits file's header), each
started from the run without mismatch at a rising crossing of ph0, settled for 2 periods and
measured over 4, at 300 points a period. One ngspice run at a time. Prints, as `name = value`:

  f_ghz         the run without mismatch (after the correction, if one was made)
  band          the band run (ring.band of the committed fit)
  vreg_v        the vreg run
  corrected     1 if vreg was corrected from the first run's frequency
  sys_err_deg   the largest |deviation from 90 degrees| of the four adjacent pairs (ph90 - ph0,
                ph180 - ph90, ph270 - ph180, ph0 + 360 - ph270) without mismatch (R3)
  err_deg       the largest |deviation| of any adjacent pair over the seeds (row quadrature)
  sigma_deg     the rms of all the pairs' deviations over the seeds
  worst_seed    the seed of err_deg, and worst_pair its pair (0 to 3, in the order above)
  seeds         the number of seeds run
  settle_periods, periods, step_ps   the seed runs' settling and measured periods, the step
  sim_ns        the simulated time of all the runs
  wall_s        the bench's wall time (also `quad_wall_s` on stderr)
and one line a run (not a figure): its frequency, its four deviations, the change of the pairs
between the halves of its window, its simulated ns and wall time.

  f_seed_min_ghz, f_seed_max_ghz   the seeds' own frequencies at the same vreg
Exits non-zero when a run fails, stops early or prints no sentinel, a crossing is missing, the
run without mismatch is more than 0.5 % off 3.0 GHz after the correction, a seed more than 5 %
(a ring in another mode), or a run has not settled.

Outside signoff: --from-zero 1,2 runs those seeds again from all nodes at 0, as the run without
mismatch, and prints the change of their pairs against the runs from the state (the check of the
seeds' short start); --cells ring (or phbuf) draws the mismatch on that cell's instances alone
(the shares of the spread).
"""
import argparse
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from mirquad import mismatch, quad, spice  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--dir", default=None)
    ap.add_argument("--wires", default="", help="e.g. wring=2,wtap=2")
    ap.add_argument("--from-zero", default="", help="seeds to run again from all nodes at 0")
    ap.add_argument("--cells", default="ring,phbuf",
                    help="cells whose instances get the draw (one of them: its share)")
    a = ap.parse_args()
    corner = a.corner or spice.current_corner()
    workdir = os.path.abspath(a.dir or os.environ.get("SIGNOFF_DIR") or
                              os.path.join(ROOT, "build", "quad", corner))
    wires = dict(w.split("=") for w in a.wires.split(",") if w)
    cells = tuple(c for c in a.cells.split(",") if c)
    t0 = time.time()
    try:
        r = quad.quadrature(corner, workdir, wires=wires, log=print, cells=cells)
    except (quad.QuadError, spice.SimError, mismatch.MismatchError) as e:
        print(f"quad: {e}", file=sys.stderr)
        return 1
    wall = time.time() - t0
    fig = {"f_ghz": r["f_ghz"], "band": r["band"], "vreg_v": r["vreg_v"],
           "corrected": r["corrected"], "sys_err_deg": r["sys_err_deg"],
           "err_deg": r["err_deg"], "sigma_deg": r["sigma_deg"],
           "worst_seed": r["worst_seed"], "worst_pair": r["worst_pair"],
           "seeds": len(r["seeds"]), "settle_periods": quad.SETTLE_PERIODS,
           "periods": quad.PERIODS, "step_ps": r["tmax_ps"],
           "f_seed_min_ghz": r["f_seed_min_ghz"], "f_seed_max_ghz": r["f_seed_max_ghz"],
           "sim_ns": r["sim_ns"],
           "wall_s": wall}
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    print(f"quad_wall_s = {wall:.0f}", file=sys.stderr)
    if a.from_zero:
        z0 = time.time()
        for s in (int(x) for x in a.from_zero.split(",")):
            try:
                z = quad.zero_run(corner, workdir, f"zero{s}", r["band"], r["vreg_v"], s, wires,
                                  cells=cells)
            except quad.QuadError as e:
                print(f"quad: seed {s} from zero: {e}", file=sys.stderr)
                return 1
            p = r["seeds"][s]["pairs"]
            d = [x - y for x, y in zip(z["pairs"], p)]
            print(f"seed {s} from all nodes at 0: f {z['f'] / 1e9:.5f} GHz, pairs " +
                  " ".join(f"{x:+.4f}" for x in z["pairs"]) + " deg; against the run from the "
                  "state " + " ".join(f"{x:+.4f}" for x in d) + f" deg (largest "
                  f"{max(abs(x) for x in d):.4f}); drift {z['drift']:.4f} deg; "
                  f"{z['sim_ns']:.3f} ns simulated, {z['wall_s']:.0f} s")
        print(f"quad: the runs from zero took {time.time() - z0:.0f} s more", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
