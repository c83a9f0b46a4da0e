"""Decks of the loop bench: the whole transistor loop and the specification's two-run form.

Three decks, each built through mirquad.spice (so $SIGNOFF_HEADER and $SIGNOFF_NETLIST inside
signoff), each one ngspice run from a supply ramp with every node at 0 (the gate's bootstrap
capacitors and the divider's dynamic nodes give the deck no DC operating point) and only the
filter's nodes preset by .ic:

  whole    the top level (cells/mirquad.sp, mirquad) with its output loads, open until the
           reference is aligned to the divider, then closed: the preset start of the design
           review's R10 and R16 (a phase step and a frequency error), run until it settles.
  cycles   the same deck, preset at the lock voltage with a small phase step: ten reference
           cycles on transistors alone, started in lock (the count and the correction's sign).
  settle   pllcore (the references, PFD, pump, filter, gate, hold and regulator on
           transistors) with the ring and the divider behavioural, fitted at the corner: the
           settling run of the two-run form.

Alignment (whole and cycles). The reference comes from a PWL source with 15 ps edges through
R_CLK (a real source impedance; a kit inverter's parasitic network stopped these runs with
"timestep too small", as it did the gate's bench): rising edges at FIRST_REF_NS + k T until t_a,
the last one not falling: the reference is held high through the alignment. (Held low, its last
fall swapped the gate's bootstrap capacitors at the preset's release, and with no edge after it
for 14 ns vf sat 0.4 to 0.6 mV low through the divider periods that read the start: a start
read 600 ppm off its true value; the note on the loop decks' reference gap.) The control block runs to
t_a with the pump off (cp_en low clears the PFD), waits for ALIGN_PERIODS + 1 rising edges of
div_clk (t_d1 .. t_dl; their mean spacing T_d gives the ring's start frequency N / T_d), and
then alters the reference's PWL and cp_en's so that
    t_r1 = t_dl + T_d - step      (the reference edge at which the model's time is 0),
    t_en = t_dl + T_d - 2 ns      (the pump's enable, 2 ns ahead of the divider's edge),
the reference falling half a period before t_r1 and rising at t_r1 + k T from then on, with the
source impedance's delay (measured on the last edge before t_a) taken off the source's times.
The loop then runs closed to t_r1 + run_after. One run does what the first loop's bench did with
open-loop runs ahead of the closed one (R19: no search of presets on the whole deck). The
control block prints `MQL align td1 tdl tdp dref tr1 ten` for the bench (tdl as td2).

Start. The bias block, the regulator (its Vb filter among them) and the pump take tens of ns
to come up from a supply ramp, which every run would simulate again. preset() runs their DC
operating point first (a separate short deck: bias, regulator and pump with the pump off, vc
and vf held at the preset, vreg loaded by a resistor that draws the ring's current), and the
runs start from it: the supply at VDD from time 0, those blocks' nodes by .ic, every other node
at 0 (the ring held in rst for RST_NS). The gate's refresh, the ring and the divider come up
in the first few reference cycles.

The .ic presets alone do not hold: with `uic` every other node, the devices' internal nodes
among them, starts at 0, and the first nanoseconds kick the preset nodes far off (the
regulator's off current switches float above VDD and leak back over microseconds, leaving vreg
1 mV low for 50 ns and more; the gate's start-up kicks vc by 20 mV). So vf, vc and every
preset node are held at their levels through G_HOLD until 1 ns before t_a (whole and cycles:
the alignment's start) or 2 ns before the enable (settle), and released over RELEASE_NS: a
bench's preset, gone before the pump is enabled (the note on the loop runs' start).

Static control bits come from DC levels through R_BIT (a real source impedance, R19); clocks
(the reference, the duty detector's clock) through R_CLK.
"""
import math
import os

import numpy as np

from mirquad import fit, raw, spice

F_REF = 250e6
T_REF = 1 / F_REF
N = 12
F_OUT = N * F_REF
R_BIT = "{1k*rscale}"
FIRST_REF_NS = 1.0
RST_NS = 3.0
BASE_OFF = 4e-9     # the new reference's points are composed from this offset (positive numbers;
                    # its first fall lies half a period before the first new edge)
