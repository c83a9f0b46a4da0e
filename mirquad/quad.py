"""Quadrature of the buffered phases at 3.0 GHz: the systematic error and the fixed-seed mismatch
loop (the design review, R3 and R13; the specification's quadrature row; the architecture,
Budgets: systematic <= 0.3 degree, sigma <= 0.7 degree an adjacent pair, worst of 16 seeds <= 2.0
against the row's 2.5). The quad bench runs it at its corner; the wires bench runs the same with
its ring and tap wire factors doubled (`wires`).

The circuit is mirquad.mismatch's ring group (mirquad.ringnoise.group_lines, loads "next": the
ring, its eight phase buffers at VDD, each on its next stage's input) at an ideal vreg: a block
deck, the regulator is not in it. Mismatch is mirquad.mismatch's draw (delvtrand on every device
of the ring and of the eight buffers, sigma 30 mV / sqrt(nfin), the limits file's header), one
subcircuit copy an instance, so every node keeps its path.

Operating point: 3.0 GHz in the band that the search picks at the corner (ring.band of the
committed fit fits/<corner>.json, a generated file), at the vreg where that band's curve
(ring.curves, read through the fit's law, mirquad.model.Curve) gives 3.0 GHz. The run without
mismatch checks it: more than F_CORRECT from 3.0 GHz, vreg is corrected once from that run's own
frequency and the curve's slope there, and the run is made again; more than F_TOL off after that
fails. A seed's run, at the same vreg, runs at its own frequency; more than F_SEED_TOL off fails.

Runs, one ngspice run at a time, each at STEP_POINTS points a period (the phase rule and more) of
3.0 GHz:
  nominal  no mismatch, from all nodes at 0 (no .ic; VDD and vreg ramp, rst held, R7); nothing
           is kept before START_NS, then PERIODS periods are measured: the systematic error
           (R3) and, written at every node, the state at ph0's last rising crossing in the run
  seed s   mismatch of seed s, started from the nominal run's state at that crossing (.ic on
           every node, sources at their final levels; the devices' internal nodes are left to
           the operating point), SETTLE_PERIODS periods of settling, then PERIODS measured.
The runs from that state were checked against runs of the same seeds from all nodes at 0 (the
bench's --from-zero): seed 11 at every corner and seed 2 at tt agree within 0.004 degree (tt),
0.012 (ss_cold), 0.003 (ss_hot), 0.027 (ff_cold) and 0.003 (ff_hot), every pair.

Each run's phases come from mirquad.mismatch.quad_phases (the rising crossings of ph0, ph90,
ph180 and ph270 at VDD/2, each output's phase from ph0 averaged over the measured periods; the
adjacent pairs ph90 - ph0, ph180 - ph90, ph270 - ph180 and ph0 + 360 - ph270, less 90 degrees).
`settled_phases` measures the two halves of the window too: a change of any pair between them of
more than DRIFT_TOL_DEG means the run had not settled, and fails.
"""
import math
import os
import time

import numpy as np

from mirquad import kit, measure, mismatch, raw, ringnoise, spice

F_OUT = 3.0e9
SEEDS = tuple(range(1, 17))
# The phase rule asks 200 points a period; 300 are taken: the quadrature buffers' faster output
# edges (phbufq) put a seed 0.4 % off 3.0 GHz at ff_cold (seed 14) 0.175 degree apart between the
# window's halves at 200 (the grid sliding under its edges, read by linear interpolation), 0.017
# at 300 and 0.019 at 400, its pairs within 0.04 degree of each other
STEP_POINTS = 300
F_CORRECT = 0.003        # the nominal run's frequency this far off 3.0 GHz corrects vreg once
F_TOL = 0.005            # off by more than this after the correction fails
# A seed runs at its own frequency at the nominal vreg (mismatch moves it: seed 2 at tt runs
# 1.65 % fast, as much from all nodes at 0 as from the state). A pair's deviation is a delay
# mismatch over the period, both of which move with the ring's drive, so it changes by about
# its own size times that fraction (0.02 degree in 1 degree); more than F_SEED_TOL off is a
# ring in another mode, and fails.
F_SEED_TOL = 0.05
START_NS = 2.0           # nominal: from all nodes at 0 (rst released at 0.62 ns) to its window
SETTLE_PERIODS = 2       # seed runs: periods of settling after the nominal's state
PERIODS = 4              # periods measured (even: see settled_phases)
MARGIN_PERIODS = 0.3     # simulated past the last measured edge (a run up to 5 % slow still ends)
# Largest change of a pair between the window's halves. The time grid beats with the period: a
# run at 3.0 GHz sees each edge at the same point of the grid, and its pairs alternate by
# +-0.01 degree from one period to the next (tt); a seed off 3.0 GHz sees the grid slide
# under its edges, and an edge read by linear interpolation moves by up to +-0.05 degree from
# period to period (ff_cold, seed 13, 0.6 % fast: halves 0.08 degree apart, with no trend;
# cubic interpolation halves that, and moves the four-period mean by 0.007 degree). Runs from
# all nodes at 0 agree with the runs from the state within 0.027 degree (module text).
DRIFT_TOL_DEG = 0.15
CELLS = mismatch.GROUP_CELLS  # the cells whose instances get the draw
# the group's sources as group_lines writes them, and their final levels for a run from a state
STEADY = {"vdd": "Vdd vdd 0 {vdd}", "vddb": "Vddb vddb 0 {vdd}", "vreg": None,
          "vrst": "Vrst rst_s 0 0"}


