#!/usr/bin/env python3
"""Extract the sizing tables of mirquad from ngspice sweeps on the ASAP7 models.

Writes, for one corner (default tt, 25 C):
  tables/gmid_<tag>.tsv      gm/ID, current density and gds of one fin, nmos and pmos of
                             each flavour, against |Vgs| at |Vds| = 0.10, 0.20 and 0.35 V
  tables/delay_<tag>.tsv    delay of an inverter of each flavour driving four copies of
                             itself (FO4), against its supply from 0.20 to 0.70 V

Usage: python3 tools/sweep.py [--corner tt|ss|ff] [--temp 25] [--out tables] [--tag ss_hot]
Devices carry the junction areas of mirquad.junction.
The tables are generated files: run this script to remake them, never edit them.

With --ring CORNER (a corner of the limits file: tt, ss_cold, ss_hot, ff_cold, ff_hot) it sweeps
the ring group instead (mirquad.ringnoise.group_lines: the ring, its eight phase buffers and
their next stages, vreg from an ideal source) and writes
  tables/ring_<corner>.tsv  frequency of the ring and the power of the ring (from vreg) and of the
                            buffers (from VDD) against the band and vreg
One run a band (--jobs 2 runs two at once): all nodes start at 0, VDD and vreg ramp, rst is held
over the ramp, then vreg steps up through the levels, each held --hold ns; the frequency is read
from the sixteen tap crossings at vreg/2 over the last 60 % of each hold (the first level from
1.5 ns on; band 0, band 1 below 0.40 V and every band below 0.34 V are held at least 4 ns, so
the window holds two periods of a 0.8 GHz ring). It then prints the band
plan under the regulator's law vreg = 0.5*vc + 0.325*VDD (see ring_plan).
  python3 tools/sweep.py --ring tt [--bands 0,7] [--levels 0.30,0.40] [--jobs 2] [--no-table]
"""
import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
import tempfile
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from mirquad import junction  # noqa: E402

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
FLAVOURS = ["rvt", "lvt", "slvt"]
VDS = [0.10, 0.20, 0.35]
SUPPLIES = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70]
SENTINEL = "SWEEP_DONE"


def run(deck, workdir):
    path = os.path.join(workdir, "deck.sp")
    with open(path, "w") as f:
        f.write(deck)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n"
                f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir,
                       capture_output=True, text=True, timeout=600)
    if p.returncode != 0 or SENTINEL not in p.stdout:
        sys.stderr.write(p.stdout[-3000:] + p.stderr[-3000:])
        raise SystemExit("sweep: ngspice failed or stopped early")
    return p.stdout


def gmid(corner, temp, workdir):
    rows = []
    for fl in FLAVOURS:
        for pol in ("nmos", "pmos"):
            for vds in VDS:
                s = 1 if pol == "nmos" else -1
                deck = f"""gmid sweep
.include {PDK}/asap7/models/ngspice/{MODELS[corner]}
.temp {temp}
Vd d 0 {s*vds}
Vg g 0 0
N1 d g 0 0 {pol}_{fl} l=20n nfin=1 {junction.text(1)}
.control
dc Vg 0 {s*0.7} {s*0.01}
let id = abs(i(Vd))
let gm = abs(deriv(id))
wrdata {workdir}/gm.txt id gm
alter Vd dc = {s*(vds+0.01)}
dc Vg 0 {s*0.7} {s*0.01}
let id2 = abs(i(Vd))
wrdata {workdir}/gd.txt id2
echo {SENTINEL}
.endc
.end
"""
                run(deck, workdir)
                a = np.loadtxt(f"{workdir}/gm.txt")
                b = np.loadtxt(f"{workdir}/gd.txt")
                vg = np.abs(a[:, 0])
                idd, gm = a[:, 1], a[:, 3]
                gds = (b[:, 1] - idd) / 0.01
                for v, i, g, d in zip(vg, idd, gm, gds):
                    if v < 0.05:
                        continue
                    rows.append((f"{pol}_{fl}", vds, v, i, g / i, g, d, g / max(d, 1e-15)))
    return rows


