"""Threshold mismatch on the devices of named subcircuits, and the ring group's quadrature runs.

Mismatch is a threshold offset per device, BSIM-CMG's instance parameter delvtrand, of sigma
30 mV / sqrt(nfin) (the limits file's header; ASAP7 has no statistical models). A draw is
deterministic for a seed: each device's offset comes from its own generator, seeded with the
seed, the instance's name and the device's name, so it does not depend on the order in which
devices or instances are listed. In these models a positive delvtrand raises the drain current
of NMOS and PMOS alike (it lowers |Vt|).

Each instance of a cell needs its own draw, so `copies` writes one subcircuit a mismatched
instance (the cell's text with delvtrand on every device line, under a new name) and the deck
calls that copy.

Quadrature (the design review, R3 and R13): the ring group (mirquad.ringnoise.group_lines) runs
from all nodes at 0; after it has settled, the rising crossings of ph0, ph90, ph180 and ph270 at
VDD/2 over `periods` periods give each output's phase from ph0, in degrees, and the deviation
of each adjacent pair (ph90 - ph0, ph180 - ph90, ph270 - ph180, ph0 + 360 - ph270) from 90.
"""
import math
import os
import re
import zlib

import numpy as np

from mirquad import junction, kit, measure, raw, spice

SIGMA_1FIN = 0.030
QUAD = ["ph0", "ph90", "ph180", "ph270"]


class MismatchError(ValueError):
    """A cell, device or draw that cannot be made, or a quadrature run that failed."""


def sigma(nfin):
    """delvtrand sigma (V) of a device of nfin fins."""
    if not isinstance(nfin, int) or nfin < 1:
        raise MismatchError(f"nfin must be a positive whole number, not {nfin!r}")
    return SIGMA_1FIN / math.sqrt(nfin)


def draw(seed, instance, device, nfin):
    """One device's offset (V) for a seed: normal, sigma(nfin), from a generator seeded with
    (seed, crc32 of 'instance/device')."""
    if not isinstance(seed, int) or seed < 0:
        raise MismatchError(f"seed must be a whole number >= 0, not {seed!r}")
    key = zlib.crc32(f"{instance.lower()}/{device.lower()}".encode())
    return float(np.random.default_rng([seed, key]).normal(0.0, sigma(nfin)))


def subckt_text(text, name):
    """The lines of subcircuit `name` (from .subckt to .ends) in a netlist's text."""
    out, inside = [], False
    for line in text.splitlines():
        m = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if m and m.group(1).lower() == name.lower():
            inside = True
        if inside:
            out.append(line)
            if re.match(r"\s*\.ends", line, re.I):
                return out
    raise MismatchError(f"no subcircuit {name} in the netlist")


def devices(lines):
    """[(device name, nfin)] of the device lines of a subcircuit's lines."""
    out = []
    for line in lines:
        if junction.DEVICE.match(line):
            body, _ = junction.split_comment(line)
            m = junction.NFIN.search(body)
            if not m:
                raise MismatchError(f"device line without nfin: {line.strip()}")
            try:
                out.append((body.split()[0], int(m.group(1))))
            except ValueError:
                raise MismatchError(f"nfin is not a whole number: {line.strip()}") from None
    if not out:
        raise MismatchError("the subcircuit holds no device line")
    return out


def with_offsets(lines, newname, offsets):
    """The subcircuit's lines renamed to `newname`, with delvtrand = offsets[device] (V) on the
    named device lines (replacing any delvtrand they had); others keep none. An offset for a
    device that the subcircuit lacks raises."""
    names = {d.lower() for d, _ in devices(lines)}
    low = {k.lower(): v for k, v in offsets.items()}
    missing = sorted(set(low) - names)
    if missing:
        raise MismatchError(f"no device {', '.join(missing)} in the subcircuit")
    out = []
    for line in lines:
        m = re.match(r"(\s*\.subckt\s+)(\S+)(.*)", line, re.I)
        if m:
            out.append(f"{m.group(1)}{newname}{m.group(3)}")
            continue
        if junction.DEVICE.match(line):
            body, comment = junction.split_comment(line)
            body = re.sub(r"\s+delvtrand\s*=\s*\S+", "", body, flags=re.I).rstrip()
            d = body.split()[0].lower()
            if d in low:
                body += f" delvtrand={low[d]:.6g}"
            line = body + comment
        out.append(line)
    return out


def seeded(lines, newname, seed, instance):
    """The subcircuit renamed, with a draw for every device line (seed, instance)."""
    offs = {d: draw(seed, instance, d, n) for d, n in devices(lines)}
    return with_offsets(lines, newname, offs), offs