class QuadError(RuntimeError):
    """A quadrature run or figure that cannot be made: a failed run, a missing crossing, a run
    off 3.0 GHz or not settled, a missing or garbled fit or result."""


# ---------------------------------------------------------------- operating point
def fit_point(corner, path=None):
    """(band, vreg of 3.0 GHz, df/dvreg there in Hz/V) from the committed fit of the corner."""
    from mirquad import fit, model
    path = path or os.path.join(spice.ROOT, "fits", f"{corner}.json")
    try:
        d = fit.load_committed(path)
    except fit.FitError as e:
        raise QuadError(str(e)) from None
    if d.get("corner") != corner:
        raise QuadError(f"{path} is the fit of corner {d.get('corner')!r}, not {corner!r}")
    try:
        vdd = spice.corner_values(corner)["vdd"]
    except spice.SimError as e:
        raise QuadError(str(e)) from None
    if not isinstance(d.get("vdd"), (int, float)) or abs(d["vdd"] - vdd) > 1e-9:
        raise QuadError(f"{path}: vdd {d.get('vdd')!r} is not the corner's {vdd}")
    ring = d.get("ring")
    if not isinstance(ring, dict) or not isinstance(ring.get("curves"), dict):
        raise QuadError(f"{path}: no ring curves")
    band = ring.get("band")
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band <= 7:
        raise QuadError(f"{path}: ring.band {band!r} is not a band 0..7")
    try:
        pts = model._curve_points(ring["curves"], str(band), ("ring", "curves"), 2)
        curve = model.Curve(pts, f"band {band}'s curve")
        vreg = curve.inverse(F_OUT)
        slope = curve(vreg)[1]
    except (model.FitError, model.ModelError) as e:
        raise QuadError(f"{path}: {e}") from None
    if not slope > 0:
        raise QuadError(f"{path}: band {band}'s curve has slope {slope!r} at 3.0 GHz")
    return band, vreg, slope


def corrected_vreg(vreg, f, slope, f_out=F_OUT):
    """vreg moved by (f_out - f) / slope: one step of Newton's method on the curve's slope."""
    if not (f > 0 and slope > 0 and math.isfinite(f) and math.isfinite(slope)):
        raise QuadError(f"cannot correct vreg from f {f!r} and slope {slope!r}")
    return vreg + (f_out - f) / slope


# ---------------------------------------------------------------- measurement
def settled_phases(t, waves, level, t0, periods):
    """mismatch.quad_phases over `periods` (even) periods of ph0 from t0, plus "drift": the
    largest change of an adjacent pair's deviation between the window's two halves (degrees).
    The halves are whole numbers of periods each, so a deviation that alternates from one
    period to the next (the time grid against the period) cancels in both."""
    if periods < 4 or periods % 2:
        raise QuadError(f"settled_phases needs an even number of periods, 4 or more, not "
                        f"{periods!r}")
    try:
        q = mismatch.quad_phases(t, waves, level, t0, periods)
        e0 = measure.crossings(t, waves["ph0"], level, "rise")
        e0 = e0[e0 >= t0]
        h = periods // 2
        a = mismatch.quad_phases(t, waves, level, t0, h)
        b = mismatch.quad_phases(t, waves, level, 0.5 * (e0[h - 1] + e0[h]), h)
    except (mismatch.MismatchError, measure.MeasureError, KeyError) as e:
        raise QuadError(str(e)) from None
    q["drift"] = float(max(abs(x - y) for x, y in zip(a["pairs"], b["pairs"])))
    q["edge0"] = float(e0[0])
    return q


