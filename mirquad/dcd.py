"""The duty detector's decision as the dcc bench uses it (the design review, R5 and R18).

Interface (stable; the dcc bench calls it):

    INSTANCES = {"Xdcc": "dcc", "Xob": "outbuf", "Xdcd": "dcd"}   # as in cells/mirquad.sp

    det = Detector(corner, offsets=None, workdir=None)
        corner   a corner of the locked limits file ("tt", "ss_hot", "ff_cold", ...)
        offsets  {instance: {device: delvtrand in V}} for any of Xdcc, Xob, Xdcd: the third item
                 of mirquad.mismatch.copies(seed, INSTANCES); None or {} is no mismatch
        workdir  folder of its runs (default build/dcd/<corner>); one subfolder a run
    det.decide(duty_in, code, chop) -> Decision
        duty_in  duty of the ideal 3.0 GHz clock ahead of the input driver (a kit BUFx2 into
                 dcc, as in the corrector's development deck), a fraction: 0.44, 0.50, 0.56
        code     trim code 0..127 on t6..t0
        chop     dcd_chop, 0 or 1
    Decision, a named tuple:
        d          dout XOR chop, the controller's de-chopped decision: 1 = ck_wr above 50 %
                   (the controller clears the bit under trial)
        dout       the detector's output for this chop
        mean       ck_wr's mean over whole periods, a fraction of VDD (what the averager holds)
        duty       ck_wr's duty at VDD/2 crossings, a fraction
        threshold  the detector's threshold on mean for this chop (see thresholds)
        cpu_s      CPU seconds of ngspice that this decision cost (0 when its ck_wr run was
                   already made for the same duty_in and code; the Detector's first decision
                   includes the threshold runs, also in det.info["cpu_s"]). Counted from
                   the process's finished children: Detectors run in threads of one process
                   count each other's runs too.
    det.thresholds() -> {0: m0, 1: m1}
        the whole detector's threshold on ck_wr's mean (fraction of VDD) for chop 0 and 1:
        d = 1 when mean > m[chop]. Found once per Detector (a few short runs, then kept in
        memory for that object only; nothing is written for later runs).
    det.decide_mean(mean, chop) -> (d, dout)
        the same decision from a mean that the caller measured (wave_mean on its own run)
    wave_mean(t, v, vdd, t0, periods, period=None) -> (mean / vdd, duty)   ck_wr's mean and
        duty from a waveform, over `periods` whole periods from the first rising VDD/2
        crossing at or after t0; periods more than 5 % apart (or from `period`) refused (the
        dcc bench reads its chains with it too)
    decide(corner, duty_in, code, chop, offsets=None, workdir=None) -> Decision  (one-off)
    DcdError: raised for any run or measurement that cannot give a decision; never a guess.

Every function raises DcdError rather than return a decision it cannot stand behind.

How it decides (the detector on transistors, in short runs):

    Every run is the chain of the corrector's development deck with the detector on ck_wr: an
    ideal 3.0 GHz pulse of duty duty_in (15 ps edges) through a kit BUFx2, dcc at the code,
    outbuf, ck_wr loaded with 10 fF, a kit BUFx4 and the dcd; each of Xdcc, Xob and Xdcd is the
    cell or its mismatched copy. The averagers (RC, ideal parts) are linear, so the detector's
    threshold splits into two measured parts:
    - the probe runs (code 64; duty_in 0.50 and 0.53; chop 0 then 1 in one run, comparator idle)
      give, over whole periods of ck_wr, the means of ck_wr and of the averagers' two inputs ma
      and mb (after the chopper). Their difference dM_c = mean(ma) - mean(mb) for chop c is what
      va - vb settles to; its slope S_c against ck_wr's mean (about +2 for chop 0, -2 for chop 1)
      comes from the two duties. Anything ahead of the averagers (the complement inverter's
      skew, the chopper's switches) is in dM_c.
    - the comparator's threshold V_th on va - vb (preamplifier and StrongARM, with its own
      mismatch): a bisection on a differential start of the averagers (.ic on both sections of
      each at VDD/2 +- dv/2) in a deck of the detector alone on an ideal 50 % ck, one clock
      edge at 0.5 ns and the latch read at 1.0 ns; va - vb read at the edge. Two bracket runs at
      +-16 mV (+-64 mV if outside) and 7 halvings: 0.25 mV, 0.018 % duty. The comparator sits
      after the chopper, so one V_th serves both chop states.
    Then for chop c the threshold on ck_wr's mean (a fraction of VDD) is
    m_c = m50 + (V_th - dM_c(m50)) / (S_c * VDD), m50 being ck_wr's mean at the 50 % probe.
    An offset after the chopper (comparator, averager and switch mismatch) moves m_0 and m_1
    in opposite directions; one ahead of it moves both alike.

    decide(duty_in, code, chop) runs the chain for 3.6 ns (comparator idle, chop 0 as a load),
    takes ck_wr's mean over 5 whole periods from 1.6 ns, and compares it with m_chop.
    Not in these short runs: the build-up of kickback and leakage currents through the
    averagers' 600 kOhm over many comparator clocks. Checked at tt without mismatch: two runs
    of the whole chain for one trim step (384 ns, 24 clocks at 62.5 MHz, averagers started near
    their settled values) with ck_wr's mean 0.105 % above and 0.050 % below m_0 decided 1 and 0
    at every one of the last ten clocks, and va - vb at the last clock lay within 0.26 mV
    (0.02 % of duty) of V_th + S_0 * VDD * (mean - m_0), V_th's own step being 0.25 mV.
"""
import itertools
import os
import resource
from collections import namedtuple