ALIGN_PERIODS = 4   # divider periods read before the enable: the start's frequency is their mean
MIN_PERIOD = 2.5e-9  # a shorter divider period fails the run: the enable (2 ns before the next
                     # divider edge) and the reference's fall half a period before t_r1 must lie
                     # after the last edge read (the start's true period is 4 ns within 0.1 %)
                    # (16 ns, a whole period of the duty detector's clock on vreg; with the
                    # reference held high four periods read within 15 ppm of each other: the
                    # note on the loop decks' reference gap)
R_CLK = 200            # source impedance of the reference and the detector's clock (ohm)
KIT_CELLS = ["BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"]
G_HOLD = 0.1           # the preset's hold on vf and vc (S): 10 ohm, under 1 mV for the gate's start
RELEASE_NS = 0.5       # the hold's conductance falls to 0 over this
# probes of the whole and cycles runs (top-level nets; C2's node inside pllcore)
VZ = "xdut.xcore.xlf.vz"
PROBES = ["v(ref_s)", "v(refclk)", "v(div_clk)", "v(ck_wr)", "v(ph0)", "v(xdut.vf)", "v(xdut.vc)",
          f"v({VZ})", "v(xdut.vreg)", "v(cp_en)", "i(vvdd)"]


# Truncation-error control. The decks run first with ngspice's own (numerics None: KLU, abstol
# 100 pA, vntol 10 uV, as the ring bench's runs); the gate's bench needs chgtol 1e-17, which
# puts every femtofarad node under the step control (the note on its time step), and costs the
# whole deck four times the time and more (the note on the loop decks' cost). A run that stops
# with "timestep too small" is run again with the next pair (the bench's part).
NUMERICS = (("1e-17", "20"), ("1e-18", "7"))
DEFAULT_OPTIONS = ".options klu abstol=1e-10 vntol=1e-5"


def options(numerics):
    """The .options line: None, the defaults; a string, the defaults with it added (e.g.
    "chgtol=1e-16"); a pair or triple, the gate bench's (chgtol, trtol[, method])."""
    if numerics is None:
        return DEFAULT_OPTIONS
    if isinstance(numerics, str):
        return f"{DEFAULT_OPTIONS} {numerics}"
    if len(numerics) == 3:
        chgtol, trtol, method = numerics
    else:
        (chgtol, trtol), method = numerics, "gear"
    return f".options method={method} chgtol={chgtol} trtol={trtol}"


class DeckError(ValueError):
    """A deck that can't be built from the arguments given."""


def bits(prefix, node, value, n, vdd_expr="{vdd}"):
    """n static VDD-level bits node0..node(n-1) of value, each from a DC level through R_BIT."""
    out = []
    for k in range(n):
        lvl = vdd_expr if (value >> k) & 1 else "0"
        out += [f"V{prefix}{k} {node}{k}_s 0 dc {lvl}", f"R{prefix}{k} {node}{k}_s {node}{k} {R_BIT}"]
    return out


def level(name, node, high):
    """One static VDD-level bit through R_BIT."""
    return [f"V{name} {node}_s 0 dc {'{vdd}' if high else '0'}",
            f"R{name} {node}_s {node} {R_BIT}"]


def ref_points(edges, t_end, vdd, tr=15e-12, t0=0.0, end_high=False, start_high=False):
    """(t, v) points of the reference source: low from t0, rising at each time in `edges`,
    falling half a period later, and low after the last fall until t_end. end_high: the last
    edge does not fall, the source stays high until t_end. start_high: high from t0, falling
    half a period before the first edge."""
    if start_high:
        if not edges or edges[0] - T_REF / 2 - tr / 2 <= t0:
            raise DeckError("reference: a start high needs its fall after t0")
        f = edges[0] - T_REF / 2
        pts = [(t0, vdd), (f - tr / 2, vdd), (f + tr / 2, 0.0)]
    else:
        pts = [(t0, 0.0)]
    for i, t in enumerate(edges):
        if t - tr / 2 <= pts[-1][0]:
            raise DeckError(f"reference edge at {t:.4e} s comes before the one before it")
        pts += [(t - tr / 2, 0.0), (t + tr / 2, vdd)]
        if end_high and i == len(edges) - 1:
            break
        pts += [(t + T_REF / 2 - tr / 2, vdd), (t + T_REF / 2 + tr / 2, 0.0)]
    if t_end > pts[-1][0]:
        pts.append((t_end, pts[-1][1]))
    return pts


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e9:.6f}n {v:.6g}" for t, v in points) + ")"