def seed_figures(results):
    """Figures of the seed loop. results: {seed: four adjacent-pair deviations (degrees)}.
    Returns err_deg (the largest |deviation| of any pair of any seed), its seed, its pair (0 for
    ph90 - ph0 .. 3 for ph0 + 360 - ph270) and its signed value, and sigma_deg, the rms of all
    the pairs' deviations (around 0, not their mean)."""
    if not isinstance(results, dict) or not results:
        raise QuadError("no seed results")
    worst, vals = None, []
    for seed in sorted(results):
        pairs = results[seed]
        if (isinstance(seed, bool) or not isinstance(seed, int) or
                not isinstance(pairs, (list, tuple, np.ndarray)) or len(pairs) != 4):
            raise QuadError(f"seed {seed!r}: {pairs!r} is not four pair deviations")
        for k, x in enumerate(pairs):
            if isinstance(x, bool) or not isinstance(x, (int, float, np.floating)) or \
                    not math.isfinite(x):
                raise QuadError(f"seed {seed}: pair {k} is {x!r}, not a finite number")
            vals.append(float(x))
            if worst is None or abs(x) > abs(worst[2]):
                worst = (seed, k, float(x))
        if abs(sum(pairs)) > 1e-6:
            raise QuadError(f"seed {seed}: the four deviations sum to {sum(pairs):.3g}, not 0")
    return {"err_deg": abs(worst[2]), "worst_seed": worst[0], "worst_pair": worst[1],
            "worst_signed_deg": worst[2],
            "sigma_deg": float(np.sqrt(np.mean(np.square(vals))))}


def sys_error(pairs):
    """The systematic error: the largest |deviation| of the four pairs without mismatch."""
    if len(pairs) != 4 or not all(math.isfinite(x) for x in pairs):
        raise QuadError(f"{pairs!r} is not four pair deviations")
    return float(max(abs(x) for x in pairs))


# ---------------------------------------------------------------- decks
def state_at(data, t_at):
    """.ic lines: every node voltage of a rawfile's vectors (written with `write FILE all`)
    interpolated at t_at. The devices' internal nodes (named with '#') are left to the
    operating point that these nodes force."""
    t = data.get("time")
    if t is None or t.size < 2 or not t[0] <= t_at <= t[-1]:
        raise QuadError(f"no node voltages at {t_at * 1e9:.4f} ns")
    items = [f"{k}={float(np.interp(t_at, t, v)):.10g}" for k, v in data.items()
             if k.startswith("v(") and "#" not in k]
    if len(items) < 50:
        raise QuadError(f"only {len(items)} node voltages in the nominal run's state")
    return [".ic " + items[0]] + ["+ " + x for x in items[1:]]


def steady(lines, vreg):
    """group_lines' lines with VDD, VDDB, vreg and rst at their final levels (no ramp), for a
    run that starts from a state. Each of the four sources must be there once."""
    want = dict(STEADY, vreg=f"Vreg vreg 0 {vreg:.6g}")
    out, seen = [], set()
    for line in lines:
        name = line.split()[0].lower() if line.strip() else ""
        if name in want:
            if name in seen:
                raise QuadError(f"source {name} appears twice in the group")
            seen.add(name)
            out.append(want[name])
        else:
            out.append(line)
    if seen != set(want):
        raise QuadError(f"the group lacks source(s) {sorted(set(want) - seen)}")
    return out


def deck_body(band, vreg, tstop, tmax, rawname, seed=None, ic=None, tstart=0.0,
              write_all=False, text=None, cells=CELLS):
    """The body of one run: mismatched copies (seed; of the instances of the cells named in
    `cells`), the group, the .ic lines of a state (ic, sources then at their final levels) and
    a transient to tstop at maximum step tmax, kept from tstart, written to rawname (every
    vector with write_all, else the four outputs)."""
    try:
        extra, ring, names = mismatch.group_copies(seed, cells, text)
    except mismatch.MismatchError as e:
        raise QuadError(str(e)) from None
    try:
        lines = ringnoise.group_lines(band, vreg, ring=ring, phbuf=names)
    except ringnoise.NoiseError as e:
        raise QuadError(str(e)) from None
    if ic is not None:
        lines = steady(lines, vreg) + list(ic)
    vecs = "all" if write_all else " ".join(f"v({p})" for p in mismatch.QUAD)
    ctrl = [".options method=trap klu abstol=1e-10 vntol=1e-5",
            ".control"]
    if not write_all:
        ctrl.append("save " + vecs)
    ctrl += [f"tran {tmax:.6g} {tstop:.6g} {tstart:.6g} {tmax:.6g}",
             "rusage totiter",
             "set filetype=binary",
             f"write {rawname} {vecs}",
             f"echo {spice.SENTINEL}",
             ".endc"]
    return "\n".join(extra + [".include kitcells.sp"] + lines + ctrl)