import numpy as np

from mirquad import kit, measure, mismatch, raw, spice

INSTANCES = {"Xdcc": "dcc", "Xob": "outbuf", "Xdcd": "dcd"}
PERIOD = 1.0 / 3.0e9
STEP_PS = 1.67                 # 200 steps a period (duty)
KIT_CELLS = ["BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"]
PROBE_DUTIES = (0.50, 0.53)
PROBE_CODE = 64
PROBE_SWITCH = 3.4e-9          # chop 0 before, 1 after
PROBE_WINDOWS = ((1.0e-9, 5), (3.8e-9, 5))
PROBE_STOP = 6.0e-9
DECIDE_T0, DECIDE_PERIODS, DECIDE_STOP = 1.6e-9, 5, 3.6e-9
CLK_EDGE, READ_AT, BISECT_STOP = 0.5e-9, 1.0e-9, 1.0e-9
DV_SPAN, HALVINGS = 0.016, 7   # 0.25 mV (0.018 % duty)
TIMEOUT = 600
_RUN_IDS = itertools.count(1)   # one folder a run, unique within the process (threads too)

Decision = namedtuple("Decision", "d dout mean duty threshold cpu_s")


class DcdError(RuntimeError):
    """A run or a measurement that cannot give a decision."""


def _series(t, v):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise DcdError("waveform is not numeric") from None
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise DcdError("waveform: time and value must be equal 1-D arrays of 3 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise DcdError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise DcdError("waveform: time does not increase")
    return t, v


def window_mean(t, v, a, b):
    """Mean of the piecewise-linear waveform v(t) over [a, b] (a < b, inside the waveform)."""
    t, v = _series(t, v)
    if not (t[0] <= a < b <= t[-1]):
        raise DcdError(f"window [{a:.4g}, {b:.4g}] is not inside the waveform")
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    vv = np.concatenate(([np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]))
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (b - a))