def output_loads():
    """The quadrature outputs and ck_wr as the architecture loads them, on the bench supply."""
    out = []
    for p in ("ph0", "ph90", "ph180", "ph270"):
        out += [f"Cl_{p} {p} 0 {{5f*cscale}}", f"Xl_{p} 0 vddb {p} nc_{p} BUFx2_ASAP7_75t_R"]
    out += ["Cl_ckwr ck_wr 0 {10f*cscale}", "Xl_ckwr 0 vddb ck_wr nc_ckwr BUFx4_ASAP7_75t_R",
            "Cl_dcd dcd_out 0 {1f*cscale}"]
    return out


PRESET_TRAN_NS = 300.0    # the preset's fallback: a power-on transient this long (see preset)
PRESET_SETTLED_V = 50e-6  # its vreg may move at most this over its last 50 ns
_NO_OP = set()            # corners where this process found no operating point: straight to tran


def preset(corner, code, v0, r_ring, workdir, wires=None):
    """The DC operating point of the bias block, the regulator and the pump (the PFD cleared,
    the pump's enable wired as in pllcore, vf and vc held at v0, vreg loaded by r_ring) as
    {node: V}, node names relative to pllcore ("xbias.pg", "vreg", ...): the start of the loop
    runs (see the module's text). Where ngspice finds no operating point (at ff_cold the
    enabled pump beside the regulator defeats gmin and source stepping), the same circuit runs
    PRESET_TRAN_NS from power-on (every node at 0, `uic`) and its last point stands in, once
    vreg has moved under PRESET_SETTLED_V over the last 50 ns."""
    for name, v in (("v0", v0), ("r_ring", r_ring)):
        if not (math.isfinite(v) and v > 0):
            raise DeckError(f"preset: {name} = {v!r}")
    lines = ["Vvdd vdd 0 dc {vdd}"]
    lines += level("en", "en", True) + bits("icp", "icp", code, 4)
    lines += ["Vcpen cp_en 0 dc 0", "Vup up 0 dc 0", "Vupb upb 0 dc {vdd}", "Vdn dn 0 dc 0",
              "Vdnb dnb 0 dc {vdd}", f"Vvf vf 0 dc {v0:.6f}", f"Vvc vc 0 dc {v0:.6f}",
              "Xbias en iref_cp iref_ldo iref_dcd ibuf vdd 0 bias",
              f"Xcp up upb dn dnb {fit.pump_enable_net()} icp0 icp1 icp2 icp3 iref_cp vf vdd 0 cp",
              "Xldo vc en iref_ldo vreg vdd 0 ldo",
              f"Rring vreg 0 {r_ring:.6g}",
              "Ndcd iref_dcd iref_dcd 0 0 nmos_slvt l=20n nfin=4 " + _junction(4)]
    analyses = (["op"], [f"tran 10p {PRESET_TRAN_NS:g}n 0 100p uic"])
    if corner in _NO_OP:
        analyses = analyses[1:]
    for k, an in enumerate(analyses):
        ctl = [".control", "set filetype=binary"] + an + ["write preset.raw",
                                                          f"echo {spice.SENTINEL}", ".endc"]
        text = spice.assemble("\n".join(lines + ctl), corner, wires,
                              title="loop runs: operating point")
        try:
            spice.run(text, workdir, name="preset", timeout=600)
            break
        except spice.SimError:
            if k == len(analyses) - 1:
                raise
            _NO_OP.add(corner)
    d = raw.read(os.path.join(workdir, "preset.raw"))
    if "time" in d:
        t, vr = d["time"], d.get("v(vreg)")
        if vr is None or t[-1] < PRESET_TRAN_NS * 1e-9 * 0.999:
            raise DeckError("preset: the power-on run stopped early or wrote no vreg")
        moved = abs(float(vr[-1]) - float(np.interp(t[-1] - 50e-9, t, vr)))
        if moved > PRESET_SETTLED_V:
            raise DeckError(f"preset: after {PRESET_TRAN_NS:g} ns of power-on vreg still moves "
                            f"{moved * 1e6:.0f} uV in 50 ns")
    out = {}
    for k, v in d.items():
        if not (k.startswith("v(") and k.endswith(")")) or "#" in k:
            continue
        node = k[2:-1]
        if node.split(".")[0] in ("xbias", "xldo", "xcp") or node in ("vreg", "iref_ldo",
                                                                        "iref_cp"):
            out[node] = float(v[-1])
    if not any(n.startswith("xldo.") for n in out) or "vreg" not in out:
        raise DeckError("preset: the operating point holds no regulator nodes")
    return out


