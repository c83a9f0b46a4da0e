#!/usr/bin/env python3
"""dcc bench: the duty trim of ck_wr at one corner (schematic; the design review, R5 and R18; the
specification's duty_cycle row).

For inputs of 44, 50 and 56 % duty (the ideal 3.0 GHz clock, 15 ps edges, ahead of a kit BUFx2
that drives the corrector, as the corrector's development deck does) and fixed seeds 1 to 8
(delvtrand on every device of Xdcc, Xob and Xdcd, sigma 30 mV / sqrt(nfin), the limits file's
header; copies by mirquad.mismatch under the top level's instance names), it runs the
controller's trim (mirquad.trim: two successive-approximation passes, chop 0 then 1, the rounded
mean, trim_fail at an end code) with the detector's decisions:

- ck_wr of each trial code comes from a short ngspice run of the chain driver -> dcc -> outbuf
  -> ck_wr (10 fF of wire, a kit BUFx4 input and the detector's input devices as its load):
  2.6 ns from all nodes at 0, six periods to settle and one measured, at 200 points a period;
  every seed's and input's chains of one step, the two passes' trials together, in two decks
  run side by side (a code that an earlier step ran for the same seed and input is not run
  again);
- its mean over that period is what the detector's averagers hold, and the decision is the
  detector's, from its thresholds on that mean for the seed's Xdcd (mirquad.dcd.Detector,
  thresholds once a seed, two seeds at a time, then decide_mean);
- after both passes the final code's chain is run and its duty read at VDD/2.

Prints, as `name = value`:
  duty_err_pct       the worst |duty - 50 %| of ck_wr at the final code, over seeds and inputs
  worst_seed, worst_din_pct   where it is
  trim_fail_count    trims that ended with trim_fail
  seeds, inputs      how many
  chains_run, decks  chain runs and decks simulated; sim_ns the simulated time of each run
  thr0_min/max, thr1_min/max   the detectors' thresholds on ck_wr's mean, % of VDD
  wall_s             the bench's wall time (also dcc_wall_s on stderr)
and one line a seed and input (not a figure): pass 0 code, pass 1 code, final code, trim_fail,
the final duty and its error.
Exits non-zero when a run fails, stops early or prints no sentinel, a waveform does not give a
whole number of clean periods, or the detector cannot decide.
"""
import argparse
import concurrent.futures
import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from mirquad import dcd, kit, measure, mismatch, raw, ringnoise, spice, trim  # noqa: E402

T = 1.0 / 3.0e9                 # the clock's period
EDGE = 15e-12                   # the ideal clock's edges, as in the development deck
T_FIRST = 50e-12                # its first rising edge
SEEDS = tuple(range(1, 9))      # the architecture's budgets: dcc 8 seeds
DINS = (0.44, 0.50, 0.56)
INSTANCES = {"Xdcc": "dcc", "Xob": "outbuf", "Xdcd": "dcd"}   # as in cells/mirquad.sp
KIT_CELLS = ["BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"]
SETTLE_PERIODS = 6              # periods from the first input edge before the measured window, from
#                                 all nodes at 0: the off legs' nodes settle slowest at ss; at
#                                 ss_hot the bench's figure read 0.3220 % after 2, 0.3710 after 6
#                                 and 0.3710 after 10 (the note on the bench's chains)
PERIODS = 1                     # whole periods measured
POINTS = 200                    # time points a period at most (duty: the rule of 200)
JOBS = 2                        # ngspice runs at once, one thread each


class DccError(RuntimeError):
    """A run, measurement or decision that cannot give the bench's figures."""


# ---------------------------------------------------------------- measurement
def worst_error(duties):
    """The worst |duty - 50 %| (in %) of {key: duty fraction} and its key (the first on a
    tie). An empty set, NaN or a duty outside 0..1 raises."""
    if not duties:
        raise DccError("no duty to judge")
    err = {}
    for k, d in duties.items():
        if not isinstance(d, (int, float)) or not 0.0 <= d <= 1.0:
            raise DccError(f"{k}: duty {d!r} is not a fraction")
        err[k] = abs(d - 0.5) * 100.0
    k = measure.argworst(err, "max")
    return err[k], k


# ---------------------------------------------------------------- decks
def chain_lines(n, din, code, dcc, outbuf):
    """One chain, index n: the ideal clock of duty din into a kit BUFx2, the corrector copy
    `dcc` at code on t6..t0 (tied to the rails: static bits), the output buffer copy `outbuf`,
    and ck_wr's load: 10 fF of wire, a kit BUFx4 input and the detector's input devices."""
    if not 0 <= code <= trim.TOP:
        raise DccError(f"code {code} out of range")
    bits = " ".join("vdd" if (code >> k) & 1 else "0" for k in range(trim.BITS))
    high = din * T - EDGE
    return [f"* chain {n}: duty in {din:g}, code {code}",
            f"Vin{n} src{n} 0 PULSE(0 {{vdd}} {T_FIRST:.4g} {EDGE:.4g} {EDGE:.4g} "
            f"{high:.6g} {T:.6g})",
            f"Xdrv{n} 0 vdd src{n} in{n} BUFx2_ASAP7_75t_R",
            f"Xdcc{n} in{n} {bits} ckd{n} vdd 0 {dcc}",
            f"Xob{n} ckd{n} ck{n} vdd 0 {outbuf}",
            f"Cw{n} ck{n} 0 {{10f*cscale}}",
            f"Xld{n} 0 vdd ck{n} nc{n} BUFx4_ASAP7_75t_R",
            f"Xdl{n} ck{n} ckb{n} vdd 0 dcdload"]


