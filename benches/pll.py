#!/usr/bin/env python3
"""model and loop benches: the fitted loop model at a corner, and the corner's transistor loop
beside it (the architecture, sections Model and "Benches and figures"). One script, two benches.

Both start with the block benches of mirquad.fit at the corner, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (the regulator's law, pole and noise; the ring's f(band, vreg), the band the
search picks for N = 12, the divider's delay; the pump's currents and enable charge; the PFD's
reset delay; the gate's R3 with C3; the hold's distances at a cold start), and fit the model
(mirquad.model) to them. Benches share no results: each fits for itself.

`model` (schematic fits, model figures) also fits the pump's noise and the ring's phase noise,
and prints:
  bw_min_mhz, bw_max_mhz, pm_min_deg   closed-loop -3 dB bandwidth and phase margin at 3.0 GHz,
                                      least and most over R x {0.8, 1.2}, C x {0.9, 1.1} (R1),
                                      with fc, bw and pm of each extreme beside them
  jitter_ps and jitter_<source>_ps    rms jitter 10 kHz to 100 MHz at 3.0 GHz, by source (R2,
                                      R12): an estimate from simulated sensitivities and device
                                      noise (ngspice has no periodic noise analysis; the model
                                      cards' noise section is empty, so BSIM-CMG's defaults)
  lock_us                             cold start to a settled phase, band search included,
                                      with R11's step at the close (stretch row)
  fit_moved                           parameters of this fit that moved from the committed
                                      fit of the corner (fits/<corner>.json) past their
                                      tolerance (mirquad.fit.compare); the controller's bench
                                      runs on the committed fits
`loop` (schematic runs, the model beside them) fits what its runs need and runs:
  settle  the two-run form's settling run: pllcore on transistors, the ring and divider
          behavioural and fitted, from a preset 1 mV below the fitted lock voltage (a start
          frequency error that a dead loop can't hide, R16) with a 50 ps phase step, for
          SETTLE_NS; settle_* figures, and the model's trajectory from the same start;
  cycles  ten reference cycles of the whole transistor deck, started in lock (the fitted lock
          voltage, a 30 ps phase step): the right count (N output periods in each divider
          period) and a correction of the right sign (the filter's net charge has the sign and
          size, within half, that the PFD's measured errors ask of the pump); cycles_*;
  whole   (tt only, the whole transistor loop: R10) the top level from the same start as the
          settling run, aligned and closed for WHOLE_NS; whole_*.
  It prints form (1 where the whole loop ran, 2 for the two-run form alone), locked (the
  conjunction of the runs' lock figures), spur_dbc (the largest 250 MHz sideband of ck_wr: the
  whole loop's last ten reference cycles at tt, the cycles run elsewhere, where the loop
  starts 30 ps out and so reads high), power_mw (tt, the whole loop's last ten cycles),
  model_err_pct (the largest gap between the model's and the transistors' phase error after
  the start, as a share of the phase step, as the row states it; the response's peak, which
  the start's frequency error can lift past the step, is printed beside it; against the whole
  loop at tt and the settling run elsewhere), sim_ns and wall_s.

Writes loop.csv / settle.csv (phase error and vc by reference edge, transistors and model) and
lock.png in its folder. Exits non-zero when a simulation fails or a figure can't be made.
"""
import argparse
import json
import math
import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from mirquad import fit as fitting  # noqa: E402
from mirquad import kit, loopcheck, loopdeck, measure, model, raw, spice  # noqa: E402

F_REF = loopdeck.F_REF
T_REF = loopdeck.T_REF
N = loopdeck.N
F_OUT = loopdeck.F_OUT
START_PPM = -600.0       # the start's frequency error (R16): a dead loop keeps it, six times
                         # the lock judgement's 100 ppm; the preset is the vc that gives it
START_PPM_MIN = 300.0    # a measured start error under this is a start that a dead loop hides
STEPS = (-100e-12, -75e-12, -50e-12, 50e-12, 75e-12, 100e-12)   # phase steps (R10: 50 to 100)
RUN_MARGIN_NS = 60.0     # a run goes on this long past the model's lock window
RUN_MAX_NS = 320.0       # and no longer than this after the step
STEP_CYCLES = 30e-12     # phase step of the cycles run, started in lock
T_A = 12e-9              # the aligned runs wait this long for the gate's refresh, the ring
                         # and the divider (bias, regulator and pump start at their DC point)