def delay(corner, temp, workdir):
    rows = []
    for fl in FLAVOURS:
        for vdd in SUPPLIES:
            pw = 0.5e-9 if vdd > 0.35 else (5e-9 if vdd > 0.25 else 40e-9)
            # A chain of FO4 inverters: nfin 2 n, 2 p; stage 2 is measured.
            deck = f"""fo4 delay
.include {PDK}/asap7/models/ngspice/{MODELS[corner]}
.temp {temp}
.subckt inv a y vdd
Np y a vdd vdd pmos_{fl} l=20n nfin=2 {junction.text(2)}
Nn y a 0 0 nmos_{fl} l=20n nfin=2 {junction.text(2)}
.ends
.subckt fo4 a y vdd
X0 a y vdd inv
X1 y l1 vdd inv
X2 y l2 vdd inv
X3 y l3 vdd inv
X4 y l4 vdd inv
.ends
Vs vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 20p 10p 10p {pw} {2*pw})
X1 in n1 vdd fo4
X2 n1 n2 vdd fo4
X3 n2 n3 vdd fo4
.tran {pw/1000} {2*pw}
.control
run
meas tran tf trig v(n1) val={vdd/2} rise=1 targ v(n2) val={vdd/2} fall=1
meas tran tr trig v(n1) val={vdd/2} fall=1 targ v(n2) val={vdd/2} rise=1
echo DELAY $&tf $&tr
echo {SENTINEL}
.endc
.end
"""
            out = run(deck, workdir)
            line = [l for l in out.splitlines() if l.startswith("DELAY")]
            if not line:
                raise SystemExit(f"sweep: delay not measured ({fl}, {vdd} V)")
            vals = line[-1].split()[1:3]
            if len(vals) != 2:
                sys.stderr.write(out[-2000:])
                raise SystemExit(f"sweep: delay not measured ({fl}, {vdd} V)")
            tf, tr = (float(x) for x in vals)
            rows.append((f"inv_{fl}", vdd, tf * 1e12, tr * 1e12, 0.5 * (tf + tr) * 1e12))
    return rows


# ---------------------------------------------------------------- ring group sweep
ALPHA = 0.5          # the regulator's law: vreg = ALPHA * vc + (1 - ALPHA) * VB_FRAC * VDD
VB_FRAC = 0.65
RING_GRID = [0.30, 0.32, 0.34, 0.36, 0.38, 0.40, 0.42, 0.44, 0.46, 0.48, 0.50]
F_REF = 250e6
W = 32


def vreg_of(vc, vdd):
    """vreg under the regulator's law for a vc at a supply vdd."""
    return ALPHA * vc + (1 - ALPHA) * VB_FRAC * vdd


def ring_levels(vdd, band):
    """vreg levels of a band's run: the grid, the law's points at this VDD (vc 0.20, 0.22,
    0.31*VDD, VDD/2, 0.48, 0.50 and 0.68*VDD), and for band 7 the regulator's top (vc = VDD)."""
    lv = list(RING_GRID)
    for vc in (0.20, 0.22, 0.31 * vdd, vdd / 2, 0.48, 0.50, 0.68 * vdd):
        v = round(vreg_of(vc, vdd), 4)
        if all(abs(v - x) > 0.002 for x in lv):
            lv.append(v)
    lv.sort()
    if band == 7:
        lv.append(round(vreg_of(vdd, vdd), 4))
    return lv


