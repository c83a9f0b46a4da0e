#!/usr/bin/env python3
"""loop bench: the corner's whole transistor loop from a preset start, after a phase step.

Steps, all through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner (schematic):
 1. Tuning near 3.0 GHz on the ring group (mirquad.tuning): the band that the controller's
    search keeps for N = 12 at the VDD/2 hold (mirquad.search), then that band's curve around
    3.0 GHz, which gives a first lock voltage and the oscillator gain.
 2. Open-loop runs of the whole deck (cp_en low, PFD cleared, gate closed, hold off) with every
    filter node preset by .ic: each measures the output frequency and moves the preset by the
    secant, until the frequency is 3.0 GHz within 1e-4 (a preset well within 2 mV of the lock
    voltage). The last one gives the divider's edge times.
 3. The closed-loop run: the same deck, identical up to the enable, with the reference stepped
    by STEP_PS ahead of the divider's next edge, cp_en raised 2 ns before it, and run for
    SETTLE_NS after the step.
Prints, as `name = value`: locked (1/0: over the last 10 reference cycles the PFD phase error
stays within +-100 ps and drifts by at most 2 ps in all, and the output's mean frequency is
3.0 GHz within 0.01 %), settle_ns, spur_dbc (largest 250 MHz sideband of ck_wr's edges'
phase modulation over the last 10 reference cycles), power_mw (vdd supply over those whole
reference cycles: every block, the corrector and the loaded output buffer included; bench
drivers and loads have their own supply), sim_ns (the closed-loop run's simulated length),
wall_s (the bench's whole wall time), and the preset, band, pump code and lock details.
Writes loop.csv (phase error and vc by reference cycle) and lock.png in its folder.
Exits non-zero when a simulation fails.
"""
import argparse
import math
import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from mirquad import cptable, kit, measure, raw, search, spice, tuning  # noqa: E402

F_REF = 250e6
N = 12
F_OUT = N * F_REF
STEP_PS = 50.0
SETTLE_NS = 290.0
OPEN_NS = 32.0
OPEN_MEAS_NS = 18.0   # the open-loop frequency is measured from here to the run's end
FREQ_TOL = 1e-4
FIRST_REF_NS = 1.0
# max time step: 111 steps a 3 GHz cycle; a 12 ns open-loop run at 1.5 ps and at 3 ps gave
# periods 0.03 % apart (the closed loop is judged against its own reference, not absolutely)
STEP_SIM_PS = 3.0
LF_C2_NODE = "xdut.xlf.vz"
# R10: the whole loop at tt takes over 30 minutes, so the two-run form stands in elsewhere
WHOLE_LOOP_CORNERS = ("tt",)


def ref_pwl(edges, t_end, tr=15e-12):
    """PWL of the inverted reference source (a kit inverter drives refclk): 50 % duty."""
    pts = [(0.0, "{vdd}")]
    for i, t in enumerate(edges):
        nxt = edges[i + 1] if i + 1 < len(edges) else t + 1 / F_REF
        half = min(0.5 / F_REF, 0.5 * (nxt - t))
        pts += [(t - tr / 2, "{vdd}"), (t + tr / 2, "0"),
                (t + half - tr / 2, "0"), (t + half + tr / 2, "{vdd}")]
    pts.append((t_end, "{vdd}"))
    out, last = [], -1.0
    for t, v in pts:
        if t > last:
            out.append(f"{t * 1e9:.6f}n {v}")
            last = t
    return "pwl(" + " ".join(out) + ")"


def regular_edges(t_end):
    n = int((t_end - FIRST_REF_NS * 1e-9) * F_REF) + 1
    return [FIRST_REF_NS * 1e-9 + k / F_REF for k in range(n)]