def _window(t, v, vdd, t0, periods, period=None):
    """The first rising VDD/2 crossing at or after t0 and the one `periods` periods later,
    and the falling crossings between them (mirquad.measure.crossings). Raises DcdError for
    too few edges, a period with no falling crossing or more than one, or periods that differ
    by more than 5 % from their mean or from `period` (s) when given (a glitch through
    VDD/2)."""
    if not (isinstance(periods, int) and periods >= 1):
        raise DcdError(f"periods must be a whole number >= 1, not {periods!r}")
    if not (np.isfinite(vdd) and vdd > 0):
        raise DcdError(f"vdd must be positive, not {vdd!r}")
    if period is not None and not (np.isfinite(period) and period > 0):
        raise DcdError(f"period must be positive, not {period!r}")
    t, v = _series(t, v)
    try:
        rise = measure.crossings(t, v, vdd / 2, "rise")
        fall = measure.crossings(t, v, vdd / 2, "fall")
    except measure.MeasureError as e:
        raise DcdError(str(e)) from None
    rise = rise[rise >= t0]
    if rise.size < periods + 1:
        raise DcdError(f"{rise.size} rising crossings after {t0:.4g} s; {periods + 1} needed")
    r = rise[:periods + 1]
    p = np.diff(r)
    ref = period if period is not None else float(np.mean(p))
    if np.any(np.abs(p - ref) > 0.05 * ref):
        raise DcdError("periods of " + ", ".join(f"{x * 1e12:.1f}" for x in p) + " ps between "
                       f"the rising crossings from {r[0] * 1e9:.4f} ns, not "
                       f"{ref * 1e12:.1f} ps within 5 %")
    fall = fall[(fall > r[0]) & (fall < r[-1])]
    if fall.size != periods or np.any(fall <= r[:-1]) or np.any(fall >= r[1:]):
        raise DcdError("the waveform does not cross VDD/2 once each way in each period")
    return t, v, r, fall


def wave_mean(t, v, vdd, t0, periods, period=None):
    """(mean / vdd, duty) of a clock over `periods` whole periods from its first rising VDD/2
    crossing at or after t0 to the rising crossing `periods` later; duty is the high time at
    VDD/2 (each rising crossing to the falling one after it) over the window's length, mean
    the trapezoidal integral of v over the window (its ends interpolated) over its length.
    Raises DcdError as _window does (too few edges, a glitch, periods more than 5 % apart or
    from `period`, a garbled waveform, vdd <= 0)."""
    t, v, r, fall = _window(t, v, vdd, t0, periods, period)
    mean = window_mean(t, v, r[0], r[-1]) / vdd
    duty = float(np.sum(fall - r[:-1]) / (r[-1] - r[0]))
    return mean, duty


def _children_cpu():
    u = resource.getrusage(resource.RUSAGE_CHILDREN)
    return u.ru_utime + u.ru_stime