def ring_run(corner, band, levels, workdir, hold_ns=2.0, step_ps=4.0, loads="next",
             wires=None):
    """One band's staircase: [(vreg, f_hz, p_ring_w, p_buf_w)]; f is 0 where no tap has two
    crossings of one kind in the window (a stopped ring)."""
    from mirquad import kit, measure, raw, ringnoise, spice
    first = ringnoise.START_NS
    pts = [(0.0, 0.0), (0.4, levels[0])]
    wins, t = [], first
    for i, v in enumerate(levels):
        if i:
            pts.append((t + 0.02, v))
        # two periods of the slowest corner (ss_cold) in each window: band 0 runs 0.6 to 1.5 GHz
        # over the levels there, band 1 below 1.4 GHz under 0.40 V
        slow = band == 0 or (band == 1 and v < 0.40) or v < 0.34
        h = max(hold_ns, 4.0) if slow else hold_ns
        t += h
        pts.append((t, v))
        wins.append((t - 0.6 * h, t) if i else (1.5, t))
    pwl = "pwl(" + " ".join(f"{a:.3f}n {b:.5f}" for a, b in pts) + ")"
    vdd = spice.corner_values(corner)["vdd"]
    body = [".include kitcells.sp"]
    body += ringnoise.group_lines(band, levels[0], loads=loads, vreg_pwl=pwl)
    vecs = [f"v({tp})" for tp in ringnoise.TAPS] + ["i(vreg)", "i(vddb)"]
    body += ringnoise.control(t * 1e-9, step_ps * 1e-12, vecs, "sweep.raw")
    kit.write(ringnoise.KIT_CELLS, workdir)
    deck = spice.assemble("\n".join(body), corner, wires, title=f"ring sweep band {band}")
    spice.run(deck, workdir, name="sweep")
    v = raw.read(os.path.join(workdir, "sweep.raw"))
    tt = v["time"]
    out = []
    for (a, b), lv in zip(wins, levels):
        a, b = a * 1e-9, b * 1e-9
        num = den = 0.0
        for tp in ringnoise.TAPS:
            for e in ("rise", "fall"):
                c = measure.crossings(tt, v[f"v({tp})"], lv / 2, e)
                c = c[(c >= a) & (c <= b)]
                if c.size >= 2:
                    num += c.size - 1
                    den += c[-1] - c[0]
        f = num / den if den > 0 else 0.0
        sel = (tt >= a) & (tt <= b)
        ts = tt[sel]

        def avg(x):
            return float(np.sum(0.5 * (x[1:] + x[:-1]) * np.diff(ts)) / (ts[-1] - ts[0]))
        out.append((lv, f, -avg(v["i(vreg)"][sel]) * lv, -avg(v["i(vddb)"][sel]) * vdd))
    return out


def ring_sweep(corner, bands, workdir, levels=None, jobs=1, **kw):
    """{band: [(vreg, f_hz, p_ring_w, p_buf_w)]} of the ring group at a corner."""
    from mirquad import spice
    vdd = spice.corner_values(corner)["vdd"]
    todo = {b: (levels or ring_levels(vdd, b)) for b in bands}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        fut = {b: ex.submit(ring_run, corner, b, lv, os.path.join(workdir, f"band{b}"), **kw)
               for b, lv in todo.items()}
        return {b: fut[b].result() for b in bands}


def _f_at(curve, v):
    xs = [p[0] for p in curve]
    if not xs[0] - 1e-6 <= v <= xs[-1] + 1e-6:
        raise ValueError(f"vreg {v:.4f} V lies outside the swept {xs[0]:.3f} to {xs[-1]:.3f} V")
    return float(np.interp(v, xs, [p[1] for p in curve]))


def _vreg_for(curve, f, lo, hi):
    xs = np.linspace(lo, hi, 601)
    fs = np.array([_f_at(curve, x) for x in xs])
    i = np.flatnonzero((fs[:-1] <= f) & (fs[1:] >= f))
    if i.size == 0:
        return None
    k = i[0]
    return float(xs[k] + (xs[k + 1] - xs[k]) * (f - fs[k]) / (fs[k + 1] - fs[k]))


