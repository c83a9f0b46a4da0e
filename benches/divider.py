#!/usr/bin/env python3
"""divider bench: the 45-degree phase buffer and the divider chain divide right from the ring's
lowest frequency to its highest plus 10 % (the design review, R9), at one corner (schematic).

Runs, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, one ngspice run at a time (mirquad.divrange):
  1. the ring group (the regulator with its bias block, the ring, its eight phase buffers on
     their next stages' inputs, as the ring bench runs it) at band 0, vc = 0 and at band 7,
     vc = VDD, one short run each from a preset of the regulator: the ring's lowest frequency
     f_lo (R9: vc = 0, where the divider's dynamic nodes hold longest) and its highest f_hi (the
     regulator's top) and vreg at each;
  2. the 45-degree buffer and the divider chain with their loads in the top level (the chain on
     ph45, the PFD's div input on div_clk, the 225-degree buffer on the same taps), the taps
     driven by a differential source through 100 ohm, trapezoids swinging 0 to that point's
     vreg with edges a fifth of a period (the ring's own taps' edges, a little slower), at
     f_lo and at 1.1 * f_hi (the taps at vreg of band 7, vc = VDD), for N = 8 and N = 13 (the
     modulus extremes). Each run starts the chain from zero and stops at its fifth rising
     output edge (6 N + 4 input periods at most); each of the three output periods after the
     first output edge is read against N input periods (the taps' mean period between the
     output edges read).
Other moduli add nothing that N = 8 and 13 do not show (scratch runs of the same chain deck):
N = 9 and 11 take the first cell's swallow as 13 does (n0 = 1) and fail with it at ss_cold's
top, N = 10 and 12 divide right there as 8 does; N = 9 to 12 divide right at ff_cold's top,
N = 10 and 11 at ff_hot's lowest frequency (the note on the first cell's swallow at ss_cold).
Prints, as `name = value`:

  f_lo_ghz, vreg_lo_v     the ring group at band 0, vc = 0, and vreg there
  f_hi_ghz, vreg_hi_v     the ring group at band 7, vc = VDD, and vreg there
  f_top_ghz               1.1 * f_hi_ghz, the chain's highest input
  ratio_T_nN              the output period, in input periods, farthest from N of the three
                          read (T = lo at f_lo, top at f_top; N = 8, 13); none when the chain
                          gave too few output edges
  duty_T_nN               div_clk's duty cycle over them (4/N when it divides right)
  chain_uw_T_nN           the 45-degree buffer's and the chain's power from VDD over them
  tap_rise_ps_T           the taps' 20-80 % rise time at N = 8 (the source's edge)
  div_ok                  1 when the chain divides right (every ratio within a quarter period
                          of N) at both frequencies and both moduli, else 0
  sim_ns_X                each run's simulated length (X = ring_lo, ring_hi: the ring group's
                          parts, the regulator's presets apart; lo_n8, lo_n13, top_n8,
                          top_n13), and sim_ns their sum
  wall_s                  the bench's wall time (also `divider_wall_s` on stderr)

One line a run on stderr gives its ratios, duty, power, edges, step and time points. Exits
non-zero when a simulation fails or prints no sentinel, or a record can't be read (an input
that is garbled fails; a chain that gives too few output edges does not divide: div_ok = 0).
"""
import argparse
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from mirquad import divrange, kit, measure, raw, spice  # noqa: E402

TOP = 1.1   # R9: the ring's highest frequency plus 10 %


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--dir", default=None)
    ap.add_argument("--wires", default="", help="e.g. wring=2,wtap=2,wgate=2")
    a = ap.parse_args()
    corner = a.corner or spice.current_corner()
    workdir = os.path.abspath(a.dir or os.environ.get("SIGNOFF_DIR") or
                              os.path.join(ROOT, "build", "divider", corner))
    wires = dict(w.split("=") for w in a.wires.split(",") if w)
    t0 = time.time()
    fig, results = {}, []
    try:
        ring = {}
        for which in ("lo", "hi"):
            f, vr, info = divrange.ring_point(corner, workdir, which, wires)
            ring[which] = (f, vr)
            fig[f"sim_ns_ring_{which}"] = info["sim_ns"]
            print(f"divider: ring at {'band 0, vc = 0' if which == 'lo' else 'band 7, vc = VDD'}"
                  f": {f / 1e9:.4f} GHz, vreg {vr:.4f} V, ring {info['i_ring_ma']:.3f} mA; "
                  f"{info['presets']} preset(s), {info['sim_ns']:.1f} ns, read at "
                  f"{info['step_ps']:.3g} ps; {info['timepoints']:.0f} time points, "
                  f"{info['analysis_s']:.0f} s of transient analysis", file=sys.stderr)
            if info["presets"] > 1:
                print(f"divider: the ring's load there is {info['r_ring']:.4g} ohm: set "
                      f"divrange.R_LOAD[{corner!r}][{which!r}] from it (one preset fewer)",
                      file=sys.stderr)
        fig.update({"f_lo_ghz": ring["lo"][0] / 1e9, "vreg_lo_v": ring["lo"][1],
                    "f_hi_ghz": ring["hi"][0] / 1e9, "vreg_hi_v": ring["hi"][1],
                    "f_top_ghz": TOP * ring["hi"][0] / 1e9})
        for tag, f, vtap in (("lo", ring["lo"][0], ring["lo"][1]),
                             ("top", TOP * ring["hi"][0], ring["hi"][1])):
            for n in divrange.MODULI:
                key = f"{tag}_n{n}"
                try:
                    res = divrange.run_chain(corner, workdir, f, n, vtap, f"chain_{key}", wires)
                except divrange.NoOutput as e:
                    results.append({"right": 0})
                    fig[f"sim_ns_{key}"] = (divrange.RUN_PERIODS * n + 4) / f * 1e9
                    print(f"divider: {tag} {f / 1e9:.4f} GHz N={n}: does not divide: {e}",
                          file=sys.stderr)
                    continue
                results.append(res)
                fig.update({f"ratio_{key}": res["worst"], f"duty_{key}": res["duty"],
                            f"chain_uw_{key}": res["chain_uw"], f"sim_ns_{key}": res["sim_ns"]})
                if n == divrange.MODULI[0]:
                    fig[f"tap_rise_ps_{tag}"] = res["tap_rise_ps"]
                print(f"divider: {tag} {f / 1e9:.4f} GHz N={n}: output periods "
                      f"{' '.join(f'{r:.4f}' for r in res['ratios'])} input periods, "
                      f"{'right' if res['right'] else 'WRONG'}; duty {res['duty']:.3f}; chain "
                      f"{res['chain_uw']:.1f} uW; taps 20-80 % {res['tap_rise_ps']:.1f} ps "
                      f"({res['tap_rise_ps'] * 1e-12 / res['t_in'] * 100:.0f} % of a period); "
                      f"ph45 {res['ph45_min']:.3f} to {res['ph45_max']:.3f} V; "
                      f"{res['sim_ns']:.1f} ns at {res['step_ps']:.3g} ps, "
                      f"{res.get('timepoints', 0):.0f} time points", file=sys.stderr)
    except (spice.SimError, raw.RawError, measure.MeasureError, kit.KitError, ValueError) as e:
        print(f"divider: {e}", file=sys.stderr)
        return 1
    fig["div_ok"] = divrange.all_right(results)
    fig["sim_ns"] = sum(v for k, v in fig.items() if k.startswith("sim_ns_"))
    wall = time.time() - t0
    fig["wall_s"] = wall
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    print(f"divider_wall_s = {wall:.0f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
