#!/usr/bin/env python3
"""wires bench: the ring, tap and gate wire loads doubled (wring = wtap = wgate = 2), at one corner
(schematic). ASAP7 draws no analog block, so doubled wire loads stand in for layout (the
specification, The check); every local net of those groups carries 2 x 0.15 fF and every ring
tap net 2 x 1.0 fF (the architecture, Blocks). The bench runs only what its figures need, through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, one ngspice run at a time (the design review, R19):

  range   the ring group (the regulator with its bias block, the ring, its eight phase buffers
          and their next stages' inputs: mirquad.tuning), at the ring bench's two range points
          only: band 0 at vc = 0.20 V, then band 7 at vc = 0.50 V, in one run from one start-up
          (a supply ramp with every node at 0 and no .ic, the ring bench's start-up preset), at
          the ring bench's numerics (its first step and window, F0_GHZ, and mirquad.tuning's
          step rule, 50 points a cycle at the highest frequency measured) and windows (one
          period at a floor under the point's frequency). The one vc step, 0.20 to 0.50 V with
          the band switched from 0 to 7, is 0.30 V where the ring bench steps 75 mV: the
          regulator slews vreg from 0.33 to 0.47 V (tt), so band 7's window opens SETTLE_NS
          after it, not the ring bench's 3.5 ns (below);
  gate    the cbtg bench's Ron run (mirquad.gate.run_ron at the bench's levels 0.15 to 0.55 V,
          the gate closed, the refresh running, the filter, C3, the regulator's input and the
          wire on vc), with the gate's wires doubled; not its cold start, which no figure here
          needs;
  quad    the quad bench's quadrature (mirquad.quad.quadrature: 3.0 GHz in the band that the
          search picks, no mismatch, then seeds 1 to 16), with the ring and tap wires doubled.

Prints, as `name = value`:
  fmin_ghz           band 0 at vc = 0.20 V (row range_low_wires2x)
  fmax_ghz           band 7 at vc = 0.50 V (row range_high_wires2x)
  vreg_fmin_v, vreg_fmax_v   the regulator's mean output in those two windows
  pole_min_mhz       1 / (2 pi R C) with the Ron run's highest instant's Ron (row
                     third_pole_low_wires2x); C is C3, the regulator's input (its charge over
                     each vc step of the run) and the doubled wire on vc
  pole_max_mhz       the same with the lowest instant's Ron (row third_pole_high_wires2x)
  pole_mean_min_mhz, pole_mean_max_mhz, c_vc_ff, c_ldo_ff   as the cbtg bench prints them
  quad_err_deg       the worst |deviation from 90 degrees| of an adjacent pair over the 16 seeds
                     (stretch row quadrature_wires2x); quad_sys_err_deg without mismatch,
                     quad_sigma_deg the pairs' rms over the seeds, quad_worst_seed; the
                     operating point: quad_f_ghz, quad_band, quad_vreg_v and quad_corrected (1
                     where vreg was corrected once from the run without mismatch)
  range_sim_ns, gate_sim_ns, quad_sim_ns   each part's simulated length (the range run from the
                     ramp; the regulator's presets, PRESET_NS each of the regulator and its bias
                     block alone, are counted on stderr)
  wall_s             the bench's wall time (also each part's on stderr)

Band 7 after the 0.30 V step (tt, the same run with a 12 ns settle, its frequency read over
0.5 ns windows after the step, wires at 1x and 2x alike): -27.6 % of the 12.5 ns reading at
3.5 ns, -3.2 % at 6 ns, -0.94 % at 8 ns, -0.36 % at 10 ns, -0.06 % at 12 ns (vreg then 0.2 mV a
0.5 ns under its 12.5 ns level); so SETTLE_NS = 12.

The same two points at single wire loads (this procedure, every corner, outside signoff): fmin
equals the ring bench's reading (the same start-up and first window: 0.996751, 0.661559 and
0.82265 GHz at tt, ss_cold and ss_hot, 1.32827 and 1.52149 at ff_cold and ff_hot); fmax reads
0.06 % (ss_cold) to 0.7 % (ff_hot) above the ring bench's, whose window 3.5 ns after a 75 mV step
carries that much settling error, low (the note on the ring bench's CI time). Against those
single-load runs the doubled loads move fmin by -0.53 % (ff_hot) to -0.73 % (ss_cold) and fmax by
-0.57 % (ff_cold) to -0.77 % (ss_cold, ss_hot).

FMAX_GHZ (band 7 at vc = 0.50 V at each corner with single wire loads, the ring bench's figures)
bounds the second segment's step (mirquad.tuning.run's bounds): without it the step would come
from four times band 0's frequency, under band 7's at every corner, and the whole segment would
run twice. A segment that measures more than its bound still runs again at its own step.

Exits non-zero when a simulation fails (a failed run, a missing sentinel), a point reads no
frequency, or a figure cannot be made.
"""
import argparse
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import cbtg as cbtg_bench  # noqa: E402
import ring as ring_bench  # noqa: E402
from mirquad import gate, measure, raw, spice, tuning  # noqa: E402