T_R1_SETTLE = 16e-9      # the settling run's first reference edge after the start
CYCLES = 10              # cycles run: reference cycles after the step
TMAX_WHOLE = 1 / (50 * F_OUT)   # 50 points a 3.0 GHz cycle (known-here: the frequency rule)
TMAX_SETTLE = 10e-12     # settling run: no GHz node; 20 ps stopped it (timestep too small),
                         # 10 ps and 6.67 ps gave errors 1 % apart (the note on the loop bench)
WHOLE_CORNERS = ("tt",)  # R10: the whole loop at tt takes over 30 minutes
LOCK_WIN = 10            # the lock judgement's window, reference cycles


class BenchError(RuntimeError):
    pass


def log(msg):
    print("pll: " + msg, file=sys.stderr, flush=True)


def fig_print(figs):
    for k, v in figs.items():
        print(f"{k} = {float(v):.6g}")


# ---------------------------------------------------------------- the start (R10, R16)
def choose_start(fit):
    """The preset and phase step that the model settles soonest from: the preset gives a start
    frequency error of START_PPM (R16), the step is one of STEPS (R10). Returns v0, step, the
    run length after the step (the model's lock window end plus RUN_MARGIN_NS, at most
    RUN_MAX_NS) and the model's figures."""
    p = model.Params(fit)
    v_lock, _ = p.operating_point()
    v0 = p.vc_for(F_OUT * (1 + START_PPM * 1e-6))
    n = int(RUN_MAX_NS * 1e-9 / T_REF) + LOCK_WIN + 2
    best = None
    for step in STEPS:
        sim = model.simulate(fit, step=step, v0=v0, cycles=n)
        end = loopcheck.lock_window_end(sim["t"], sim["err"], START_PPM * 1e-6, T_REF,
                                        LOCK_WIN)
        key = end if end is not None else math.inf
        if best is None or key < best[0]:
            best = (key, step, sim)
    end, step, sim = best
    if not math.isfinite(end):
        raise BenchError(f"the model does not settle within {RUN_MAX_NS:.0f} ns from any start")
    run_ns = min(RUN_MAX_NS, end * 1e9 + RUN_MARGIN_NS)
    return {"v0": v0, "v_lock": v_lock, "step": step, "run_ns": run_ns,
            "model_lock_ns": end * 1e9}


# ---------------------------------------------------------------- the model bench
def model_bench(corner, workdir):
    det = {}
    fit = fitting.measure(corner, os.path.join(workdir, "fit"), parts=fitting.ALL, details=det)
    with open(os.path.join(workdir, "fit.json"), "w") as f:
        json.dump(fit, f, indent=1)
    model.check_fit(fit)
    ext = model.extremes(fit)
    lin = model.linear(fit)
    jit = model.jitter(fit)
    cs = model.cold_start(fit)
    figs = {"bw_min_mhz": ext["bw_min_mhz"], "bw_max_mhz": ext["bw_max_mhz"],
            "pm_min_deg": ext["pm_min_deg"]}
    for name, e in ext["extremes"].items():
        tag = name.replace(".", "")
        figs[f"fc_mhz_{tag}"] = e["fc_mhz"]
        figs[f"bw_mhz_{tag}"] = e["bw_mhz"]
        figs[f"pm_deg_{tag}"] = e["pm_deg"]
    for k in ("fc_mhz", "bw_mhz", "pm_deg", "icp_ua", "kvco_ghz_per_v", "f_zero_mhz",
              "f_reg_mhz", "v_lock"):
        figs[f"nominal_{k}"] = lin[k]
    if "f_third_pole_mhz" in lin:
        figs["nominal_f_third_pole_mhz"] = lin["f_third_pole_mhz"]
    figs["jitter_ps"] = jit["total_ps"]
    for k in ("ring", "ldo", "r2", "r3", "cp", "div"):
        figs[f"jitter_{k}_ps"] = jit[f"{k}_ps"]
    figs["lock_us"] = cs["lock_us"] if math.isfinite(cs["lock_us"]) else 1e3
    figs["band"] = fit["ring"]["band"]
    figs["icp_code"] = fit["cp"]["code"]
    committed = os.path.join(ROOT, "fits", f"{corner}.json")
    try:
        old = fitting.load_committed(committed)
        moved = fitting.compare(fit, old)
    except (OSError, ValueError, fitting.FitError) as e:
        # the figures are printed all the same, and fit_moved is left out, so that the row
        # fits_current fails for want of its figure and nothing measured is lost
        fig_print(figs)
        raise BenchError(f"the committed fit {committed} can't be read: {e}")
    for m in moved:
        log(f"fit moved from the committed one: {m}")
    figs["fit_moved"] = len(moved)
    return figs


