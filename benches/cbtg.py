#!/usr/bin/env python3
"""cbtg bench: the bootstrapped gate (R3 and the loop switch SW1) with its refresh clock, loaded as
in the top level, at one corner (schematic). The design review's R4, R11 and R14.

Runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (mirquad.gate builds them), two at a time:
  Ron run     the gate closed and running (gen high), vf held by a source at 0.15 to 0.55 V in
              turn (the filter on it), vc pulled 20 mV below vf through 2 kohm (C3, the
              regulator's input and the wire on it); Ron = (vf - vc) / i at every time point of
              one whole reference cycle a level, the current i taken through a 0 V source at the
              gate's vc port
  1 ns ramp   the controller's order from a supply ramp of 1 ns (mirquad.gate.seq_deck): reset
              and IDLE with en, gen, hold and close low (vf sinks), POWERUP (en and the hold on at
              VDD/2), gen 16 reference cycles later, the refresh under the hold, a reach slot's
              move of the hold tap (hsel 10, 0.68 VDD, 288 to 448 ns after POWERUP's start, and
              back), the hold off at 768 ns from POWERUP's start and close one cycle later; then
              20 uA into vc flows through the gate into the filter. The regulator's input is a capacitor, measured by a short run of
              its own (gate.regulator_input)
  1 us ramp   the same order from a 1 us ramp, run to 48 ns after gen rises (the ramp, IDLE,
              POWERUP, gen and the first refresh cycles: what differs from the 1 ns run)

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
  stress_max_vdd     the worst terminal pair of any device of the gate and its clock, as a share
                     of VDD (row gate_stress): |Vgs|, |Vgd|, |Vds|, and |Vgb| at the instants a
                     device has no channel (the design review, R20; mirquad.gate.terminal_stress),
                     over both ramps' whole runs from t = 0 and the Ron run's windows; each part's
                     own figure as stress_ramp1ns_vdd, stress_ramp1us_vdd, stress_ron_vdd, with
                     the device, pair and time on stderr
  fwd_max_mv         the most forward bias of any junction over the same (row gate_junctions);
                     fwd_ramp1ns_mv, fwd_ramp1us_mv, fwd_ron_mv
  vgb_max_vdd        the worst |Vgb| over the same, channel or not (information)
  vf_window_ns, vf_window_1us_ns   the time from POWERUP's start until vf is inside 0.15 to 0.55 V
                     and stays there (the controller's T_GATE is 64 ns), in each ramp's run
  vf_hold_err_mv, vc_hold_err_mv     vf and vc less VDD/2 at the first count (160 ns from
                     POWERUP's start; R11), 1 ns run
  vf_close_err_mv, vc_close_err_mv   the same at the close (768 ns from POWERUP's start)
  ron_after_close_pct  the mean Ron of the first reference cycle after close rises, against its
                       mean four cycles later; ron_after_close_worst_pct its worst instant
  wall_s             the bench's wall time; cpu_s the CPU time of its simulations (user and
                     system, every ngspice run it started)

Exits non-zero when a simulation fails or a figure cannot be made.
"""
import argparse
import math
import os
import resource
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
        # two ngspice runs at once (R19): the Ron run beside the regulator's input and the 1 ns
        # ramp's run; the 1 us ramp's short run takes the Ron run's place when it ends
        c_ldo = gate.regulator_input(corner, os.path.join(workdir, "cin"), wires)
        fast, slow = gate.RAMPS_NS
        with ThreadPoolExecutor(2) as pool:
            ron = pool.submit(gate.run_ron, corner, os.path.join(workdir, "ron"),
                              gate.LEVELS_BENCH, wires)
            s1 = pool.submit(gate.run_seq, corner, os.path.join(workdir, "ramp1ns"), fast,
                             True, wires, c_ldo)
            s2 = pool.submit(gate.run_seq, corner, os.path.join(workdir, "ramp1us"), slow,
                             False, wires, c_ldo)
            r, q1, q2 = ron.result(), s1.result(), s2.result()
        fig, notes = figures(r, q1, q2, cv, wires)
    except (spice.SimError, gate.GateError) as e:
        print(f"cbtg: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    for line in notes:
        print(f"cbtg: {line}", file=sys.stderr)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.0f}")
    print(f"wall_s = {time.time() - t0:.0f}")
    return 0