def deck(corner, band, code, v_preset, ref_edges, t_end, t_en, step_ps=STEP_SIM_PS, extra=()):
    lines = tuning.supplies() + [".include kitcells.sp",
             "Vref ref_s 0 " + ref_pwl(ref_edges, t_end),
             "Xd_ref 0 vddb ref_s refclk INVx2_ASAP7_75t_R",
             "Cw_ref refclk 0 {cw*cscale}"]
    lines += tuning.drive("en", "en", 1)
    for i in range(3):
        lines += tuning.drive(f"band{i}", f"band{i}", (band >> i) & 1)
        lines += tuning.drive(f"nsel{i}", f"nsel{i}", ((N - 8) >> i) & 1)
    for i in range(4):
        lines += tuning.drive(f"icp{i}", f"icp{i}", (code >> i) & 1)
    for i in range(7):
        lines += tuning.drive(f"trim{i}", f"trim{i}", (64 >> i) & 1)
    lines += tuning.drive("hold", "hold", 0)
    lines += tuning.drive("hsel0", "hsel0", 0) + tuning.drive("hsel1", "hsel1", 0)
    lines += tuning.drive("close", "close", 1)
    lines += tuning.drive("dcd_chop", "dcd_chop", 0)
    lines += tuning.pulse_drive("ring_rst", "ring_rst", "pwl(0 0 3n 0 3.02n {vdd})")
    if t_en is None:
        lines += tuning.drive("cp_en", "cp_en", 0)
    else:
        lines += tuning.pulse_drive("cp_en", "cp_en",
                                    f"pwl(0 {{vdd}} {t_en * 1e9:.4f}n {{vdd}} "
                                    f"{t_en * 1e9 + 0.02:.4f}n 0)")
    lines += tuning.pulse_drive("dcd_clk", "dcd_clk", "pulse({vdd} 0 3n 15p 15p 8n 16n)")
    lines += ["Xdut refclk en band0 band1 band2 icp0 icp1 icp2 icp3 nsel0 nsel1 nsel2",
              "+ hold hsel0 hsel1 close cp_en ring_rst trim0 trim1 trim2 trim3 trim4 trim5 trim6",
              "+ dcd_clk dcd_chop ph0 ph90 ph180 ph270 ck_wr div_clk dcd_out vdd 0 mirquad",
              "Cl_dcd dcd_out 0 {1f*cscale}"]
    lines += tuning.output_loads()
    lines += [f".ic v(xdut.vf)={v_preset:.6f} v(xdut.vc)={v_preset:.6f} "
              f"v({LF_C2_NODE})={v_preset:.6f}"]
    lines += list(extra)
    lines += [f".tran {step_ps}p {t_end * 1e9:.4f}n uic", ".control", "set filetype=binary", "run",
              "write loop.raw v(refclk) v(div_clk) v(ck_wr) v(ph0) v(xdut.vc) v(xdut.vf) "
              "v(xdut.vreg) i(vvdd)",
              f"echo {spice.SENTINEL}", ".endc"]
    return "\n".join(lines)


def run_deck(corner, body, workdir, name):
    os.makedirs(workdir, exist_ok=True)
    kit.write(tuning.KIT_CELLS + ["INVx2_ASAP7_75t_R"], workdir)
    text = spice.assemble(body, corner, title=f"mirquad whole loop, {name}")
    spice.run(text, workdir, name=name, timeout=4 * 3600)
    return raw.read(os.path.join(workdir, "loop.raw"))