def preset_on_vreg(corner, code, v_guess, vreg_target, alpha, r_ring, workdir, wires=None,
                   tol=20e-6, tries=3):
    """preset() at the vc that puts the transistor regulator's vreg on vreg_target (the model's
    vreg for the start it wants): the fitted law vreg = alpha vc + offset carries a few tenths of
    a mV of error, a thousand ppm of frequency, which would move the start that the model and
    the transistors share. Newton steps of dvc = dvreg / alpha on preset()'s operating point
    (or its power-on run where ngspice finds none). Returns (vc, ops)."""
    if not (math.isfinite(alpha) and alpha > 0):
        raise DeckError(f"preset_on_vreg: alpha {alpha!r}")
    v = v_guess
    for _ in range(tries):
        ops = preset(corner, code, v, r_ring, workdir, wires)
        err = vreg_target - ops["vreg"]
        if abs(err) <= tol:
            return v, ops
        v += err / alpha
    raise DeckError(f"preset_on_vreg: vreg still {err * 1e3:.3f} mV from {vreg_target:.6f} V "
                    f"after {tries} operating points")


def ic_lines(ops, prefix, vreg_net):
    """.ic lines presetting the nodes of preset() under the instance path `prefix` of pllcore
    ("xdut.xcore." in the top level, "xcore." in the settling run); vreg, a port of pllcore, is
    the net vreg_net ("xdut.vreg", "vreg")."""
    out, cur = [], ".ic"
    for name, v in preset_levels(ops, prefix, vreg_net):
        item = f" v({name})={v:.6f}"
        if len(cur) + len(item) > 200:
            out.append(cur)
            cur = ".ic"
        cur += item
    if cur != ".ic":
        out.append(cur)
    return out


def hold_lines(levels, t_rel):
    """B-source conductances G_HOLD holding each net of levels [(net, V)] at its level until
    t_rel, falling to 0 over RELEASE_NS (see the module's text)."""
    if not (math.isfinite(t_rel) and t_rel > RELEASE_NS * 1e-9):
        raise DeckError(f"hold: release at {t_rel!r} s")
    # ngspice's pwl() extrapolates past its last point: a last point at 1 s, and max(0, .)
    ramp = (f"max(0, pwl(time, 0, 1, {t_rel * 1e9:.6f}n, 1, {t_rel * 1e9 + RELEASE_NS:.6f}n, 0, "
            "1, 0))")
    out = []
    for k, (n, v) in enumerate(levels):
        if not math.isfinite(v):
            raise DeckError(f"hold: level of {n} is {v!r}")
        out.append(f"Bhold{k} {n} 0 I = (v({n}) - {v:.6f}) * {G_HOLD:g} * {ramp}")
    return out


def preset_levels(ops, prefix, vreg_net):
    """[(net, V)] of preset()'s nodes under the instance path `prefix` (as ic_lines names them)."""
    return [(vreg_net if node == "vreg" else prefix + node, v) for node, v in sorted(ops.items())]


def _common(code, ref_src):
    lines = ["Vvdd vdd 0 dc {vdd}", "Vddb vddb 0 dc {vdd}",
             ".include kitcells.sp",
             "Vref ref_s 0 " + ref_src,
             f"Rref ref_s refclk {R_CLK}",
             "Cw_ref refclk 0 {cw*cscale}"]
    lines += level("en", "en", True)
    lines += bits("icp", "icp", code, 4)
    lines += level("hold", "hold", False) + bits("hsel", "hsel", 0, 2)
    lines += level("close", "close", True)
    # the gate's enable (the controller's gate_en): high, the decks start with the gate closed
    # and its refresh running
    lines += level("gate_en", "gate_en", True)
    return lines