def ring_plan(curves, vdd):
    """The band plan's figures of one corner under the regulator's law (vc in V):
    band 0 at vc 0.20 and 0.31*VDD, band 7 at 0.50 and 0.68*VDD, the least overlap of adjacent
    bands over the window (share of the wider band's span), monotonicity, and for each N the
    band the search picks at VDD/2, the target's vc and its distance from the window's edges,
    and Kvco from vc at the target. Needs all eight bands."""
    if sorted(curves) != list(range(8)):
        raise ValueError("the plan needs all eight bands")
    lo, hi = vreg_of(0.20, vdd), vreg_of(0.50, vdd)
    p = {"f0_vc020": _f_at(curves[0], lo), "f0_tap_lo": _f_at(curves[0], vreg_of(0.31 * vdd, vdd)),
         "f7_vc050": _f_at(curves[7], hi), "f7_tap_hi": _f_at(curves[7], vreg_of(0.68 * vdd, vdd))}
    ov = []
    for b in range(7):
        a0, a1 = _f_at(curves[b], lo), _f_at(curves[b], hi)
        b0, b1 = _f_at(curves[b + 1], lo), _f_at(curves[b + 1], hi)
        ov.append((a1 - b0) / max(a1 - a0, b1 - b0))
    p["overlap_min"] = min(ov)
    p["overlap_max"] = max(ov)
    mono = True
    for b in range(8):
        fs = [q[1] for q in curves[b]]
        mono &= all(y > x for x, y in zip(fs, fs[1:]))
    for v in [q[0] for q in curves[0]]:
        fs = [_f_at(curves[b], v) for b in range(8)]
        mono &= all(y > x for x, y in zip(fs, fs[1:]))
    p["monotonic"] = int(mono)
    vh = vreg_of(vdd / 2, vdd)
    reach = []
    for n in range(8, 14):
        code = 0
        for bit in (2, 1, 0):
            trial = code | (1 << bit)
            if math.floor(W * _f_at(curves[trial], vh) / (n * F_REF) + 1e-9) <= W:
                code = trial
        if code < 7:
            c0 = math.floor(W * _f_at(curves[code], vh) / (n * F_REF) + 1e-9)
            c1 = math.floor(W * _f_at(curves[code + 1], vh) / (n * F_REF) + 1e-9)
            if abs(c1 - W) < abs(c0 - W):
                code += 1
        ft = n * F_REF
        vr = _vreg_for(curves[code], ft, lo, hi)
        if vr is None:
            reach.append((n, code, None, -1.0, None, None))
            continue
        vc = (vr - (1 - ALPHA) * VB_FRAC * vdd) / ALPHA
        dv = 0.002
        k = (_f_at(curves[code], vr + dv) - _f_at(curves[code], vr - dv)) / (2 * dv) * ALPHA
        reach.append((n, code, vc, min(vc - 0.20, 0.50 - vc), k, vr))
    p["reach"] = reach
    p["reach_ok"] = int(all(r[3] >= 0.020 for r in reach))
    return p