WIRES = {"wring": "2", "wtap": "2", "wgate": "2"}
POINTS = [(0.20, 0), (0.50, 7)]    # (vc, band): range_low's point, then range_high's
SETTLE_NS = 12.0                   # band 7's window opens this long after the 0.30 V step
FMAX_GHZ = {"tt": 5.48, "ss_cold": 4.28, "ss_hot": 4.06, "ff_cold": 7.01, "ff_hot": 6.59}
FMAX_BOUND = 1.01                  # the second segment's bound, times FMAX_GHZ
PARTS = ("range", "gate", "quad")


class WiresError(RuntimeError):
    """A part of the bench that failed or gave no figure."""


def range_points(corner, workdir, wires=WIRES):
    """fmin and fmax of the ring group with the wire factors: band 0 at vc = 0.20 V and band 7 at
    vc = 0.50 V in one tuning run (mirquad.tuning.run) at the ring bench's first step and window.
    Returns (figures, info)."""
    f0 = ring_bench.F0_GHZ.get(corner, min(ring_bench.F0_GHZ.values())) * 1e9
    bound = FMAX_BOUND * FMAX_GHZ.get(corner, max(FMAX_GHZ.values())) * 1e9
    pts = tuning.sequence([(v, [b]) for v, b in POINTS], start_band=POINTS[0][1])
    if pts != POINTS:
        raise WiresError(f"the run's order {pts} is not the bench's {POINTS}")
    res, info = tuning.run(corner, pts, workdir, ring_bench.F0_HIGH * f0, name="range",
                           wires=wires, window=1e9 / (ring_bench.F0_LOW * f0),
                           bounds={1: bound}, settle_vc=SETTLE_NS)
    got = {(v, b): (f, vr) for v, b, f, vr in res}
    if set(got) != set(POINTS):
        raise WiresError(f"the run measured {sorted(got)}, not {POINTS}")
    dead = [p for p in POINTS if not got[p][0] > 0]
    if dead:
        raise WiresError(f"no frequency (under three edges in the window) at {dead}")
    (f_lo, v_lo), (f_hi, v_hi) = got[POINTS[0]], got[POINTS[1]]
    if not (ring_bench.F0_LOW * f0 <= f_lo <= ring_bench.F0_HIGH * f0):
        print(f"wires: band 0 at 0.20 V runs at {f_lo / 1e9:.3f} GHz, outside "
              f"{ring_bench.F0_LOW} to {ring_bench.F0_HIGH} times the ring bench's F0_GHZ",
              file=sys.stderr)
    fig = {"fmin_ghz": f_lo / 1e9, "fmax_ghz": f_hi / 1e9, "vreg_fmin_v": v_lo,
           "vreg_fmax_v": v_hi}
    return fig, info