def whole(corner, band, code, v0, step, t_a, run_after, tmax, ops, wires=None, trim=64,
          numerics=None):
    """The whole transistor loop (see the module's text): preset vf = vc = C2's node = v0 and
    the operating point `ops` of preset(), band and pump code, the reference aligned to the divider after t_a with a phase step
    `step` (s, positive: the divider lags), closed for run_after seconds after t_r1.
    tmax: the largest time step (s)."""
    for name, v in (("v0", v0), ("step", step), ("t_a", t_a), ("run_after", run_after),
                    ("tmax", tmax)):
        if not math.isfinite(v):
            raise DeckError(f"whole: {name} = {v!r}")
    if not 0 < v0 < 0.8:
        raise DeckError(f"whole: preset {v0} V is outside the supply")
    if not abs(step) < T_REF / 4:
        raise DeckError(f"whole: step {step} s must lie within a quarter reference period")
    if not t_a > FIRST_REF_NS * 1e-9 + 2 * T_REF:
        raise DeckError("whole: t_a must leave the reference two cycles before it")
    if band not in range(8) or code not in range(16):
        raise DeckError(f"whole: band {band} or pump code {code} out of range")
    vdd = spice.corner_values(corner)["vdd"]
    # the reference until t_a: rising edges from FIRST_REF_NS, the last one at least half a
    # period before t_a, then held high (see the module's text: no refresh swap in the gap)
    k_last = math.floor((t_a - T_REF / 2 - FIRST_REF_NS * 1e-9) / T_REF)
    old = ref_points([FIRST_REF_NS * 1e-9 + k * T_REF for k in range(k_last + 1)], t_a, vdd,
                     end_high=True)
    # the control block's guard lets the divider's period reach 2 T: the alignment needs up
    # to ALIGN_PERIODS + 3 of them after t_a, then run_after (the bench checks the run's end)
    t_stop = t_a + (ALIGN_PERIODS + 3) * 2 * T_REF + run_after + 5e-9
    lines = [options(numerics)] + _common(code, pwl(old + [(t_stop + 1e-9, old[-1][1])]))
    lines += bits("band", "band", band, 3) + bits("nsel", "nsel", N - 8, 3)
    lines += bits("trim", "trim", trim, 7) + level("chop", "dcd_chop", False)
    lines += ["Vrst rst_s 0 pwl(0 {vdd} %gn {vdd} %gn 0)" % (RST_NS, RST_NS + 0.02),
              f"Rrst rst_s ring_rst {R_BIT}",
              f"Vcpen cpen_s 0 pwl(0 0 {t_stop * 1e9 + 1:.4f}n 0)",
              f"Rcpen cpen_s cp_en {R_BIT}",
              "Vdcdclk dcdclk_s 0 pulse(0 {vdd} 3n 15p 15p 8n 16n)",
              f"Rdcdclk dcdclk_s dcd_clk {R_CLK}"]
    lines += ["Xdut refclk en gate_en band0 band1 band2 icp0 icp1 icp2 icp3 nsel0 nsel1 nsel2",
              "+ hold hsel0 hsel1 close cp_en ring_rst trim0 trim1 trim2 trim3 trim4 trim5 trim6",
              "+ dcd_clk dcd_chop ph0 ph90 ph180 ph270 ck_wr div_clk dcd_out vdd 0 mirquad"]
    lines += output_loads()
    lines += hold_lines([("xdut.vf", v0), ("xdut.vc", v0)] +
                        preset_levels(ops, "xdut.xcore.", "xdut.vreg"), t_a - 1e-9)
    lines += [f".ic v(xdut.vf)={v0:.6f} v(xdut.vc)={v0:.6f} v({VZ})={v0:.6f}"]
    lines += ic_lines(ops, "xdut.xcore.", "xdut.vreg")
    lines += _control(vdd, old, step, t_a, run_after, t_stop, tmax)
    return spice.assemble("\n".join(lines), corner, wires,
                          title=f"mirquad whole loop, band {band}, code {code}")


