#!/usr/bin/env python3
"""cbtg bench: the bootstrapped gate (R3 and the loop switch SW1) with its refresh clock, loaded as
in the top level, at one corner (schematic). The design review's R4, R11 and R14.

Two runs side by side through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (mirquad.gate builds them):
  Ron run     the gate closed, vf held by a source at 0.15 to 0.55 V in turn (the filter on it), vc
              pulled 20 mV below vf through 2 kohm (C3, the regulator's input and the wire on it),
              the refresh running; Ron = (vf - vc) / i at every time point of one whole reference
              cycle a level, the current i taken through a 0 V source at the gate's vc port
  cold start  the hold on from power-up (vhold, the filter, C3 and the regulator's input as its
              capacitance, measured by a short run of its own), close low through the
              search, the hold released at 768 ns and close raised one cycle later; then
              20 uA into vc flows through the gate into the filter

Prints, as `name = value`:
  ron_var_pct        (max - min) / min of Ron over every instant of the cycle at every level
                     from 0.15 to 0.55 V (row gate_flatness)
  ron_mean_var_pct   the same of the cycle means
  ron_mean_ohm       the cycle mean at vf = 0.35 V
  pole_min_mhz       1 / (2 pi R C) with the highest instant's Ron (row third_pole_low); C is C3, the
                     regulator's input (its charge over each vc step of the Ron run) and the wire
  pole_max_mhz       the same with the lowest instant's Ron (row third_pole_high)
  pole_mean_min_mhz, pole_mean_max_mhz   the same from the cycle means
  c_vc_ff            that capacitance, and c_ldo_ff the regulator's share of it
  stress_max_vdd     the worst |Vgs|, |Vgd| or |Vds| of any device of the gate and its clock, over
                     the Ron run's windows and the cold start from 40 ns to its end (the close-low
                     stretch, the close and the cycles after it), as a share of VDD (row
                     gate_stress); the device on stderr
  fwd_max_mv         the most forward bias of any junction over the same (row gate_junctions)
  vgb_max_vdd        the worst |Vgb| over the same, as a share of VDD (information: a boosted node
                     sits on NMOS gates over the substrate)
  stress_start_vdd, fwd_start_mv   the same over the cold start's first 40 ns (power-up, information)
  vf_hold_err_mv, vc_hold_err_mv     vf and vc less VDD/2 at the first count (160 ns; R11)
  vf_close_err_mv, vc_close_err_mv   the same at the close (768 ns)
  ron_after_close_pct  the mean Ron of the first reference cycle after close rises, against its
                       mean four cycles later; ron_after_close_worst_pct its worst instant
  wall_s             the bench's wall time

Exits non-zero when a simulation fails or a figure cannot be made.
"""
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from mirquad import gate, spice  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--dir", default=None)
    ap.add_argument("--wires", default="", help="e.g. wgate=2")
    a = ap.parse_args()
    corner = a.corner or spice.current_corner()
    workdir = os.path.abspath(a.dir or os.environ.get("SIGNOFF_DIR") or
                              os.path.join(ROOT, "build", "cbtg", corner))
    wires = dict(w.split("=") for w in a.wires.split(",") if w)
    t0 = time.time()
    try:
        cv = dict(spice.corner_values(corner), name=corner)
        # the two runs side by side, two ngspice runs at once (R19); the cold start takes the
        # regulator's input from its own short run (gate.regulator_input, the fit's hold run's
        # measure), the Ron run measures it afresh for the pole figures
        with ThreadPoolExecutor(2) as pool:
            ron = pool.submit(gate.run_ron, corner, os.path.join(workdir, "ron"),
                              gate.LEVELS_BENCH, wires)
            hold = pool.submit(gate.run_hold, corner, os.path.join(workdir, "hold"), wires)
            r, h = ron.result(), hold.result()
        fig, notes = figures(r, h, cv, wires)
    except (spice.SimError, gate.GateError) as e:
        print(f"cbtg: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    for line in notes:
        print(f"cbtg: {line}", file=sys.stderr)
    print(f"wall_s = {time.time() - t0:.0f}")
    return 0


def figures(r, h, cv, wires):
    """The bench's figures from the two runs' results (mirquad.gate.ron_figures and
    hold_figures), the corner's values and the wire factors."""
    vdd = cv["vdd"]
    lv = r["levels"]
    lo = min(x["min"] for x in lv)
    hi = max(x["max"] for x in lv)
    means = [x["mean"] for x in lv]
    pole = poles(r, cv, wires)
    mid = [x for x in lv if abs(x["vf"] - 0.35) < 1e-6]
    if not mid:
        raise gate.GateError("the Ron run has no level at 0.35 V")
    st = max((r["stress"], h["stress"]), key=lambda s: s[0])
    fw = max((r["forward"], h["forward"]), key=lambda s: s[0])
    gb = max((r["gate_body"], h["gate_body"]), key=lambda s: s[0])
    after, steady = h["after"], h["steady"]
    fig = {
        "ron_var_pct": 100 * (hi - lo) / lo,
        "ron_mean_var_pct": 100 * (max(means) - min(means)) / min(means),
        "ron_mean_ohm": mid[-1]["mean"],
        **pole,
        "stress_max_vdd": st[0] / vdd,
        "fwd_max_mv": fw[0] * 1e3,
        "vgb_max_vdd": gb[0] / vdd,
        "stress_start_vdd": h["stress_start"][0] / vdd,
        "fwd_start_mv": h["forward_start"][0] * 1e3,
        "vf_hold_err_mv": h["vf_err_first"] * 1e3,
        "vc_hold_err_mv": h["vc_err_first"] * 1e3,
        "vf_close_err_mv": h["vf_err_close"] * 1e3,
        "vc_close_err_mv": h["vc_err_close"] * 1e3,
        "ron_after_close_pct": 100 * (after[2] - steady[2]) / steady[2],
        "ron_after_close_worst_pct": 100 * (after[1] - steady[2]) / steady[2],
    }
    notes = [f"worst terminal pair {st[0] / vdd:.3f} VDD: {st[1]} {st[2]} at {st[3] * 1e9:.3f} ns",
             f"most forward junction {fw[0] * 1e3:.1f} mV: {fw[1]} {fw[2]} at "
             f"{fw[3] * 1e9:.3f} ns",
             f"worst gate to body {gb[0] / vdd:.3f} VDD: {gb[1]}",
             f"start-up: terminal pair {h['stress_start'][0] / vdd:.3f} VDD at "
             f"{h['stress_start'][1]}, junction {h['forward_start'][0] * 1e3:.1f} mV at "
             f"{h['forward_start'][1]} {h['forward_start'][2]}"]
    for x in lv:
        notes.append(f"vf {x['vf']:.2f} V: Ron {x['min']:.1f} to {x['max']:.1f} ohm, mean "
                     f"{x['mean']:.2f} ohm")
    return fig, notes


def poles(r, cv, wires):
    """The third pole's figures from a Ron run's result (mirquad.gate.ron_figures), the corner's
    values and the wire factors: pole_min_mhz and pole_max_mhz from the highest and the lowest
    instant's Ron over every level, pole_mean_min_mhz and pole_mean_max_mhz from the cycle
    means, each with the capacitance that R3 drives (mirquad.gate.c_vc: C3, the regulator's
    input and the wire on vc), c_vc_ff, and c_ldo_ff, the regulator's share of it."""
    lv = r["levels"]
    if not lv:
        raise gate.GateError("the Ron run has no level")
    lo = min(x["min"] for x in lv)
    hi = max(x["max"] for x in lv)
    means = [x["mean"] for x in lv]
    c_vc = gate.c_vc(r, cv["name"], wires)
    return {
        "pole_min_mhz": gate.pole_hz(hi, c_vc) / 1e6,
        "pole_max_mhz": gate.pole_hz(lo, c_vc) / 1e6,
        "pole_mean_min_mhz": gate.pole_hz(max(means), c_vc) / 1e6,
        "pole_mean_max_mhz": gate.pole_hz(min(means), c_vc) / 1e6,
        "c_vc_ff": c_vc * 1e15,
        "c_ldo_ff": r["c_ldo"] * 1e15,
    }


if __name__ == "__main__":
    sys.exit(main())