def main_ring(a):
    from mirquad import spice
    c = spice.corner_values(a.ring)
    bands = [int(b) for b in a.bands.split(",")]
    levels = [float(x) for x in a.levels.split(",")] if a.levels else None
    wires = dict(p.split("=", 1) for p in a.P)
    work = os.path.abspath(a.dir or os.path.join("build", "sweep", f"ring_{a.ring}"))
    t0 = time.time()
    curves = ring_sweep(a.ring, bands, work, levels=levels, jobs=a.jobs, hold_ns=a.hold,
                        loads=a.loads, wires=wires)
    wall = time.time() - t0
    print(f"ring sweep {a.ring}: {len(bands)} bands, wall {wall:.0f} s")
    lv = sorted({q[0] for b in bands for q in curves[b]})
    print("band " + " ".join(f"{x:6.3f}" for x in lv) + "   (f in GHz against vreg in V)")
    for b in bands:
        d = {q[0]: q[1] for q in curves[b]}
        print(f"   {b} " + " ".join(f"{d[x] / 1e9:6.3f}" if x in d else "     -" for x in lv))
    print("power of the ring from vreg (uW), then of the eight buffers from VDD (uW)")
    for b in bands:
        d = {q[0]: q for q in curves[b]}
        print(f"   {b} " + " ".join(f"{d[x][2] * 1e6:6.0f}" if x in d else "     -" for x in lv))
        print(f"     " + " ".join(f"{d[x][3] * 1e6:6.0f}" if x in d else "     -" for x in lv))
    if not a.no_table:
        os.makedirs(a.out, exist_ok=True)
        path = os.path.join(a.out, f"ring_{a.ring}.tsv")
        with open(path, "w") as f:
            f.write(f"# Generated by tools/sweep.py --ring {a.ring} from ngspice on the ASAP7 "
                    f"models ({MODELS[c['process']]}, {c['temp']:g} C, VDD {c['vdd']:g} V). Do not "
                    "edit: run the script again.\n")
            load = ("each buffer's next stage on it" if a.loads == "next" else
                    "5 fF and a kit BUFx2 input on each buffer (the quadrature outputs' load)")
            f.write(f"# ring group: ring and eight phase buffers, {load}; vreg from an ideal "
                    f"source; frequency from the tap crossings; {len(bands)} bands, one run each\n")
            f.write("band\tvreg_v\tf_ghz\tp_ring_uw\tp_buf_uw\n")
            for b in bands:
                for v, fr, pr, pb in curves[b]:
                    f.write(f"{b}\t{v:.4f}\t{fr / 1e9:.4f}\t{pr * 1e6:.1f}\t{pb * 1e6:.1f}\n")
        print("sweep: wrote", path)
    if sorted(bands) == list(range(8)):
        p = ring_plan(curves, c["vdd"])
        print(f"plan {a.ring}: band 0 at vc 0.20 {p['f0_vc020'] / 1e9:.3f} GHz, at 0.31*VDD "
              f"{p['f0_tap_lo'] / 1e9:.3f}; band 7 at vc 0.50 {p['f7_vc050'] / 1e9:.3f}, at "
              f"0.68*VDD {p['f7_tap_hi'] / 1e9:.3f}; overlap {100 * p['overlap_min']:.1f} to "
              f"{100 * p['overlap_max']:.1f} %; monotonic {p['monotonic']}; reach "
              f"{p['reach_ok']}")
        for n, code, vc, m, k, vr in p["reach"]:
            if vc is None:
                print(f"  N {n:2d}: band {code}, target outside its window")
            else:
                print(f"  N {n:2d}: band {code}, vc {vc:.3f} V (vreg {vr:.3f}), margin "
                      f"{m * 1e3:.0f} mV, Kvco from vc {k / 1e9:.2f} GHz/V")
    return 0


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--ring", default=None, help="sweep the ring group at this corner")
    ap.add_argument("--bands", default="0,1,2,3,4,5,6,7")
    ap.add_argument("--levels", default=None)
    ap.add_argument("--hold", type=float, default=2.0)
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--loads", default="next")
    ap.add_argument("--dir", default=None)
    ap.add_argument("--no-table", action="store_true")
    ap.add_argument("-P", action="append", default=[], help="wire parameter, e.g. wring=2")
    ap.add_argument("--corner", default="tt", choices=sorted(MODELS))
    ap.add_argument("--temp", type=float, default=25.0)
    ap.add_argument("--out", default="tables")
    ap.add_argument("--tag", default=None, help="name of the tables (default: the process)")
    a = ap.parse_args()
    if a.ring:
        return main_ring(a)
    tag = a.tag or a.corner
    os.makedirs(a.out, exist_ok=True)
    head = (f"# Generated by tools/sweep.py from ngspice on the ASAP7 models "
            f"({MODELS[a.corner]}, {a.temp:g} C). Do not edit: run the script again.\n")
    with tempfile.TemporaryDirectory() as w:
        g = gmid(a.corner, a.temp, w)
        with open(f"{a.out}/gmid_{tag}.tsv", "w") as f:
            f.write(head + "# one fin, l = 20 nm; |Vgs| swept at fixed |Vds|\n")
            f.write("device\tvds_v\tvgs_v\tid_a\tgm_id_per_v\tgm_s\tgds_s\tgm_gds\n")
            for r in g:
                f.write("%s\t%.2f\t%.2f\t%.4e\t%.3f\t%.4e\t%.4e\t%.1f\n" % r)
        d = delay(a.corner, a.temp, w)
        with open(f"{a.out}/delay_{tag}.tsv", "w") as f:
            f.write(head + "# inverter of 2+2 fins driving four copies (FO4), 50 % points\n")
            f.write("device\tvdd_v\ttphl_ps\ttplh_ps\ttpd_ps\n")
            for r in d:
                f.write("%s\t%.2f\t%.2f\t%.2f\t%.2f\n" % r)
    print("sweep: wrote", f"{a.out}/gmid_{tag}.tsv", f"{a.out}/delay_{tag}.tsv")


if __name__ == "__main__":
    main()