class Detector:
    """The detector (and the chain ahead of it) at one corner with one draw of mismatch."""

    def __init__(self, corner, offsets=None, workdir=None):
        self.corner = corner
        try:
            self.vdd = float(spice.corner_values(corner)["vdd"])
        except (spice.SimError, KeyError, ValueError) as e:
            raise DcdError(f"corner {corner!r}: {e}") from None
        offsets = offsets or {}
        unknown = sorted(set(offsets) - set(INSTANCES))
        if unknown:
            raise DcdError(f"offsets for unknown instances {unknown}; known: {list(INSTANCES)}")
        self.workdir = os.path.abspath(workdir or os.path.join(spice.ROOT, "build", "dcd",
                                                               corner))
        self.cells, self.copy_lines = dict(INSTANCES), []
        if offsets:
            try:
                text = mismatch.cell_source()
                for inst, offs in offsets.items():
                    cell = INSTANCES[inst]
                    name = f"{cell}_m_{inst.lower()}"
                    self.copy_lines += mismatch.with_offsets(mismatch.subckt_text(text, cell),
                                                             name, offs or {})
                    self.cells[inst] = name
            except mismatch.MismatchError as e:
                raise DcdError(f"mismatched copies: {e}") from None
        self._runs = 0
        self._thresholds = None
        self._chain = {}
        self.info = {}

    # ------------------------------------------------------------------ decks
    def _body(self, duty_in, code, chop, clk, ic, stop, save):
        if not (0.2 <= duty_in <= 0.8):
            raise DcdError(f"duty_in {duty_in!r} is outside 0.2..0.8")
        if not (isinstance(code, (int, np.integer)) and 0 <= code <= 127):
            raise DcdError(f"code must be a whole number 0..127, not {code!r}")
        hi = f"{duty_in * PERIOD - 15e-12:.6g}"
        lines = [".include kitcells.sp"] + self.copy_lines + [
            "Vdd vdd 0 {vdd}",
            f"Vin src 0 PULSE(0 {{vdd}} 50p 15p 15p {hi} {PERIOD:.9g})",
            "Xdrv 0 vdd src in BUFx2_ASAP7_75t_R"]
        lines += [f"Vt{k} t{k} 0 {{{(int(code) >> k) & 1}*vdd}}" for k in range(7)]
        lines += [f"Xdcc in t0 t1 t2 t3 t4 t5 t6 dccout vdd 0 {self.cells['Xdcc']}",
                  f"Xob dccout ck vdd 0 {self.cells['Xob']}",
                  "Cwire ck 0 {10f*cscale}",
                  "Xld 0 vdd ck nc BUFx4_ASAP7_75t_R",
                  f"Vclk clk 0 {clk}", f"Vchop chop 0 {chop}",
                  f"Xdcd ck clk chop vdd dout vdd 0 {self.cells['Xdcd']}"]
        lines += ic
        lines += [".options method=trap",
                  f".tran {STEP_PS}p {stop * 1e9:.4f}n 0 {STEP_PS}p",
                  ".control", "set filetype=binary", "run",
                  "write run.raw " + " ".join(f"v({s})" for s in save),
                  f"echo {spice.SENTINEL}", ".endc"]
        return "\n".join(lines)

    def _run(self, tag, body, save):
        self._runs += 1
        rundir = os.path.join(self.workdir, f"{tag}_{os.getpid()}_{next(_RUN_IDS)}")
        c0 = _children_cpu()
        try:
            kit.write(KIT_CELLS, rundir)
            spice.run(spice.assemble(body, self.corner, title=f"dcd {tag}"), rundir,
                      name="run", timeout=TIMEOUT)
            data = raw.read(os.path.join(rundir, "run.raw"))
        except (spice.SimError, raw.RawError, kit.KitError, OSError) as e:
            raise DcdError(f"{tag} run: {e}") from None
        cpu = _children_cpu() - c0
        need = ["time"] + [f"v({s})" for s in save]
        missing = [n for n in need if n not in data]
        if missing:
            raise DcdError(f"{tag} run: {rundir}/run.raw lacks {missing}")
        return data, cpu

    # ------------------------------------------------------------------ ck_wr runs
    def chain(self, duty_in, code):
        """(mean / VDD, duty, cpu_s) of ck_wr for duty_in and code; a repeat costs nothing."""
        key = (round(float(duty_in), 9), int(code))
        if key in self._chain:
            m, d, _ = self._chain[key]
            return m, d, 0.0
        body = self._body(duty_in, code, "0", "0", [], DECIDE_STOP, ["ck"])
        data, cpu = self._run(f"ck_{duty_in:.4f}_{code}", body, ["ck"])
        m, d = wave_mean(data["time"], data["v(ck)"], self.vdd, DECIDE_T0, DECIDE_PERIODS,
                         PERIOD)
        self._chain[key] = (m, d, cpu)
        return m, d, cpu

    def _probe(self, duty_in):
        """ck_wr's mean and dM_c = mean(ma) - mean(mb) (V) in both chop states."""
        save = ["ck", "xdcd.ma", "xdcd.mb"]
        sw = PROBE_SWITCH * 1e9
        chop = f"PWL(0 0 {sw:.4f}n 0 {sw + 0.02:.4f}n {{vdd}})"
        # averagers started at VDD/2, near their settled values (within ~6 mV): their inputs'
        # means then carry only about Ron/R (3 %) of that distance as an IR drop, a scale error
        # that the slope S_c carries too; started at the rails it was ~15 mV
        ic = [".ic v(xdcd.va1)={vdd/2} v(xdcd.va)={vdd/2} v(xdcd.vb1)={vdd/2} v(xdcd.vb)={vdd/2}"]
        body = self._body(duty_in, PROBE_CODE, chop, "0", ic, PROBE_STOP, save)
        data, cpu = self._run(f"probe_{duty_in:.2f}", body, save)
        t = data["time"]
        out = {}
        for c, (t0, n) in enumerate(PROBE_WINDOWS):
            _, v, r, _ = _window(t, data["v(ck)"], self.vdd, t0, n, PERIOD)
            a, b = r[0], r[-1]
            if c == 0 and b >= PROBE_SWITCH or c == 1 and a <= PROBE_SWITCH + 0.2e-9:
                raise DcdError("probe window overlaps the chop switch")
            ma = window_mean(t, data["v(xdcd.ma)"], a, b)
            mb = window_mean(t, data["v(xdcd.mb)"], a, b)
            out[c] = (window_mean(t, v, a, b) / self.vdd, ma - mb, ma, mb)
        return out, cpu

    def _fires(self, dv, chop=0):
        """The comparator's decision (0/1) with va - vb started at dv (V) about VDD/2, and
        va - vb at its clock edge. ck is an ideal 50 % 3.0 GHz pulse (15 ps edges) without the
        chain ahead of the detector: the averagers' inputs then average to about VDD/2 and va,
        vb hold their start (the value at the edge is used). ck held at VDD/2 instead made
        the complement inverter a high-gain node that stopped a seed's run (timestep too
        small)."""
        save = ["xdcd.va", "xdcd.vb", "dout", "xdcd.ia", "xdcd.ib"]
        e = CLK_EDGE * 1e9
        lines = self.copy_lines + [
            "Vdd vdd 0 {vdd}", f"Vck ck 0 PULSE(0 {{vdd}} 20p 15p 15p {PERIOD / 2 - 15e-12:.6g} "
            f"{PERIOD:.9g})", f"Vchop chop 0 {{{int(chop)}*vdd}}",
            f"Vclk clk 0 PWL(0 0 {e:.4f}n 0 {e + 0.02:.4f}n {{vdd}})",
            f"Xdcd ck clk chop vdd dout vdd 0 {self.cells['Xdcd']}",
            f".ic v(xdcd.va1)={{vdd/2+({dv / 2:.9g})}} v(xdcd.va)={{vdd/2+({dv / 2:.9g})}}",
            f"+ v(xdcd.vb1)={{vdd/2-({dv / 2:.9g})}} v(xdcd.vb)={{vdd/2-({dv / 2:.9g})}}",
            ".options method=trap",
            f".tran {STEP_PS}p {BISECT_STOP * 1e9:.4f}n 0 {STEP_PS}p",
            ".control", "set filetype=binary", "run",
            "write run.raw " + " ".join(f"v({s})" for s in save),
            f"echo {spice.SENTINEL}", ".endc"]
        data, cpu = self._run(f"fire{int(chop)}_{dv * 1e3:+.3f}mV", "\n".join(lines), save)
        t = data["time"]
        at = lambda n, x: float(np.interp(x, t, data[f"v({n})"]))  # noqa: E731
        dout, ia, ib = (at(n, READ_AT) / self.vdd for n in ("dout", "xdcd.ia", "xdcd.ib"))
        if not (dout < 0.1 or dout > 0.9):
            raise DcdError(f"dout at {dout:.2f} VDD when read (dv {dv * 1e3:.3f} mV)")
        d = int(dout > 0.5)
        if not ((ia > 0.9 and ib < 0.1 and d == 1) or (ib > 0.9 and ia < 0.1 and d == 0)):
            raise DcdError(f"the comparator did not decide cleanly: ia {ia:.2f}, ib {ib:.2f}, "
                           f"dout {dout:.2f} VDD (dv {dv * 1e3:.3f} mV)")
        dv_edge = at("xdcd.va", CLK_EDGE) - at("xdcd.vb", CLK_EDGE)
        return d, dv_edge, cpu

    def comparator_threshold(self, chop=0):
        """(V_th in V on va - vb, cpu seconds): a bisection, bracket +-DV_SPAN (widened 4x
        once if the threshold lies outside it), then HALVINGS halvings."""
        cpu = 0.0
        for span in (DV_SPAN, 4 * DV_SPAN):
            lo, hi = -span, span
            d_lo, e_lo, c = self._fires(lo, chop)
            cpu += c
            d_hi, e_hi, c = self._fires(hi, chop)
            cpu += c
            if d_lo == 0 and d_hi == 1:
                break
        else:
            raise DcdError(f"comparator threshold outside +-{4 * DV_SPAN * 1e3:.0f} mV "
                           f"(reads {d_lo} at -, {d_hi} at +)")
        steps = HALVINGS + (2 if span > DV_SPAN else 0)
        for _ in range(steps):
            mid = 0.5 * (lo + hi)
            d, e, c = self._fires(mid, chop)
            cpu += c
            if d:
                hi, e_hi = mid, e
            else:
                lo, e_lo = mid, e
        return 0.5 * (e_lo + e_hi), cpu

    # ------------------------------------------------------------------ thresholds
    def thresholds(self):
        """{0: m0, 1: m1}: d = 1 when ck_wr's mean / VDD > m[chop]."""
        if self._thresholds is not None:
            return dict(self._thresholds)
        cpu = 0.0
        p = {}
        for duty in PROBE_DUTIES:
            p[duty], c = self._probe(duty)
            cpu += c
        lo, hi = p[PROBE_DUTIES[0]], p[PROBE_DUTIES[1]]
        slope = {}
        for c in (0, 1):
            dm = hi[c][0] - lo[c][0]
            if dm < 0.005:
                raise DcdError(f"ck_wr's mean moved {dm:.4f} of VDD between the probe duties")
            slope[c] = (hi[c][1] - lo[c][1]) / (dm * self.vdd)
        if not (1.5 < slope[0] < 2.5 and -2.5 < slope[1] < -1.5):
            raise DcdError(f"averager input slopes {slope} are not about +2 and -2")
        # the averagers' means at the 50 % probe, chop 0, for the comparator's start
        vth, c = self.comparator_threshold()
        cpu += c
        th = {c: lo[c][0] + (vth - lo[c][1]) / (slope[c] * self.vdd) for c in (0, 1)}
        self.info = {"vth_V": vth, "dM_V": {c: lo[c][1] for c in (0, 1)}, "slope": slope,
                     "mean50": {c: lo[c][0] for c in (0, 1)},
                     "probe": p, "cpu_s": cpu}
        self._thresholds = th
        return dict(th)

    def decide_mean(self, mean, chop):
        """(d, dout) for ck_wr's mean / VDD and chop: d = 1 when mean > m[chop]."""
        if chop not in (0, 1):
            raise DcdError(f"chop must be 0 or 1, not {chop!r}")
        try:
            mean = float(mean)
        except (TypeError, ValueError):
            raise DcdError(f"mean must be a number, not {mean!r}") from None
        if not (0.0 < mean < 1.0):
            raise DcdError(f"mean {mean!r} is not a fraction of VDD")
        d = int(mean > self.thresholds()[chop])
        return d, d ^ chop

    def decide(self, duty_in, code, chop):
        if chop not in (0, 1):
            raise DcdError(f"chop must be 0 or 1, not {chop!r}")
        fresh = self._thresholds is None
        th = self.thresholds()[chop]
        mean, duty, cpu = self.chain(duty_in, code)
        d, dout = self.decide_mean(mean, chop)
        # the first decision of a Detector also carries the thresholds' runs
        return Decision(d, dout, mean, duty, th, cpu + (self.info["cpu_s"] if fresh else 0.0))