# the detector's input as a load on ck_wr: its complement inverter, N/P 6/8 as in cells/dcd.sp
# (the chopper's four 1-fin diffusions on ck stand in as 0.3 fF)
DCD_LOAD = [".subckt dcdload a y vdd vss",
            "Nn y a vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 "
            "psej=3.92e-07 pdej=3.92e-07",
            "NP y a vdd vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 "
            "psej=5e-07 pdej=5e-07",
            "Cy y vss {0.3f*cscale}",
            ".ends dcdload"]


def tran_times():
    """(tmax, tstop) of a chain run: SETTLE_PERIODS + PERIODS periods after the first edge,
    plus the chain's delay, at POINTS a period."""
    return T / POINTS, T_FIRST + (SETTLE_PERIODS + PERIODS + 0.6) * T


def deck_body(chains, copies, rawname):
    """chains: [(n, din, code, seed)]; copies: {seed: (lines, names)}."""
    tmax, tstop = tran_times()
    body = [".include kitcells.sp"] + DCD_LOAD
    used = sorted({c[3] for c in chains})
    for s in used:
        body += copies[s][0]
    body.append("Vdd vdd 0 {vdd}")
    vecs = []
    for n, din, code, s in chains:
        names = copies[s][1]
        body += chain_lines(n, din, code, names["Xdcc"], names["Xob"])
        vecs.append(f"v(ck{n})")
    return body + ringnoise.control(tstop, tmax, vecs, rawname, uic=True)


def run_chains(corner, workdir, name, chains, copies):
    """Run one deck of chains; {n: (mean, duty)} and the run's CPU seconds (its wall time:
    one thread)."""
    kit.write(KIT_CELLS, workdir)
    deck = spice.assemble("\n".join(deck_body(chains, copies, name + ".raw")), corner,
                          title=f"dcc bench: {name}")
    t0 = time.time()
    try:
        spice.run(deck, workdir, name=name)
        v = raw.read(os.path.join(workdir, name + ".raw"))
    except (spice.SimError, raw.RawError) as e:
        raise DccError(str(e)) from None
    vdd = spice.corner_values(corner)["vdd"]
    t0m = T_FIRST + SETTLE_PERIODS * T
    out = {}
    for n, din, code, s in chains:
        key = f"v(ck{n})"
        if key not in v:
            raise DccError(f"{name}: {key} missing from the rawfile")
        try:
            out[n] = dcd.wave_mean(v["time"], v[key], vdd, t0m, PERIODS, T)
        except dcd.DcdError as e:
            raise DccError(f"{name}, chain {n} (seed {s}, duty in {din}, code {code}): "
                           f"{e}") from None
    return out, time.time() - t0


class ChainCache:
    """ck_wr's (mean, duty) by (seed, din, code), filled a step at a time in decks of up to
    two ngspice runs at once."""

    def __init__(self, corner, workdir, copies, jobs=JOBS, log=None):
        self.corner, self.workdir, self.copies = corner, workdir, copies
        self.jobs, self.log = jobs, log or (lambda s: None)
        self.values = {}
        self.decks = 0
        self.chains = 0
        self.cpu_s = 0.0

    def fill(self, keys, label):
        todo = sorted({k for k in keys if k not in self.values})
        if not todo:
            return
        parts = [todo[i::self.jobs] for i in range(self.jobs)]
        parts = [p for p in parts if p]
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(parts)) as ex:
            fut = []
            for j, p in enumerate(parts):
                chains = [(n, din, code, s) for n, (s, din, code) in enumerate(p)]
                fut.append((p, ex.submit(run_chains, self.corner,
                                         os.path.join(self.workdir, f"{label}_{j}"),
                                         f"{label}_{j}", chains, self.copies)))
            for p, f in fut:
                res, cpu = f.result()
                for n, k in enumerate(p):
                    self.values[k] = res[n]
                self.cpu_s += cpu
                self.decks += 1
                self.chains += len(p)
        self.log(f"{label}: {len(todo)} chains in {len(parts)} decks")


# ---------------------------------------------------------------- the trim loop
def default_detector(corner, offsets, workdir):
    return dcd.Detector(corner, offsets=offsets, workdir=workdir)