def one_run(corner, workdir, name, band, vreg, tstop, t0, periods, seed=None, ic=None,
            tstart=0.0, write_all=False, wires=None, text=None, cells=CELLS):
    """One ngspice run and its phases (settled_phases from t0). Returns the phases' dict with
    "sim_ns", "wall_s" and, with write_all, "data" (every vector)."""
    tmax = 1.0 / (STEP_POINTS * F_OUT)
    try:
        kit.write(ringnoise.KIT_CELLS, workdir)
    except (kit.KitError, OSError) as e:
        raise QuadError(f"kit cells: {e}") from None
    body = deck_body(band, vreg, tstop, tmax, name + ".raw", seed=seed, ic=ic, tstart=tstart,
                     write_all=write_all, text=text, cells=cells)
    w0 = time.time()
    try:
        deck = spice.assemble(body, corner, wires, title=f"quadrature, ring group: {name}")
        spice.run(deck, workdir, name=name)
        d = raw.read(os.path.join(workdir, name + ".raw"))
    except (spice.SimError, raw.RawError, OSError) as e:
        raise QuadError(str(e)) from None
    wall = time.time() - w0
    vdd = spice.corner_values(corner)["vdd"]
    try:
        waves = {p: d[f"v({p})"] for p in mismatch.QUAD}
    except KeyError as e:
        raise QuadError(f"{name}: no vector {e} in its rawfile") from None
    q = settled_phases(d["time"], waves, vdd / 2, t0, periods)
    q.update(sim_ns=tstop * 1e9, wall_s=wall, tmax_ps=tmax * 1e12)
    if write_all:
        q["data"] = d
    return q


def nominal(corner, workdir, name, band, vreg, wires=None, periods=PERIODS, start_ns=START_NS):
    """The run without mismatch from all nodes at 0; returns its phases, its vectors (data)
    and the time of ph0's last rising crossing (t_state)."""
    tstop = start_ns * 1e-9 + (periods + 1 + MARGIN_PERIODS) / F_OUT
    q = one_run(corner, workdir, name, band, vreg, tstop, start_ns * 1e-9, periods,
                tstart=start_ns * 1e-9 - 0.2 / F_OUT, write_all=True, wires=wires)
    vdd = spice.corner_values(corner)["vdd"]
    e0 = measure.crossings(q["data"]["time"], q["data"]["v(ph0)"], vdd / 2, "rise")
    if e0.size < periods + 1:
        raise QuadError(f"{name}: ph0 has {e0.size} rising edges in the kept window")
    q["t_state"] = float(e0[-1])
    return q


def seed_run(corner, workdir, name, band, vreg, seed, ic, wires=None, periods=PERIODS,
             settle=SETTLE_PERIODS, text=None, cells=CELLS):
    """The run of one seed from a state at ph0's rising crossing: settle periods, then periods
    measured."""
    tstop = (settle + periods + MARGIN_PERIODS) / F_OUT
    t0 = (settle - 0.5) / F_OUT
    return one_run(corner, workdir, name, band, vreg, tstop, t0, periods, seed=seed, ic=ic,
                   wires=wires, text=text, cells=cells)


def zero_run(corner, workdir, name, band, vreg, seed, wires=None, periods=PERIODS,
             start_ns=START_NS, text=None, cells=CELLS):
    """A seed's run from all nodes at 0, as the nominal one (the check of seed_run's start)."""
    tstop = start_ns * 1e-9 + (periods + 1 + MARGIN_PERIODS) / F_OUT
    return one_run(corner, workdir, name, band, vreg, tstop, start_ns * 1e-9, periods,
                   seed=seed, tstart=start_ns * 1e-9 - 0.2 / F_OUT, wires=wires, text=text,
                   cells=cells)


def check_f(name, f, tol=F_TOL):
    if not abs(f / F_OUT - 1) <= tol:
        raise QuadError(f"{name} runs at {f / 1e9:.5f} GHz, more than {tol * 100:g} % from "
                        "3.0 GHz")