def cell_source():
    """Text of the leaf cells as the decks see them: $SIGNOFF_NETLIST inside signoff, else
    cells/*.sp."""
    net = os.environ.get("SIGNOFF_NETLIST")
    if os.environ.get("SIGNOFF_HEADER") and net:
        if not os.path.isfile(net):
            raise MismatchError(f"SIGNOFF_NETLIST {net} is missing")
        with open(net) as f:
            return f.read()
    parts = []
    for leaf in spice.LEAVES:
        p = os.path.join(spice.ROOT, "cells", leaf + ".sp")
        if os.path.isfile(p):
            with open(p) as f:
                parts.append(f.read())
    return "\n".join(parts)


def copies(seed, instances, text=None):
    """Mismatched copies for a seed. instances: {instance name: cell}. Returns (lines of the
    copies' subcircuits, {instance: copy name}, {instance: {device: offset}})."""
    text = text if text is not None else cell_source()
    lines, names, offs = [], {}, {}
    for inst, cell in instances.items():
        new = f"{cell}_s{seed}_{inst.lower()}"
        sub, o = seeded(subckt_text(text, cell), new, seed, inst)
        lines += sub
        names[inst] = new
        offs[inst] = o
    return lines, names, offs


# ---------------------------------------------------------------- quadrature
GROUP_CELLS = ("ring", "phbuf")   # the ring group's cells that take a draw ("phbuf": all eight
                                  # buffers, phbufq on the quadrature outputs among them)
BUFS = ("Xb000", "Xb045", "Xb090", "Xb135", "Xb180", "Xb225", "Xb270", "Xb315")


def buffer_cell(inst):
    """The cell of a buffer instance (mirquad.ringnoise.buffer_cell)."""
    from mirquad import ringnoise
    return ringnoise.buffer_cell(inst)


def group_copies(seed, cells=GROUP_CELLS, text=None):
    """The ring group's mismatched copies for a seed, on the instances of the cells named in
    `cells` (the ring, the eight buffers, or both). Returns (lines of the copies' subcircuits,
    the ring's subcircuit name, {buffer instance: its copy's name}); with seed None, no copy."""
    if not cells or set(cells) - set(GROUP_CELLS):
        raise MismatchError(f"cells must name ring, phbuf or both, not {cells!r}")
    if seed is None:
        return [], "ring", {}
    inst = {"Xring": "ring"} if "ring" in cells else {}
    if "phbuf" in cells:
        inst.update({b: buffer_cell(b) for b in BUFS})
    extra, names, _ = copies(seed, inst, text)
    return extra, names.pop("Xring", "ring"), names


def quad_phases(t, waves, level, t0, periods):
    """Phases (degrees) of ph90, ph180, ph270 after ph0, from their rising crossings at `level`
    over `periods` periods of ph0 from t0, and the four adjacent-pair deviations from 90.
    Returns {"f": Hz, "ph90": deg, "ph180": deg, "ph270": deg, "pairs": [4 deviations],
    "worst": the largest |deviation| (signed)}."""
    if periods < 2:
        raise MismatchError("quad_phases needs at least two periods")
    r = {p: measure.crossings(t, waves[p], level, "rise") for p in QUAD}
    e0 = r["ph0"][r["ph0"] >= t0]
    if e0.size < periods + 1:
        raise MismatchError(f"ph0 has {e0.size} rising edges after {t0 * 1e9:.3f} ns, "
                            f"{periods + 1} needed")
    e0 = e0[:periods + 1]
    T = (e0[-1] - e0[0]) / periods
    out = {"f": 1.0 / T}
    for p in QUAD[1:]:
        e = r[p]
        d = []
        for a in e0[:-1]:
            nxt = e[(e > a) & (e <= a + T * 1.0001)]
            if nxt.size != 1:
                raise MismatchError(f"{p}: {nxt.size} rising edges in the period after "
                                    f"{a * 1e9:.4f} ns (one expected)")
            d.append((nxt[0] - a) / T * 360.0)
        out[p] = float(np.mean(d))
    ph = [0.0, out["ph90"], out["ph180"], out["ph270"], 360.0]
    pairs = [ph[k + 1] - ph[k] - 90.0 for k in range(4)]
    out["pairs"] = pairs
    out["worst"] = max(pairs, key=abs)
    return out