# ---------------------------------------------------------------- the loop bench
def run_deck(text, workdir, name, timeout):
    os.makedirs(workdir, exist_ok=True)
    kit.write(loopdeck.KIT_CELLS, workdir)
    out = spice.run(text, workdir, name=name, timeout=timeout)
    return out


def edges(d, node, vdd, kind="rise"):
    return measure.crossings(d["time"], d[node], vdd / 2, kind)


def trajectory(ref_e, div_e, t0):
    """Phase error at each reference edge from t0 on: (t - t0, err)."""
    ref = ref_e[ref_e >= t0 - 1e-12]
    t, e = measure.phase_error(ref, div_e, period=T_REF)
    return t - t0, e


def settle_run(corner, fit, det, workdir, start, figs):
    """The settling run of the two-run form (see the module's text)."""
    t0 = time.time()
    band = fit["ring"]["band"]
    pts = fit["ring"]["curves"][str(band)]
    table = loopdeck.ring_table(((pts[0][0], pts[-1][0]),
                                 lambda v: model.ring_f(fit, band, v)))
    r_ring = det["ring"]["vreg_c"] / det["ring"]["i_supply"]
    v0, step, run_ns = start["v0"], start["step"], start["run_ns"]
    wd = os.path.join(workdir, "settle")
    ops = loopdeck.preset(corner, fit["cp"]["code"], v0, r_ring, wd)
    text = loopdeck.settle(corner, fit["cp"]["code"], v0, step, T_R1_SETTLE, run_ns * 1e-9,
                           table, r_ring, TMAX_SETTLE, ops)
    run_deck(text, wd, "settle", timeout=3 * 3600)
    d = raw.read(os.path.join(wd, "settle.raw"))
    vdd = fit["vdd"]
    t_r1 = T_R1_SETTLE
    t_en = t_r1 + step - 2e-9
    t_end = t_r1 + run_ns * 1e-9
    ref_e = edges(d, "v(refclk)", vdd)
    div_e = edges(d, "v(div_clk)", vdd)
    # the behavioural ring's frequency at the enable, from the regulator's output there
    vreg_en = float(np.interp(t_en, d["time"], d["v(vreg)"]))
    f0 = model.ring_f(fit, band, vreg_en)
    f_start = f0 / F_OUT - 1
    win_ref = ref_e[(ref_e >= t_r1 - 1e-12) & (ref_e <= t_end - T_REF / 2)]
    locked, ldet = measure.lock(win_ref, div_e, div_e, F_REF, F_REF, f_err_start=f_start)
    if abs(f_start) * 1e6 < START_PPM_MIN:
        log(f"settling run: start frequency error {f_start * 1e6:.0f} ppm is under "
            f"{START_PPM_MIN:.0f} ppm, a start that a dead loop would hide")
        locked = False
    tt, err = trajectory(win_ref, div_e, t_r1)
    sim = model.simulate(fit, step=step, df_start=f0 - F_OUT, cycles=len(tt) + 1)
    peak = float(np.max(np.abs(err)))
    agree = model.agreement(sim["t"], sim["err"], tt, err, abs(step))
    try:
        st = measure.settle_time(tt, err, 0.0) * 1e9
    except measure.MeasureError as e:
        log(f"settling run: {e}")
        st = 1e3
    vc_t = np.interp(tt + t_r1, d["time"], d["v(vc)"])
    write_csv(os.path.join(workdir, "settle.csv"), "settling run (two-run form), schematic "
              f"pllcore with the fitted ring and divider, corner {corner}", tt, err, vc_t, sim)
    if not locked:
        log(f"settling run not locked: {ldet['reason']}")
    figs.update({"settle_locked": int(bool(locked)), "settle_ns": st, "settle_err_pct": agree,
                 "settle_f_start_ppm": f_start * 1e6, "settle_step_ps": step * 1e12,
                 "settle_peak_ps": peak * 1e12, "settle_run_ns": run_ns,
                 "settle_err_mean_ps": ldet["err_mean"] * 1e12,
                 "settle_drift_ps": ldet["err_drift"] * 1e12,
                 "settle_f_err_ppm": ldet["f_err_rel"] * 1e6,
                 "settle_wall_s": time.time() - t0})