def check_drift(name, q):
    if not q["drift"] <= DRIFT_TOL_DEG:
        raise QuadError(f"{name}: a pair moved {q['drift']:.4f} degree between the halves of its "
                        f"window (at most {DRIFT_TOL_DEG} allowed): not settled")


# ---------------------------------------------------------------- the loop
def quadrature(corner, workdir, wires=None, seeds=SEEDS, band=None, vreg=None, log=None,
               cells=CELLS):
    """The quadrature figures at a corner (module text): the operating point from the committed
    fit (or band and vreg given), the nominal run (corrected once if off), then one run a seed,
    one at a time. wires: the wire factors ({"wring": 2, "wtap": 2} in the doubled-load
    report). log: a callable that gets one line a run as it ends. cells: the cells whose
    instances get the draw (both in the bench; one of them for the shares of the spread).

    Returns {f_ghz, band, vreg_v, corrected, sys_err_deg, sys_pairs, err_deg, sigma_deg,
    worst_seed, worst_pair, worst_signed_deg, seeds: {seed: run}, runs: [(name, sim_ns,
    wall_s)], sim_ns}. Raises QuadError on any failure."""
    log = log or (lambda s: None)
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    fb, fv, slope = fit_point(corner)
    if band is None:
        band = fb
    elif int(band) != fb and vreg is None:
        raise QuadError(f"band {band} given without its vreg (the fit's band is {fb})")
    vreg = fv if vreg is None else float(vreg)
    runs = []
    q = nominal(corner, workdir, "nominal", band, vreg, wires)
    runs.append(("nominal", q["sim_ns"], q["wall_s"]))
    log(f"nominal: band {band}, vreg {vreg:.5f} V, f {q['f'] / 1e9:.5f} GHz, pairs " +
        " ".join(f"{x:+.4f}" for x in q["pairs"]) + f" deg, drift {q['drift']:.4f} deg; "
        f"{q['sim_ns']:.3f} ns simulated, {q['wall_s']:.0f} s")
    corrected = 0
    if abs(q["f"] / F_OUT - 1) > F_CORRECT:
        v2 = corrected_vreg(vreg, q["f"], slope)
        log(f"nominal at {q['f'] / 1e9:.5f} GHz: vreg {vreg:.5f} -> {v2:.5f} V (slope "
            f"{slope / 1e9:.3f} GHz/V)")
        vreg, corrected = v2, 1
        q = nominal(corner, workdir, "nominal2", band, vreg, wires)
        runs.append(("nominal2", q["sim_ns"], q["wall_s"]))
        log(f"nominal2: vreg {vreg:.5f} V, f {q['f'] / 1e9:.5f} GHz, pairs " +
            " ".join(f"{x:+.4f}" for x in q["pairs"]) + f" deg, drift {q['drift']:.4f} deg; "
            f"{q['sim_ns']:.3f} ns simulated, {q['wall_s']:.0f} s")
    check_f("the run without mismatch", q["f"])
    check_drift("the run without mismatch", q)
    ic = state_at(q["data"], q["t_state"])
    try:
        text = mismatch.cell_source()
    except (mismatch.MismatchError, OSError) as e:
        raise QuadError(str(e)) from None
    res = {}
    for s in seeds:
        r = seed_run(corner, workdir, f"seed{s}", band, vreg, s, ic, wires, text=text,
                     cells=cells)
        runs.append((f"seed{s}", r["sim_ns"], r["wall_s"]))
        log(f"seed {s}: f {r['f'] / 1e9:.5f} GHz, pairs " +
            " ".join(f"{x:+.4f}" for x in r["pairs"]) + f" deg, drift {r['drift']:.4f} deg; "
            f"{r['sim_ns']:.3f} ns simulated, {r['wall_s']:.0f} s")
        check_f(f"seed {s}", r["f"], F_SEED_TOL)
        check_drift(f"seed {s}", r)
        res[s] = r
    fig = seed_figures({s: r["pairs"] for s, r in res.items()})
    fig.update(f_ghz=q["f"] / 1e9, band=int(band), vreg_v=vreg, corrected=corrected,
               sys_err_deg=sys_error(q["pairs"]), sys_pairs=list(q["pairs"]),
               seeds={s: {k: r[k] for k in ("f", "pairs", "drift", "sim_ns", "wall_s")}
                      for s, r in res.items()},
               runs=runs, sim_ns=sum(r[1] for r in runs), tmax_ps=q["tmax_ps"],
               f_seed_min_ghz=min(r["f"] for r in res.values()) / 1e9,
               f_seed_max_ghz=max(r["f"] for r in res.values()) / 1e9)
    return fig