def quadrature(corner, band, vreg, workdir, seed=None, offsets=None, wires=None,
               periods=8, settle_ns=3.0, name="quad", cells=("ring", "phbuf")):
    """One run of the ring group at an ideal vreg; returns quad_phases' dict with the ring's and
    buffers' power (p_ring_w from vreg, p_buf_w from VDD) over the same periods.

    seed: a mismatch draw on every device of the ring and the eight buffers (of those of the
    two cells named in `cells`).
    offsets: {instance: {device: V}} for single devices (Xring, Xb000 ... Xb315).
    Raises MismatchError on any failure."""
    from mirquad import ringnoise
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    text = cell_source()
    extra, ringname, bufmap = group_copies(seed, cells, text)
    for inst, offs in (offsets or {}).items():
        if inst != "Xring" and inst not in BUFS:
            raise MismatchError(f"unknown instance {inst}")
        cell = "ring" if inst == "Xring" else buffer_cell(inst)
        new = f"{cell}_off_{inst.lower()}"
        extra += with_offsets(subckt_text(text, cell), new, offs)
        if inst == "Xring":
            ringname = new
        else:
            bufmap[inst] = new
    # a first guess of the period from a 3 GHz ring; the step follows the rule for phase (200
    # points a period) at up to 4 GHz
    tmax = 1.0 / 4e9 / 200
    tstop = settle_ns * 1e-9 + (periods + 2) / 1.5e9
    try:
        body = ringnoise.group_lines(band, vreg, ring=ringname, phbuf=bufmap)
    except ringnoise.NoiseError as e:
        raise MismatchError(str(e)) from None
    vecs = [f"v({p})" for p in QUAD] + ["i(vreg)", "i(vddb)"]
    body = extra + [".include kitcells.sp"] + body + \
        ringnoise.control(tstop, tmax, vecs, name + ".raw")
    kit.write(ringnoise.KIT_CELLS, workdir)
    deck = spice.assemble("\n".join(body), corner, wires, title=f"ring group quadrature: {name}")
    try:
        spice.run(deck, workdir, name=name)
        v = raw.read(os.path.join(workdir, name + ".raw"))
    except (spice.SimError, raw.RawError) as e:
        raise MismatchError(str(e)) from None
    vdd = spice.corner_values(corner)["vdd"]
    t = v["time"]
    q = quad_phases(t, {p: v[f"v({p})"] for p in QUAD}, vdd / 2, settle_ns * 1e-9, periods)
    e0 = measure.crossings(t, v["v(ph0)"], vdd / 2, "rise")
    e0 = e0[e0 >= settle_ns * 1e-9][:periods + 1]
    sel = (t >= e0[0]) & (t <= e0[-1])
    ts = t[sel]

    def avg(x):
        return float(np.sum(0.5 * (x[1:] + x[:-1]) * np.diff(ts)) / (ts[-1] - ts[0]))
    q["p_ring_w"] = -avg(v["i(vreg)"][sel]) * vreg
    q["p_buf_w"] = -avg(v["i(vddb)"][sel]) * vdd
    return q


def main(argv=None):
    """Command line: python3 -m mirquad.mismatch --corner tt --band 4 --vreg 0.387
    (--sens | --seeds 1,2,3,4) [--jobs 2] [--dir build/quad]. --sens runs the group without
    mismatch, with +30 mV on the 90-degree buffer's inp device (--buf-dev) and with +10 mV on
    one ring pull-down (--ring-dev), and prints the changes of ph90 - ph0 and ph180 - ph0."""
    import argparse
    import concurrent.futures
    import time
    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--band", type=int, default=4)
    ap.add_argument("--vreg", type=float, required=True)
    ap.add_argument("--sens", action="store_true")
    ap.add_argument("--seeds", default=None)
    ap.add_argument("--buf-dev", default="N1")
    ap.add_argument("--ring-dev", default="Na0_mn")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--periods", type=int, default=8)
    ap.add_argument("--cells", default="ring,phbuf", help="cells that get the seeded draw")
    ap.add_argument("--dir", default=None)
    a = ap.parse_args(argv)
    d = os.path.abspath(a.dir or os.path.join(spice.ROOT, "build", "quad",
                                              f"{a.corner}_b{a.band}_{a.vreg:g}"))
    runs = {}
    if a.sens:
        runs["nominal"] = {}
        runs["buf90"] = {"offsets": {"Xb090": {a.buf_dev: 0.030}}}
        runs["ring"] = {"offsets": {"Xring": {a.ring_dev: 0.010}}}
    for s in (a.seeds.split(",") if a.seeds else []):
        runs[f"seed{int(s)}"] = {"seed": int(s), "cells": tuple(a.cells.split(","))}
    if not runs:
        ap.error("nothing to run: give --sens or --seeds")
    t0 = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        fut = {k: ex.submit(quadrature, a.corner, a.band, a.vreg, os.path.join(d, k),
                            periods=a.periods, name="quad", **kw) for k, kw in runs.items()}
        res = {k: f.result() for k, f in fut.items()}
    for k, q in res.items():
        print(f"{k}: f {q['f'] / 1e9:.4f} GHz ph90 {q['ph90']:.3f} ph180 {q['ph180']:.3f} "
              f"ph270 {q['ph270']:.3f} deg; pairs " + " ".join(f"{x:+.3f}" for x in q["pairs"]) +
              f"; worst {q['worst']:+.3f} deg; ring {q['p_ring_w'] * 1e6:.1f} uW, buffers "
              f"{q['p_buf_w'] * 1e6:.1f} uW")
    if a.sens:
        n = res["nominal"]
        for k in ("buf90", "ring"):
            q = res[k]
            print(f"sensitivity {k}: d(ph90 - ph0) {q['ph90'] - n['ph90']:+.3f} deg, "
                  f"d(ph180 - ph0) {q['ph180'] - n['ph180']:+.3f} deg")
    print(f"wall {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