def worst(parts):
    """The largest of named (value, ...) tuples: (name, tuple). Ties go to the first."""
    if not parts:
        raise gate.GateError("no figures to pick the worst of")
    best = None
    for name, x in parts:
        if not isinstance(x, tuple) or not x or not math.isfinite(x[0]):
            raise gate.GateError(f"{name}: no figure ({x!r})")
        if best is None or x[0] > best[1][0]:
            best = (name, x)
    return best


def figures(r, q1, q2, cv, wires):
    """The bench's figures from the Ron run's result (mirquad.gate.ron_figures), the 1 ns ramp's
    full sequence run and the 1 us ramp's short one (mirquad.gate.seq_figures), the corner's
    values and the wire factors."""
    vdd = cv["vdd"]
    lv = r["levels"]
    lo = min(x["min"] for x in lv)
    hi = max(x["max"] for x in lv)
    means = [x["mean"] for x in lv]
    pole = poles(r, cv, wires)
    mid = [x for x in lv if abs(x["vf"] - 0.35) < 1e-6]
    if not mid:
        raise gate.GateError("the Ron run has no level at 0.35 V")
    for q, full in ((q1, True), (q2, False)):
        if ("after" in q) != full:
            raise gate.GateError(f"the {q.get('ramp_ns')} ns ramp's run is not the one expected")
    parts = (("ramp1ns", q1), ("ramp1us", q2), ("ron", r))
    st = worst([(n, x["stress"]) for n, x in parts])
    fw = worst([(n, x["forward"]) for n, x in parts])
    gb = worst([(n, x["gate_body"]) for n, x in parts])
    after, steady = q1["after"], q1["steady"]
    fig = {
        "ron_var_pct": 100 * (hi - lo) / lo,
        "ron_mean_var_pct": 100 * (max(means) - min(means)) / min(means),
        "ron_mean_ohm": mid[-1]["mean"],
        **pole,
        "stress_max_vdd": st[1][0] / vdd,
        "fwd_max_mv": fw[1][0] * 1e3,
        "vgb_max_vdd": gb[1][0] / vdd,
    }
    for n, x in parts:
        fig[f"stress_{n}_vdd"] = x["stress"][0] / vdd
    for n, x in parts:
        fig[f"fwd_{n}_mv"] = x["forward"][0] * 1e3
    fig.update({
        "vf_window_ns": q1["t_window"] * 1e9,
        "vf_window_1us_ns": q2["t_window"] * 1e9,
        "vf_hold_err_mv": q1["vf_err_first"] * 1e3,
        "vc_hold_err_mv": q1["vc_err_first"] * 1e3,
        "vf_close_err_mv": q1["vf_err_close"] * 1e3,
        "vc_close_err_mv": q1["vc_err_close"] * 1e3,
        "ron_after_close_pct": 100 * (after[2] - steady[2]) / steady[2],
        "ron_after_close_worst_pct": 100 * (after[1] - steady[2]) / steady[2],
    })
    notes = []
    for n, x in parts:
        s, f = x["stress"], x["forward"]
        notes.append(f"{n}: worst terminal pair {s[0] / vdd:.3f} VDD: {s[1]} {s[2]} at "
                     f"{s[3] * 1e9:.3f} ns; most forward junction {f[0] * 1e3:.1f} mV: {f[1]} "
                     f"{f[2]} at {f[3] * 1e9:.3f} ns")
    notes.append(f"worst gate to body, channel or not, {gb[1][0] / vdd:.3f} VDD: {gb[1][1]} "
                 f"({gb[0]})")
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