def decide(corner, duty_in, code, chop, offsets=None, workdir=None):
    """One decision with a Detector of its own."""
    return Detector(corner, offsets, workdir).decide(duty_in, code, chop)


# ---------------------------------------------------------------- the detector's own figures
def power_uw(corner, workdir=None):
    """(uW from vdd, uW that the ck pin draws from its driver) of the detector alone at its
    rate: ck an ideal 50 % 3.0 GHz pulse, clk 62.5 MHz (one 16 ns cycle after 0.5 ns),
    averagers started at VDD/2."""
    workdir = os.path.abspath(workdir or os.path.join(spice.ROOT, "build", "dcd", corner,
                                                      "power"))
    body = "\n".join([
        "Vdd vdd 0 {vdd}",
        f"Vck ck 0 PULSE(0 {{vdd}} 20p 15p 15p {PERIOD / 2 - 15e-12:.6g} {PERIOD:.9g})",
        "Vclk clk 0 PULSE(0 {vdd} 0.5n 20p 20p 7.98n 16n)", "Vchop chop 0 0",
        "Xdcd ck clk chop vdd dout vdd 0 dcd",
        ".ic v(xdcd.va1)={vdd/2} v(xdcd.va)={vdd/2} v(xdcd.vb1)={vdd/2} v(xdcd.vb)={vdd/2}",
        ".options method=trap", f".tran {STEP_PS}p 16.6n 0 {STEP_PS}p",
        ".control", "set filetype=binary", "run", "write run.raw i(vdd) i(vck)",
        f"echo {spice.SENTINEL}", ".endc"])
    try:
        spice.run(spice.assemble(body, corner, title="dcd power"), workdir, name="run",
                  timeout=TIMEOUT)
        data = raw.read(os.path.join(workdir, "run.raw"))
        vdd = float(spice.corner_values(corner)["vdd"])
    except (spice.SimError, raw.RawError, OSError) as e:
        raise DcdError(f"power run: {e}") from None
    t = data["time"]
    p_vdd = -window_mean(t, data["i(vdd)"], 0.5e-9, 16.5e-9) * vdd
    i_ck = np.clip(-data["i(vck)"], 0.0, None)          # into the ck pin
    q = float(np.sum(0.5 * (i_ck[1:] + i_ck[:-1]) * np.diff(t))) / (t[-1] / PERIOD)
    return p_vdd * 1e6, q * vdd / PERIOD * 1e6