def aligned_run(corner, fit, det, workdir, name, v0, step, run_after):
    wd = os.path.join(workdir, name)
    r_ring = det["ring"]["vreg_c"] / det["ring"]["i_supply"]
    ops = loopdeck.preset(corner, fit["cp"]["code"], v0, r_ring, wd)
    text = loopdeck.whole(corner, fit["ring"]["band"], fit["cp"]["code"], v0, step, T_A,
                          run_after, TMAX_WHOLE, ops)
    out = run_deck(text, wd, name, timeout=3 * 3600)
    al = loopdeck.parse_align(out)
    d = raw.read(os.path.join(wd, "loop.raw"))
    return d, al


def cycles_run(corner, fit, det, workdir, start, figs):
    """Ten reference cycles of the whole deck, started in lock (see the module's text)."""
    t0 = time.time()
    vdd = fit["vdd"]
    d, al = aligned_run(corner, fit, det, workdir, "cycles", start["v_lock"], STEP_CYCLES,
                        CYCLES * T_REF + T_REF / 2)
    t_r1 = al["tr1"]
    ref_e = edges(d, "v(refclk)", vdd)
    div_e = edges(d, "v(div_clk)", vdd)
    out_e = edges(d, "v(ck_wr)", vdd)
    f_start = N / al["tdp"] / F_OUT - 1
    # count: each divider period after the enable holds N output periods
    counts = loopcheck.cycle_counts(div_e, out_e, al["ten"], t_r1 + CYCLES * T_REF + T_REF / 2)
    count_ok = loopcheck.counts_ok(counts, N, CYCLES)
    # correction: the filter's net charge against what the measured errors ask of the pump
    tt, err = trajectory(ref_e[ref_e <= t_r1 + (CYCLES - 0.5) * T_REF], div_e, t_r1)
    icp = model.Params(fit).operating_point()[1]
    q_exp = icp * float(np.sum(err)) + float(fit["cp"]["q_enable"])
    t_b = t_r1 + (CYCLES - 0.5) * T_REF
    flt = fit["filter"]
    q = loopcheck.filter_charge(flt["c1"], flt["c2"], flt["c3"], d["time"], d["v(xdut.vf)"],
                                d[f"v({loopdeck.VZ})"], d["v(xdut.vc)"], al["ten"] - 0.2e-9, t_b)
    sign_ok = loopcheck.charge_ok(q, q_exp, 0.5)
    oe = out_e[(out_e >= t_r1 + T_REF) & (out_e <= t_b)]
    spur, harm = measure.spur_dbc(oe, F_REF)
    log(f"cycles run: divider periods hold {counts} output periods; charge {q * 1e15:.2f} fC "
        f"against {q_exp * 1e15:.2f} fC asked")
    figs.update({"cycles_count": count_ok, "cycles_sign": sign_ok,
                 "cycles_q_fc": q * 1e15, "cycles_q_expected_fc": q_exp * 1e15,
                 "cycles_f_start_ppm": f_start * 1e6,
                 "cycles_err_first_ps": float(err[0]) * 1e12 if len(err) else float("nan"),
                 "cycles_err_last_ps": float(err[-1]) * 1e12 if len(err) else float("nan"),
                 "cycles_spur_dbc": spur, "cycles_spur_harmonic": harm,
                 "cycles_sim_ns": float(d["time"][-1]) * 1e9,
                 "cycles_wall_s": time.time() - t0})