def trim_all(corner, workdir, seeds=SEEDS, dins=DINS, detector=default_detector, jobs=JOBS,
             log=None):
    """The trim of every seed and input. Returns {"runs": {(seed, din): {c0, c1, final, fail,
    duty, mean}}, "thresholds": {seed: {0: m0, 1: m1}}, "cache": ChainCache}."""
    log = log or (lambda s: None)
    text = mismatch.cell_source()
    copies, dets, thr, offsets = {}, {}, {}, {}
    for s in seeds:
        lines, names, offs = mismatch.copies(s, INSTANCES, text)
        # the deck needs the corrector's and the buffer's copies; the detector takes its offsets
        keep, inside = [], False
        for line in lines:
            low = line.strip().lower()
            if low.startswith(".subckt") and low.split()[1] == names["Xdcd"].lower():
                inside = True
            if not inside:
                keep.append(line)
            if inside and low.startswith(".ends"):
                inside = False
        copies[s] = (keep, names)
        offsets[s] = offs

    def thresholds(s):
        det = detector(corner, offsets[s], os.path.join(workdir, f"dcd_s{s}"))
        return det, det.thresholds()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        fut = {s: ex.submit(thresholds, s) for s in seeds}
        for s in seeds:
            try:
                dets[s], thr[s] = fut[s].result()
            except Exception as e:   # the detector's own error: no decision, no figure
                raise DccError(f"seed {s}: the detector gave no thresholds ({e})") from None
            log(f"seed {s}: detector thresholds on ck_wr's mean {100 * thr[s][0]:.3f} % "
                f"(chop 0), {100 * thr[s][1]:.3f} % (chop 1) of VDD")
    cache = ChainCache(corner, workdir, copies, jobs, log)
    passes = {(s, din, ch): trim.SarPass(ch) for s in seeds for din in dins for ch in (0, 1)}
    for step in range(trim.BITS):
        cache.fill([(s, din, p.trial) for (s, din, ch), p in passes.items()], f"step{step}")
        for (s, din, ch), p in passes.items():
            mean = cache.values[(s, din, p.trial)][0]
            try:
                d, dout = dets[s].decide_mean(mean, ch)
            except Exception as e:
                raise DccError(f"seed {s}, duty in {din}, code {p.trial}, chop {ch}: the "
                               f"detector gave no decision ({e})") from None
            if d != (dout ^ ch):
                raise DccError(f"seed {s}: the detector's d {d} is not dout {dout} XOR chop {ch}")
            p.step(d)
    runs = {}
    for s in seeds:
        for din in dins:
            runs[(s, din)] = trim.result(passes[(s, din, 0)].code, passes[(s, din, 1)].code)
    cache.fill([(s, din, r["final"]) for (s, din), r in runs.items()], "final")
    for (s, din), r in runs.items():
        r["mean"], r["duty"] = cache.values[(s, din, r["final"])]
    return {"runs": runs, "thresholds": thr, "cache": cache}


def figures(res, wall):
    runs = res["runs"]
    err, (s, din) = worst_error({k: r["duty"] for k, r in runs.items()})
    thr = res["thresholds"]
    c = res["cache"]
    return {"duty_err_pct": err, "worst_seed": s, "worst_din_pct": 100 * din,
            "trim_fail_count": sum(r["fail"] for r in runs.values()),
            "seeds": len({k[0] for k in runs}), "inputs": len({k[1] for k in runs}),
            "chains_run": c.chains, "decks": c.decks, "sim_ns": tran_times()[1] * 1e9,
            "thr0_min": 100 * min(t[0] for t in thr.values()),
            "thr0_max": 100 * max(t[0] for t in thr.values()),
            "thr1_min": 100 * min(t[1] for t in thr.values()),
            "thr1_max": 100 * max(t[1] for t in thr.values()),
            "wall_s": wall}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--dir", default=None)
    ap.add_argument("--seeds", default=",".join(str(s) for s in SEEDS))
    a = ap.parse_args(argv)
    corner = a.corner or spice.current_corner()
    workdir = os.path.abspath(a.dir or os.environ.get("SIGNOFF_DIR") or
                              os.path.join(ROOT, "build", "dcc", corner))
    seeds = tuple(int(x) for x in a.seeds.split(","))
    t0 = time.time()
    try:
        res = trim_all(corner, workdir, seeds=seeds, log=print)
        fig = figures(res, time.time() - t0)
    except (DccError, mismatch.MismatchError, trim.TrimError, kit.KitError) as e:
        print(f"dcc: {e}", file=sys.stderr)
        return 1
    for (s, din), r in sorted(res["runs"].items()):
        print(f"seed {s} duty in {100 * din:.0f} %: pass 0 code {r['c0']}, pass 1 code "
              f"{r['c1']}, final {r['final']}, trim_fail {r['fail']}; ck_wr duty "
              f"{100 * r['duty']:.3f} % (error {100 * (r['duty'] - 0.5):+.3f} %), mean "
              f"{100 * r['mean']:.3f} % of VDD")
    print(f"dcc: ngspice CPU {res['cache'].cpu_s:.0f} s in {res['cache'].decks} decks")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    print(f"dcc_wall_s = {fig['wall_s']:.0f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