def find_band(corner, vdd, workdir, log):
    """The band that the search keeps for N = 12, evaluating bands at VDD/2 as it goes."""
    hold = round(vdd / 2, 4)
    f_hold = {}

    def fh(b):
        if b not in f_hold:
            r = tuning.run_band(corner, b, [hold], os.path.join(workdir, "tune"),
                                name=f"hold_b{b}")
            f_hold[b] = r[0][1]
            log(f"band {b} at vc {hold} V: {f_hold[b] / 1e9:.4f} GHz")
        return f_hold[b]

    code = 0
    for bit in (2, 1, 0):
        trial = code | (1 << bit)
        if search.count(fh(trial), N) <= search.W:
            code = trial
    if code < 7:
        c0, c1 = search.count(fh(code), N), search.count(fh(code + 1), N)
        if abs(c1 - search.W) < abs(c0 - search.W):
            code += 1
    return code


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--dir", default=None)
    ap.add_argument("--settle-ns", type=float, default=SETTLE_NS)
    ap.add_argument("--step-ps", type=float, default=STEP_PS)
    ap.add_argument("--any-corner", action="store_true",
                    help="run the whole loop at a corner other than tt (a recorded make target)")
    a = ap.parse_args()
    corner = a.corner or spice.current_corner()
    workdir = os.path.abspath(a.dir or os.environ.get("SIGNOFF_DIR") or
                              os.path.join(ROOT, "build", "loop", corner))
    os.makedirs(workdir, exist_ok=True)
    logf = open(os.path.join(workdir, "loop.log"), "w")

    def log(msg):
        logf.write(msg + "\n")
        logf.flush()
        print("loop: " + msg, file=sys.stderr)

    t_start = time.time()
    if corner not in WHOLE_LOOP_CORNERS and not a.any_corner:
        log(f"corner {corner}: the whole transistor loop runs at tt only. Its tt run takes over "
            "30 minutes, so by the review's R10 the specification's two-run form (the settle "
            "and cycles benches) stands in at the other corners, and it is not built yet")
        return 1
    vdd = spice.corner_values(corner)["vdd"]
    try:
        # 1. band and first lock voltage from the ring group's tuning
        band = find_band(corner, vdd, workdir, log)
        levels = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
        curve = tuning.run_band(corner, band, levels, os.path.join(workdir, "tune"),
                                name=f"curve_b{band}")
        v0 = search.vc_for(curve, F_OUT, 0.20, 0.50)
        if v0 is None:
            log(f"band {band} does not reach 3.0 GHz inside 0.20 to 0.50 V: {curve}")
            print("locked = 0")
            return 0
        kv = search.kvco(curve, F_OUT, 0.20, 0.50)
        code = cptable.TABLE[band]
        log(f"band {band}, first preset {v0:.5f} V, Kvco {kv / 1e9:.2f} GHz/V, icp code {code}")
        # 2. open-loop runs of the whole deck: secant on the preset
        t_open = OPEN_NS * 1e-9
        ref_open = regular_edges(t_open)
        v, best = v0, None
        hist = []
        for i in range(5):
            d = run_deck(corner, deck(corner, band, code, v, ref_open, t_open, None),
                         os.path.join(workdir, f"open{i}"), f"open{i}")
            t = d["time"]
            e = measure.crossings(t, d["v(ph0)"], vdd / 2, "rise")
            e = e[e >= OPEN_MEAS_NS * 1e-9]
            f = measure.frequency(e)
            hist.append((v, f))
            log(f"open loop {i}: preset {v:.6f} V -> {f / 1e9:.6f} GHz "
                f"({(f / F_OUT - 1) * 1e6:+.1f} ppm)")
            if best is None or abs(f - F_OUT) < abs(best[1] - F_OUT):
                best = (v, f, d, i)
            if abs(f / F_OUT - 1) <= FREQ_TOL:
                break
            if len(hist) >= 2 and hist[-1][1] != hist[-2][1]:
                kv = (hist[-1][1] - hist[-2][1]) / (hist[-1][0] - hist[-2][0])
            v = v - (f - F_OUT) / kv
        v, f_open, d, _ = best
        # 3. align the step: the divider's first edge after 12 ns with room for a reference
        # edge before it
        div_e = measure.crossings(d["time"], d["v(div_clk)"], vdd / 2, "rise")
        step = a.step_ps * 1e-12
        t_d1 = None
        for td in div_e:
            if td < (OPEN_MEAS_NS + 4) * 1e-9 or td > t_open - 1e-9:
                continue
            prev = [r for r in ref_open if r < td - 2e-9]
            if prev and (td - step) - prev[-1] >= 2.5e-9:
                t_d1 = td
                break
        if t_d1 is None:
            log(f"no divider edge to align the step to in the open-loop run: {div_e}")
            print("locked = 0")
            return 0
        t_en = t_d1 - 2e-9
        t_r1 = t_d1 - step
        t_end = t_r1 + a.settle_ns * 1e-9
        ref_c = [r for r in ref_open if r < t_en]
        k = 0
        while t_r1 + k / F_REF < t_end + 1e-12:
            ref_c.append(t_r1 + k / F_REF)
            k += 1
        log(f"closed loop: preset {v:.6f} V, step {a.step_ps} ps at {t_r1 * 1e9:.3f} ns, "
            f"cp_en at {t_en * 1e9:.3f} ns, end {t_end * 1e9:.1f} ns")
        t_sim = time.time()
        d = run_deck(corner, deck(corner, band, code, v, ref_c, t_end, t_en),
                     os.path.join(workdir, "closed"), "closed")
        sim_wall = time.time() - t_sim
    except (spice.SimError, raw.RawError, search.CurveError, RuntimeError, ValueError) as e:
        log(f"failed: {e}")
        return 1
    t = d["time"]
    ref_e = measure.crossings(t, d["v(refclk)"], vdd / 2, "rise")
    div_e = measure.crossings(t, d["v(div_clk)"], vdd / 2, "rise")
    out_e = measure.crossings(t, d["v(ck_wr)"], vdd / 2, "rise")
    ref_e = ref_e[(ref_e >= t_r1 - 1e-12) & (ref_e <= t_end - 0.5 / F_REF)]
    locked, det = measure.lock(ref_e, div_e, out_e, F_OUT, F_REF)
    t_err, err = measure.phase_error(ref_e, div_e)
    try:
        settle = measure.settle_time(t_err, err, t_r1) * 1e9
    except (ValueError, RuntimeError) as e:
        log(f"settle time: {e}")
        settle = float("nan")
    w0 = t_end - 10 / F_REF
    spur, harm = measure.spur_dbc(out_e[out_e >= w0], F_REF)
    p = measure.power(t, -d["i(vvdd)"], vdd, w0, t_end, F_REF)
    vc = np.interp(t_err, t, d["v(xdut.vc)"])
    with open(os.path.join(workdir, "loop.csv"), "w") as f:
        f.write(f"# whole transistor loop, schematic, corner {corner}; made by benches/loop.py\n")
        f.write("t_ns,phase_error_ps,vc_v\n")
        for a_, b_, c_ in zip(t_err, err, vc):
            f.write(f"{a_ * 1e9:.4f},{b_ * 1e12:.3f},{c_:.6f}\n")
    try:
        plot_lock(t_err, err, vc, t_r1, os.path.join(workdir, "lock.png"), corner)
    except ImportError:
        log("matplotlib is missing: no plot")
        return 1
    log(f"lock details: {det}")
    fig = {"locked": int(locked), "settle_ns": settle, "spur_dbc": spur,
           "spur_harmonic": harm, "power_mw": p * 1e3, "sim_ns": t_end * 1e9,
           "sim_wall_s": sim_wall, "band": band, "icp_code": code,
           "v_preset_mv": v * 1e3, "f_open_ppm": (f_open / F_OUT - 1) * 1e6,
           "step_ps": a.step_ps, "err_mean_ps": det.get("err_mean", float("nan")) * 1e12,
           "err_drift_ps": det.get("err_drift", float("nan")) * 1e12,
           "f_err_ppm": det.get("f_err_rel", float("nan")) * 1e6,
           "wall_s": time.time() - t_start}
    for k_, v_ in fig.items():
        print(f"{k_} = {v_:.6g}")
    return 0


def plot_lock(t_err, err, vc, t_step, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.0, 4.0), dpi=100, sharex=True)
    x = (np.asarray(t_err) - t_step) * 1e9
    a1.plot(x, np.asarray(err) * 1e12, marker=".", ms=3)
    a1.set_ylabel("PFD phase error (ps)")
    a1.set_title(f"whole transistor loop, schematic, {corner}: phase step", fontsize=9)
    a2.plot(x, np.asarray(vc) * 1e3, marker=".", ms=3)
    a2.set_ylabel("vc at ref edges (mV)")
    a2.set_xlabel("time after the step (ns)")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


if __name__ == "__main__":
    sys.exit(main())