def gate_poles(corner, workdir, wires=WIRES):
    """The third pole's figures (benches/cbtg.py's poles) from the cbtg bench's Ron run with the
    wire factors. Returns (figures, simulated ns)."""
    r = gate.run_ron(corner, workdir, gate.LEVELS_BENCH, wires)
    cv = dict(spice.corner_values(corner), name=corner)
    return cbtg_bench.poles(r, cv, wires), gate.ron_stop_ns(gate.LEVELS_BENCH)


def quad_figures(corner, workdir, wires=WIRES):
    """The quad bench's figures (mirquad.quad.quadrature) with the wire factors, as the wires
    bench prints them. Returns (figures, simulated ns)."""
    from mirquad import quad
    try:
        q = quad.quadrature(corner, workdir, wires=wires,
                            log=lambda m: print(f"wires: quad: {m}", file=sys.stderr))
    except quad.QuadError as e:
        raise WiresError(f"quadrature: {e}") from None
    need = ("err_deg", "sys_err_deg", "sigma_deg", "worst_seed", "f_ghz", "band", "vreg_v",
            "corrected", "sim_ns")
    missing = [k for k in need if k not in q]
    if missing:
        raise WiresError(f"the quadrature gave no {', '.join(missing)}")
    fig = {"quad_err_deg": q["err_deg"], "quad_sys_err_deg": q["sys_err_deg"],
           "quad_sigma_deg": q["sigma_deg"], "quad_worst_seed": q["worst_seed"],
           "quad_f_ghz": q["f_ghz"], "quad_band": q["band"], "quad_vreg_v": q["vreg_v"],
           "quad_corrected": q["corrected"]}
    return fig, q["sim_ns"]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--dir", default=None)
    ap.add_argument("--parts", default=",".join(PARTS),
                    help="parts to run while working (default: all, as signoff runs it)")
    a = ap.parse_args()
    corner = a.corner or spice.current_corner()
    workdir = os.path.abspath(a.dir or os.environ.get("SIGNOFF_DIR") or
                              os.path.join(ROOT, "build", "wires", corner))
    parts = [p for p in a.parts.split(",") if p]
    if not parts or set(parts) - set(PARTS):
        ap.error(f"--parts takes some of {', '.join(PARTS)}")
    t0 = time.time()
    figs, walls = {}, {}
    try:
        if "range" in parts:
            t = time.time()
            fig, info = range_points(corner, os.path.join(workdir, "range"))
            figs.update(fig)
            figs["range_sim_ns"] = info["sim_ns"]
            walls["range"] = time.time() - t
            print(f"wires: range: steps {', '.join(f'{x:.3g}' for x in info['steps_ps'])} ps by "
                  f"segment, {info['reruns']} part(s) run again; {info['timepoints']:.0f} time "
                  f"points, {info['analysis_s']:.0f} s of transient analysis; regulator preset "
                  f"{info['presets']} time(s), {tuning.PRESET_NS:.0f} ns each; first window at "
                  f"{info['start_ns']:.0f} ns", file=sys.stderr)
        if "gate" in parts:
            t = time.time()
            fig, ns = gate_poles(corner, os.path.join(workdir, "gate"))
            figs.update(fig)
            figs["gate_sim_ns"] = ns
            walls["gate"] = time.time() - t
        if "quad" in parts:
            t = time.time()
            fig, ns = quad_figures(corner, os.path.join(workdir, "quad"))
            figs.update(fig)
            figs["quad_sim_ns"] = ns
            walls["quad"] = time.time() - t
    except (spice.SimError, raw.RawError, measure.MeasureError, gate.GateError, WiresError,
            ValueError) as e:
        print(f"wires: {e}", file=sys.stderr)
        return 1
    figs["wall_s"] = time.time() - t0
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print("wires: wall " + ", ".join(f"{k} {v:.0f} s" for k, v in walls.items()),
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