def _control(vdd, old, step, t_a, run_after, t_stop, tmax):
    """The control block of the aligned run (see the module's text)."""
    vh = vdd / 2
    # the new reference: rising at tr1 + k T, k = 0 .., as offsets from tr1 - dref; the first
    # point holds the old level (low) until 20 ps before the first edge
    n_new = math.ceil((run_after + 2e-9) / T_REF) + 1
    # offsets from tr1 - dref - BASE_OFF: every number that `compose` reads must be positive
    # (it reads "a -b" as one difference)
    base = ref_points([BASE_OFF + k * T_REF for k in range(n_new)], 0.0, vdd,
                      t0=BASE_OFF - T_REF / 2 - 20e-12, start_high=True)
    base.append((BASE_OFF + n_new * T_REF + 1e-9, 0.0))
    oldv = [x for t, v in old for x in (t, v)]
    newt = [t for t, _ in base]
    newv = [v for _, v in base]
    c = [".control", "set filetype=binary", "save " + " ".join(PROBES),
         f"stop when time > {t_a * 1e9:.4f}n",
         f"tran {tmax:.4g} {t_stop * 1e9:.4f}n 0 {tmax:.4g} uic"]
    last = ALIGN_PERIODS + 1
    for i in range(1, last + 1):
        c += ["delete all", f"stop when v(div_clk) < {vh:.6g}", "resume",
              "delete all", f"stop when v(div_clk) > {vh:.6g}", "resume",
              f"meas tran qtd{i} when v(div_clk)={vh:.6g} rise=last"]
    c += [f"meas tran qts when v(ref_s)={vh:.6g} rise=last",
          f"meas tran qtr when v(refclk)={vh:.6g} rise=last",
          f"let qtp = (qtd{last} - qtd1) / {ALIGN_PERIODS}", "let qdref = qtr - qts",
          f"let qtr1 = qtd{last} + qtp - {step:.6e}", f"let qten = qtd{last} + qtp - 2e-9",
          f"echo MQL align $&qtd1 $&qtd{last} $&qtp $&qdref $&qtr1 $&qten",
          f"if qtp lt {MIN_PERIOD:.6e}",
          "  echo MQL fail the divider's period before the enable is under "
          f"{MIN_PERIOD * 1e9:g} ns",
          "  quit", "end",
          f"if qtp gt {2 * T_REF:.6e}",
          "  echo MQL fail the divider's period before the enable is over two reference periods",
          "  quit", "end"]
    # new reference vector: old points, then base shifted by qtr1 - qdref
    c += [f"compose qold values {' '.join(f'{x:.6e}' for x in oldv)}",
          f"compose qnt values {' '.join(f'{x:.6e}' for x in newt)}",
          f"compose qnv values {' '.join(f'{x:.6g}' for x in newv)}",
          f"let qsh = qtr1 - qdref - {BASE_OFF:.6e}", "let qnt = qnt + qsh",
          "let qno = length(qold)", "let qnn = length(qnt)",
          "let qref = vector(qno + 2*qnn)", "let qk = 0",
          "while qk lt qno", "  let qref[qk] = qold[qk]", "  let qk = qk + 1", "end",
          "let qk = 0",
          "while qk lt qnn", "  let qref[qno + 2*qk] = qnt[qk]",
          "  let qref[qno + 2*qk + 1] = qnv[qk]", "  let qk = qk + 1", "end",
          "alter @vref[pwl] = qref",
          "let qcp = vector(8)", "let qcp[0] = 0", "let qcp[1] = 0",
          "let qcp[2] = qten - 10e-12", "let qcp[3] = 0", "let qcp[4] = qten + 10e-12",
          f"let qcp[5] = {vdd:.6g}", f"let qcp[6] = {t_stop + 1e-9:.6e}", f"let qcp[7] = {vdd:.6g}",
          "alter @vcpen[pwl] = qcp",
          f"let qend = qtr1 + {run_after:.6e}",
          "delete all", "stop when time > $&qend", "resume",
          "write loop.raw " + " ".join(PROBES), "rusage time totiter traniter tranpoints",
          f"echo {spice.SENTINEL}", ".endc"]
    return c


def parse_align(stdout):
    """The control block's alignment: dict td1, td2, tdp, dref, tr1, ten (s). Raises when the
    run printed none, or printed a failure."""
    found = None
    for line in stdout.splitlines():
        tok = line.split()
        if tok[:2] == ["MQL", "fail"]:
            raise DeckError("loop run: " + " ".join(tok[2:]))
        if tok[:2] == ["MQL", "align"]:
            if len(tok) != 8:
                raise DeckError(f"loop run: garbled alignment line '{line.strip()}'")
            try:
                vals = [float(x) for x in tok[2:]]
            except ValueError:
                raise DeckError(f"loop run: garbled alignment line '{line.strip()}'") from None
            found = dict(zip(("td1", "td2", "tdp", "dref", "tr1", "ten"), vals))
    if found is None:
        raise DeckError("loop run: no alignment line (the run stopped before the enable)")
    if not all(math.isfinite(v) for v in found.values()):
        raise DeckError(f"loop run: alignment holds a non-number: {found}")
    return found