def whole_run(corner, fit, det, workdir, start, figs):
    """The whole transistor loop (tt): the same start as the settling run."""
    t0 = time.time()
    vdd = fit["vdd"]
    step, run_ns = start["step"], start["run_ns"]
    d, al = aligned_run(corner, fit, det, workdir, "whole", start["v0"], step, run_ns * 1e-9)
    t_r1 = al["tr1"]
    t_end = t_r1 + run_ns * 1e-9
    ref_e = edges(d, "v(refclk)", vdd)
    div_e = edges(d, "v(div_clk)", vdd)
    out_e = edges(d, "v(ck_wr)", vdd)
    f_start = N / al["tdp"] / F_OUT - 1
    win_ref = ref_e[(ref_e >= t_r1 - 1e-12) & (ref_e <= t_end - T_REF / 2)]
    locked, ldet = measure.lock(win_ref, div_e, out_e, F_OUT, F_REF, f_err_start=f_start)
    if abs(f_start) * 1e6 < START_PPM_MIN:
        log(f"whole loop: start frequency error {f_start * 1e6:.0f} ppm is under "
            f"{START_PPM_MIN:.0f} ppm, a start that a dead loop would hide")
        locked = False
    tt, err = trajectory(win_ref, div_e, t_r1)
    sim = model.simulate(fit, step=step, df_start=f_start * F_OUT, cycles=len(tt) + 1)
    peak = float(np.max(np.abs(err)))
    agree = model.agreement(sim["t"], sim["err"], tt, err, abs(step))
    try:
        st = measure.settle_time(tt, err, 0.0) * 1e9
    except measure.MeasureError as e:
        log(f"whole loop: {e}")
        st = 1e3
    w0 = t_end - CYCLES * T_REF
    spur, harm = measure.spur_dbc(out_e[out_e >= w0], F_REF)
    pw = measure.power(d["time"], -d["i(vvdd)"], vdd, w0, t_end, F_REF)
    vc_t = np.interp(tt + t_r1, d["time"], d["v(xdut.vc)"])
    write_csv(os.path.join(workdir, "loop.csv"), "whole transistor loop, schematic, corner "
              f"{corner}", tt, err, vc_t, sim)
    try:
        plot_lock(tt, err, vc_t, sim, os.path.join(workdir, "lock.png"), corner, f_start, step)
    except ImportError:
        raise BenchError("matplotlib is missing: no plot")
    if not locked:
        log(f"whole loop not locked: {ldet['reason']}")
    figs.update({"whole_locked": int(bool(locked)), "whole_settle_ns": st,
                 "whole_err_pct": agree, "whole_f_start_ppm": f_start * 1e6,
                 "whole_step_ps": step * 1e12, "whole_peak_ps": peak * 1e12,
                 "whole_err_mean_ps": ldet["err_mean"] * 1e12,
                 "whole_drift_ps": ldet["err_drift"] * 1e12,
                 "whole_f_err_ppm": ldet["f_err_rel"] * 1e6,
                 "whole_spur_dbc": spur, "whole_spur_harmonic": harm, "power_mw": pw * 1e3,
                 "whole_sim_ns": float(d["time"][-1]) * 1e9,
                 "whole_wall_s": time.time() - t0})