def main(argv=None):
    """python -m mirquad.dcd {thresholds,offset,common,power} CORNER [--seeds A B]
    thresholds  m_0, m_1 and their parts, without mismatch (or for each seed of all three
                instances)
    offset      the comparator's V_th for each seed of Xdcd's draw, and their sigma
    common      m_0, m_1 for each seed of Xdcd's draw: the part ahead of the chop (their
                mean less 0.5) and the part after it (half their difference), and sigmas
    power       the detector's supply power and its ck pin's, at its rate"""
    import argparse
    import time
    ap = argparse.ArgumentParser(prog="python -m mirquad.dcd", description=main.__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=["thresholds", "offset", "common", "power"])
    ap.add_argument("corner")
    ap.add_argument("--seeds", type=int, nargs=2, metavar=("FIRST", "END"))
    a = ap.parse_args(argv)
    t0 = time.time()
    if a.what == "power":
        p, pin = power_uw(a.corner)
        print(f"power_vdd_uw = {p:.2f}\npower_ck_pin_uw = {pin:.2f}")
        print(f"wall_s = {time.time() - t0:.1f}")
        return 0
    seeds = list(range(*a.seeds)) if a.seeds else [None]
    rows = []
    for s in seeds:
        if s is None:
            offs = None
        else:
            drawn = mismatch.copies(s, INSTANCES)[2]
            offs = drawn if a.what == "thresholds" else {"Xdcd": drawn["Xdcd"]}
        det = Detector(a.corner, offs)
        if a.what == "offset":
            vth, cpu = det.comparator_threshold()
            rows.append(vth)
            print(f"seed {s}: vth_mv {vth * 1e3:+.3f} cpu_s {cpu:.1f}", flush=True)
            continue
        th = det.thresholds()
        i = det.info
        common, half = 0.5 * (th[0] + th[1]) - 0.5, 0.5 * (th[0] - th[1])
        rows.append((common, half))
        print(f"seed {s}: m0 {100 * (th[0] - 0.5):+.4f} % m1 {100 * (th[1] - 0.5):+.4f} % "
              f"ahead {100 * common:+.4f} % after {100 * half:+.4f} % vth_mv "
              f"{i['vth_V'] * 1e3:+.3f} dM_mv {i['dM_V'][0] * 1e3:+.3f}/"
              f"{i['dM_V'][1] * 1e3:+.3f} slope {i['slope'][0]:+.4f}/{i['slope'][1]:+.4f} "
              f"cpu_s {i['cpu_s']:.1f}", flush=True)
    if len(rows) > 1:
        r = np.array(rows)
        if a.what == "offset":
            print(f"vth_sigma_mv = {r.std(ddof=1) * 1e3:.2f}\nvth_mean_mv = {r.mean() * 1e3:.3f}"
                  f"\nseeds = {len(r)}")
        else:
            print(f"ahead_sigma_pct = {100 * r[:, 0].std(ddof=1):.3f}\n"
                  f"ahead_mean_pct = {100 * r[:, 0].mean():+.3f}\n"
                  f"ahead_worst_pct = {100 * abs(r[:, 0]).max():.3f}\n"
                  f"after_sigma_pct = {100 * r[:, 1].std(ddof=1):.3f}\nseeds = {len(r)}")
    print(f"wall_s = {time.time() - t0:.1f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