def ring_table(curve_points, n=41):
    """The ring's f(vreg) as an ngspice pwl() argument list 'v0, f0, v1, f1, ...', sampled at
    n points of a callable curve (the model's fitted curve) over its measured span
    [(v_lo, v_hi), callable]."""
    (lo, hi), f = curve_points
    if not (math.isfinite(lo) and math.isfinite(hi) and hi > lo) or n < 2:
        raise DeckError(f"ring_table: span {lo}..{hi} with {n} points")
    pts = []
    for k in range(n):
        v = lo + (hi - lo) * k / (n - 1)
        pts.append(f"{v:.6f}, {float(f(v)):.6e}")
    return ", ".join(pts)


def settle(corner, code, v0, step, t_r1, run_after, table, r_ring, tmax, ops, wires=None,
           numerics=None):
    """The settling run of the two-run form (see the module's text). pllcore on transistors;
    the ring a phase integrator whose frequency is pwl(vreg) from `table` (ring_table), frozen
    at N f_ref until the enable; the divider a tanh of its phase, rising at t_r1 + step + k T
    until the enable; the ring's supply current a resistor r_ring on vreg (its load at 3.0
    GHz). Preset vf = vc = C2's node = v0 and the operating point `ops` of preset(); the pump enabled at t_en = t_r1 + step - 2 ns (the
    model's start); run to t_r1 + run_after."""
    for name, v in (("v0", v0), ("step", step), ("t_r1", t_r1), ("run_after", run_after),
                    ("r_ring", r_ring), ("tmax", tmax)):
        if not math.isfinite(v):
            raise DeckError(f"settle: {name} = {v!r}")
    if not r_ring > 0:
        raise DeckError(f"settle: the ring's load {r_ring} ohm must be positive")
    vdd = spice.corner_values(corner)["vdd"]
    t_en = t_r1 + step - 2e-9
    t_end = t_r1 + run_after
    t1 = t_r1 + step
    k0 = math.ceil((FIRST_REF_NS * 1e-9 - t_r1) / T_REF)
    edges = [t_r1 + k * T_REF for k in range(k0, math.ceil(run_after / T_REF) + 2)]
    lines = [options(numerics)] + _common(code, pwl(ref_points(edges, t_end + 1e-9, vdd)))
    lines += [f"Vcpen cpen_s 0 pwl(0 0 {(t_en - 10e-12) * 1e9:.6f}n 0 "
              f"{(t_en + 10e-12) * 1e9:.6f}n {{vdd}})",
              f"Rcpen cpen_s cp_en {R_BIT}",
              "Xcore refclk en gate_en icp0 icp1 icp2 icp3 hold hsel0 hsel1 close cp_en div_clk",
              "+ vf vc vreg iref_dcd ibuf vdd 0 pllcore",
              "* the duty detector's bias input (its next stage): a diode NMOS",
              "Ndcd iref_dcd iref_dcd 0 0 nmos_slvt l=20n nfin=4 " + _junction(4),
              "* behavioural ring and divider, fitted at the corner (the two-run form)",
              f"Rring vreg 0 {r_ring:.6g}",
              f"Bph 0 phd I = u(time - {t_en:.6e}) * (pwl(v(vreg), {table}) - {F_OUT:.6e}) * 1e-9",
              "Cph phd 0 1n",
              f"Bdiv div_clk 0 V = {{vdd}}*0.5*(1 + tanh(64*sin(2*pi*({F_OUT:.6e}*(time - "
              f"{t1:.6e}) + v(phd))/{N})))",
              "Cw_div div_clk 0 {cw*cscale}",
              f".ic v(vf)={v0:.6f} v(vc)={v0:.6f} v(xcore.xlf.vz)={v0:.6f} v(phd)=0"]
    lines += hold_lines([("vf", v0), ("vc", v0)] + preset_levels(ops, "xcore.", "vreg"),
                        t_en - 2e-9)
    lines += ic_lines(ops, "xcore.", "vreg")
    lines += [
              ".control", "set filetype=binary",
              "save v(refclk) v(div_clk) v(vf) v(vc) v(xcore.xlf.vz) v(vreg) v(phd) v(cp_en) i(vvdd)",
              f"tran {tmax:.4g} {t_end * 1e9:.4f}n 0 {tmax:.4g} uic",
              "write settle.raw v(refclk) v(div_clk) v(vf) v(vc) v(xcore.xlf.vz) v(vreg) v(phd) "
              "v(cp_en) i(vvdd)",
              f"echo {spice.SENTINEL}", ".endc"]
    return spice.assemble("\n".join(lines), corner, wires, title="mirquad settling run, two-run form")


def _junction(nfin):
    from mirquad import junction
    return junction.text(nfin)