def loop_bench(corner, workdir, whole):
    det = {}
    fit = fitting.measure(corner, os.path.join(workdir, "fit"), parts=fitting.LOOP_PARTS,
                          details=det)
    model.check_fit(fit, noise=False)
    with open(os.path.join(workdir, "fit.json"), "w") as f:
        json.dump(fit, f, indent=1)
    lin = model.linear(fit)
    start = choose_start(fit)
    figs = {"band": fit["ring"]["band"], "icp_code": fit["cp"]["code"],
            "v_lock_mv": start["v_lock"] * 1e3, "pm_deg": lin["pm_deg"],
            "fc_mhz": lin["fc_mhz"], "model_lock_ns": start["model_lock_ns"]}
    log(f"{corner}: band {figs['band']}, code {figs['icp_code']}, lock voltage "
        f"{start['v_lock'] * 1e3:.2f} mV, crossover {lin['fc_mhz']:.2f} MHz, margin "
        f"{lin['pm_deg']:.1f} deg; start {(start['v0'] - start['v_lock']) * 1e3:+.3f} mV, "
        f"step {start['step'] * 1e12:+.0f} ps, runs {start['run_ns']:.0f} ns")

    def two_run():
        settle_run(corner, fit, det, workdir, start, figs)
        cycles_run(corner, fit, det, workdir, start, figs)

    from concurrent.futures import ThreadPoolExecutor
    # the whole loop (tt) and the two-run form side by side: two ngspice runs at once
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(two_run)]
        if whole:
            jobs.append(pool.submit(whole_run, corner, fit, det, workdir, start, figs))
        for j in jobs:
            j.result()
    locked = figs["settle_locked"] and figs["cycles_count"] and figs["cycles_sign"]
    figs["model_err_pct"] = figs["settle_err_pct"]
    figs["spur_dbc"], figs["spur_harmonic"] = figs["cycles_spur_dbc"], figs["cycles_spur_harmonic"]
    figs["form"] = 2
    figs["sim_ns"] = figs["cycles_sim_ns"]
    if whole:
        locked = locked and figs["whole_locked"]
        figs["model_err_pct"] = figs["whole_err_pct"]
        figs["spur_dbc"] = figs["whole_spur_dbc"]
        figs["spur_harmonic"] = figs["whole_spur_harmonic"]
        figs["form"] = 1
        figs["sim_ns"] = figs["whole_sim_ns"]
    figs["locked"] = int(bool(locked))
    return figs


# ---------------------------------------------------------------- output
def write_csv(path, what, tt, err, vc, sim):
    with open(path, "w") as f:
        f.write(f"# {what}; the model's trajectory from the same start beside it; made by "
                "benches/pll.py\n")
        f.write("t_ns,phase_error_ps,vc_v,model_t_ns,model_phase_error_ps\n")
        mt, me = np.asarray(sim["t"]), np.asarray(sim["err"])
        for i, (a, b, c) in enumerate(zip(tt, err, vc)):
            m = (f"{mt[i] * 1e9:.4f},{me[i] * 1e12:.3f}" if i < len(mt) else ",")
            f.write(f"{a * 1e9:.4f},{b * 1e12:.3f},{c:.6f},{m}\n")


def plot_lock(tt, err, vc, sim, path, corner, f_start, step):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.0, 4.0), dpi=100, sharex=True)
    a1.plot(np.asarray(tt) * 1e9, np.asarray(err) * 1e12, ".", ms=3, label="transistors")
    a1.plot(np.asarray(sim["t"]) * 1e9, np.asarray(sim["err"]) * 1e12, "-", lw=1,
            label="model (fitted)")
    a1.set_ylabel("PFD phase error (ps)")
    a1.legend(fontsize=7)
    a1.set_title(f"whole transistor loop, schematic, {corner}: start {f_start * 1e6:+.0f} ppm, "
                 f"{step * 1e12:+.0f} ps step", fontsize=9)
    a2.plot(np.asarray(tt) * 1e9, np.asarray(vc) * 1e3, ".", ms=3)
    a2.set_ylabel("vc at ref edges (mV)")
    a2.set_xlabel("time after the step (ns)")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("bench", choices=("model", "loop"))
    ap.add_argument("--corner", default=None)
    ap.add_argument("--dir", default=None)
    ap.add_argument("--whole", choices=("auto", "yes", "no"), default="auto",
                    help="the whole transistor loop: auto runs it at tt only (R10)")
    a = ap.parse_args()
    corner = a.corner or spice.current_corner()
    workdir = os.path.abspath(a.dir or os.environ.get("SIGNOFF_DIR") or
                              os.path.join(ROOT, "build", a.bench, corner))
    os.makedirs(workdir, exist_ok=True)
    t0 = time.time()
    try:
        if a.bench == "model":
            figs = model_bench(corner, workdir)
        else:
            whole = corner in WHOLE_CORNERS if a.whole == "auto" else a.whole == "yes"
            figs = loop_bench(corner, workdir, whole)
    except (spice.SimError, raw.RawError, fitting.FitError, model.FitError, model.ModelError,
            measure.MeasureError, loopdeck.DeckError, loopcheck.LoopCheckError, BenchError,
            kit.KitError) as e:
        log(f"{a.bench} at {corner} failed: {e}")
        return 1
    figs["wall_s"] = time.time() - t0
    fig_print(figs)
    log(f"{a.bench} at {corner}: wall {figs['wall_s']:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
