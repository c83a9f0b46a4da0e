"""The block benches that fit the loop model at one corner (the architecture, sections Model,
Benches and figures, and Budgets).

`measure(corner, workdir, parts)` runs the parts asked, each in its own subfolder of workdir,
through mirquad.spice (so $SIGNOFF_HEADER and $SIGNOFF_NETLIST inside signoff, the same header
and cells/ outside it), and returns the fit of the corner: a plain dict of SI numbers that
mirquad.model reads (model.check_fit states its keys). Every part prints its wall time to
stderr and raises FitError on any failure; nothing is ever filled in by default.

Order (a part runs after the parts it needs):
  ldo     mirquad.ldonoise.fit: the regulator's law vreg = alpha vc + offset, its pole and its
          output noise. Its load is the ring's supply current at 3.0 GHz, which the ring part
          measures after it: the law is first fitted at LDO_LOAD_FIRST_A and fitted again at
          the measured current when that differs by more than LDO_LOAD_REFIT (the hold's vreg
          must then move by less than HOLD_VREG_MOVE, else FitError).
  ring    ring(): f(band, vreg) of every band at the hold's vreg (alpha VDD/2 + offset), the
          band that the search picks for N = 12, that band over the window's vreg, d f/d vreg
          at 3.0 GHz, the divider's delay and jitter, the ring's supply current at 3.0 GHz.
  cp      cp(): the pump at the code that mirquad.cptable.TABLE gives the picked band: UP and
          DN currents over vf, and the enable kick; part cp_noise adds its noise density.
  pfd     pfd(): the reset delay.
  gate    mirquad.gate.fit (R3 over a reference cycle and C3 with the regulator's input);
  hold    mirquad.gate.hold_fit (the hold's error at the first count and at the close, R11);
  filter  R2, C1, C2 read from cells/lf.sp's text at the corner's rscale and cscale; C3 is the
          gate's c3 (C3 of lf.sp plus the regulator's input and the wires on vc);
  ring_pn mirquad.ringnoise.phase_noise of the picked band at the vreg of 3.0 GHz.
Given the committed fit's point (early_point: its band and vreg of 3.0 GHz), cp and ring_pn
start at once on it, beside the ring part, and the fresh ring part only checks that point:
the pump runs again when the fresh band has another code, the phase noise when the band
differs or the vreg of 3.0 GHz moved past PN_VREG_TOL (measure() states why that is small
enough). The figures are the fresh fit's either way.
The pump's noise (cp_noise) and the ring's phase noise (ring_pn) are for the jitter estimate
only; LOOP_PARTS leave them out (a fit for the loop's runs alone lacks their keys). The `loop`
bench itself runs on the committed fits (fits/<corner>.json), which hold every part.

`compare(fresh, committed)` names every parameter that moved by more than its tolerance
(TOLERANCES, with their reasons).

Wall time of one core, outside signoff, at tt and at ss_hot (the cells of the day the parts were
first run, other simulations on the machine): ring 187 s (25 to 30 ns simulated, 8,300 to 9,700
time points, the divider path's noise run included), cp 10 s, pfd 10 to 11 s, the regulator's
fit (mirquad.ldonoise) under 1 s; the ring's phase noise (mirquad.ringnoise) 280 to 290 s.
In CI at tt (JOBS 2, no early runs): ldo 17 s, ring 240 s, cp 12 s, ring_pn 164 s after the
ring part, 424 s in all; with the early runs the ring part's line alone sets the wall time.
"""
import ast
import fnmatch
import importlib
import importlib.util
import math
import os
import re
import sys
import time

import numpy as np

from mirquad import cptable, kit, measure as meas, raw, search, spice

F_REF = 250e6
N_DIV = 12
F_OUT = N_DIV * F_REF
WINDOW_VC = (0.20, 0.50)          # the Vctrl window (the architecture, Loop plan)
VF_SWEEP = (0.15, 0.55, 0.05)     # pump output voltages of the DC sweep (V)

PARTS = ("ldo", "ring", "cp", "cp_noise", "pfd", "gate", "hold", "filter", "ring_pn")
ALL = PARTS
LOOP_PARTS = tuple(p for p in PARTS if p not in ("cp_noise", "ring_pn"))
NEEDS = {"ring": ("ldo",), "cp": ("ring",), "cp_noise": ("cp",), "ring_pn": ("ring",),
         "filter": ("gate",)}

LDO_LOAD_FIRST_A = 2.4e-3   # the regulator's first load: the ring draws about 2.35 mA at 3.0 GHz (tt);
                            # the first fit is then within 5 % at most corners (a refit follows)
LDO_LOAD_REFIT = 0.05       # fit the regulator again when the ring draws 5 % more or less (its
                            # fit takes under a second; its law moves with the load: at ss_hot
                            # the hold's vreg is 330.2 mV at 1 mA, 328.3 at 1.4, 321.3 at 2 mA)
HOLD_VREG_MOVE = 3e-3       # the hold's vreg may move this much between the two fits (V): the
                            # bands run at the first one, and the model carries a band's point
                            # over a few mV on the picked band's shape

R_BIT = "{1k*rscale}"       # source impedance of every static control level (R19)
JOBS = 3                    # ngspice runs at once in measure(): the ring part, the parts beside
                            # it, and the ring's phase noise started early (committed_point)
PN_VREG_TOL = 0.1e-3        # the early phase-noise run serves a fresh fit whose vreg of 3.0 GHz is
                            # within this of its own (V): the aim is 0.5 % of the jitter figures;
                            # at tt a 0.1 mV move shifted the ring's share by 0.21 % at most and
                            # the total by 0.04 %; see measure() for the reasoning
R_VREG = 0.2                # vreg from an ideal source through 0.2 ohm (ring part): 0.2 mV a mA
# transient options of every deck: trap; 100 pA and 10 uV of absolute tolerance, far below the
# blocks' microamps and millivolts (the note on the ring bench's time step: the default 1 pA
# against the leakage of off devices stalls the step)
OPTIONS = ".options method=trap abstol=1e-10 vntol=1e-5"
R_PIN = 1.0                 # noiseless resistor pinning a node for a noise current (ohm)

# ring part: one start-up, then the levels of three phases (see ring())
GRAY = (0, 1, 3, 2, 6, 7, 5, 4)   # phase A's band order: one bit changes at each switch
F_TOP = 6.0e9               # the highest frequency that the ring part expects; its step is
                            # 1/(50 F_TOP) (the rule: 50 points a cycle); a faster level makes it
                            # run once more with the step of 1.05 times that level's frequency
RST_NS = 0.6                # ring rst held until here over the supply ramps (R7)
START_NS = 1.6              # the first level's edges count from here (after the start-up)
# A level's frequency is read from its rising edges of ph0 after the first one that follows its
# switch: that first period is left out. At tt (this part's first run) the period after a band
# switch or a 60 mV vreg step was settled to 0.03 % from the first whole period, and after the
# 130 mV step into phase C the first whole period was 0.6 % long and the second settled.
EDGES_NEED = 3              # rising edges after a switch: one left out, then one whole period
CHUNK_NS = 0.1              # the run advances by this much between looks at its edges
CHUNKS_MAX = 180            # looks a level may take (18 ns: a ring slower than 0.11 GHz fails)
DIV_AFTER_NS = 1.5          # phase C: the divider's edge is taken this long after the step
B_POINTS = 6                # phase B: levels over the window's vreg
B_SKIP = 0.010              # a phase B level within 10 mV of the hold is left out (A has it)
F_C_TOL = 0.03              # phase C must run within 3 % of 3.0 GHz

# jitter of the divider path: the stages whose edges carry a divider edge, by cell
JITTER_PATH = {"phbuf": ("o", "o2", "out"), "div23": ("y1", "z1", "q1b", "out")}
NOISE_F_EDGE = 5e9          # white part of a stage's noise current, read at 5 GHz
NOISE_F_CP = 1e6            # the pump's noise density is read at 1 MHz, inside the loop's band


class FitError(RuntimeError):
    """A fit part that cannot be made: a failed run, a garbled or missing rawfile, a
    measurement that does not hold, or a module of the fit that is not built yet."""


class StepError(FitError):
    """A ring run whose fastest level had fewer than 50 time points a cycle."""

    def __init__(self, msg, f_max):
        super().__init__(msg)
        self.f_max = f_max


def _log(msg):
    print(f"fit: {msg}", file=sys.stderr, flush=True)


def _wall(part, corner, t0):
    _log(f"{part} at {corner}: {time.time() - t0:.1f} s wall")


def _vdd(corner):
    return float(spice.corner_values(corner)["vdd"])


def _read(path, names=None):
    try:
        return raw.read(path, names)
    except raw.RawError as e:
        raise FitError(str(e)) from None


def _run(deck, workdir, name, timeout=3600):
    try:
        return spice.run(deck, workdir, name=name, timeout=timeout)
    except spice.SimError as e:
        log = os.path.join(workdir, name + ".log")
        why = ""
        if os.path.isfile(log):
            with open(log) as f:
                fails = [l.strip() for l in f if l.startswith("MQR fail")]
            why = ("; " + fails[0][4:]) if fails else ""
        raise FitError(f"{e}{why}") from None


# ============================================================ other workers' modules
def other(module):
    """Import mirquad.<module>, or raise FitError saying that it is not built yet."""
    name = f"mirquad.{module}"
    if importlib.util.find_spec(name) is None:
        raise FitError(f"{name} is not built yet: the fit's part that calls it cannot run")
    return importlib.import_module(name)


def _call(module, func, *args, **kw):
    mod = other(module)
    fn = getattr(mod, func, None)
    if fn is None:
        raise FitError(f"mirquad.{module} has no {func}(): the fit's part that calls it "
                       "cannot run")
    try:
        out = fn(*args, **kw)
    except FitError:
        raise
    except Exception as e:
        raise FitError(f"mirquad.{module}.{func} failed: {type(e).__name__}: {e}") from e
    if not isinstance(out, dict):
        raise FitError(f"mirquad.{module}.{func} returned {type(out).__name__}, not a dict")
    return out


def _take(d, keys, what):
    """The keys of a part's result, each a finite number or a list of finite numbers."""
    out = {}
    for k in keys:
        if k not in d:
            raise FitError(f"{what} gave no '{k}'")
        v = d[k]
        if isinstance(v, (list, tuple, np.ndarray)):
            a = [float(x) for x in v]
            if not a or not all(math.isfinite(x) for x in a):
                raise FitError(f"{what}: '{k}' is empty or holds NaN")
            out[k] = a
        else:
            if isinstance(v, bool) or not isinstance(v, (int, float, np.floating, np.integer)):
                raise FitError(f"{what}: '{k}' = {v!r} is not a number")
            if not math.isfinite(float(v)):
                raise FitError(f"{what}: '{k}' is {v}")
            out[k] = float(v)
    return out


# ============================================================ netlist text
SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
      "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"(?<![A-Za-z_])(\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?)"
                  r"(meg|[tgkmunpfa])?(?![A-Za-z_0-9])", re.I)


def value(expr, params):
    """The number of a SPICE value or {expression} (SI suffixes, + - * / and parameters)."""
    e = expr.strip()
    if e.startswith("{") and e.endswith("}"):
        e = e[1:-1]

    def num(m):
        return repr(float(m.group(1)) * SI[m.group(2).lower()] if m.group(2)
                    else float(m.group(1)))
    e = _NUM.sub(num, e)
    try:
        tree = ast.parse(e, mode="eval")
    except SyntaxError:
        raise FitError(f"cannot read the value '{expr}'") from None

    def ev(n):
        if isinstance(n, ast.Expression):
            return ev(n.body)
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)):
            return float(n.value)
        if isinstance(n, ast.Name):
            if n.id not in params:
                raise FitError(f"the value '{expr}' uses '{n.id}', which is not given")
            return float(params[n.id])
        if isinstance(n, ast.BinOp) and isinstance(n.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            a, b = ev(n.left), ev(n.right)
            return {ast.Add: a + b, ast.Sub: a - b, ast.Mult: a * b,
                    ast.Div: a / b if b else math.inf}[type(n.op)]
        if isinstance(n, ast.UnaryOp) and isinstance(n.op, (ast.USub, ast.UAdd)):
            return -ev(n.operand) if isinstance(n.op, ast.USub) else ev(n.operand)
        raise FitError(f"cannot read the value '{expr}'")
    return ev(tree)


def subckts(text):
    """{name: {"ports": [...], "lines": [[tokens], ...]}} of a netlist's subcircuits: lines
    joined over '+', comments (*, $, ;) dropped, lower-case."""
    joined = []
    for line in text.splitlines():
        body = re.split(r"\s\$|;|^\$", line, maxsplit=1)[0].rstrip()
        if not body.strip() or body.lstrip().startswith("*"):
            continue
        if body.lstrip().startswith("+") and joined:
            joined[-1] += " " + body.lstrip()[1:]
        else:
            joined.append(body.strip())
    out, cur = {}, None
    for line in joined:
        tok = line.lower().split()
        if tok[0] == ".subckt":
            cur = tok[1]
            out[cur] = {"ports": tok[2:], "lines": []}
        elif tok[0] == ".ends":
            cur = None
        elif cur is not None:
            out[cur]["lines"].append(tok)
    return out


def cell_text(name):
    path = os.path.join(spice.ROOT, "cells", name + ".sp")
    if not os.path.isfile(path):
        raise FitError(f"cells/{name}.sp is missing")
    with open(path) as f:
        return f.read()


def cell(name, file=None):
    """Subcircuit `name` of cells/<file or name>.sp."""
    subs = subckts(cell_text(file or name))
    if name not in subs:
        raise FitError(f"cells/{file or name}.sp holds no subcircuit '{name}'")
    return subs[name]


def devices(sub):
    """BSIM-CMG instances of a subcircuit: (name, [d, g, s, b], tokens after the nodes)."""
    return [(t[0], t[1:5], t[5:]) for t in sub["lines"] if t[0].startswith("n")]


def filter_values(corner):
    """R2, C1, C2 and C3 (the ideal parts) of cells/lf.sp at the corner's rscale and cscale."""
    c = spice.corner_values(corner)
    sub = cell("lf")
    params = {"rscale": c["rscale"], "cscale": c["cscale"]}
    got = {}
    for tok in sub["lines"]:
        if tok[0] in ("r2", "c1", "c2", "c3"):
            if len(tok) < 4:
                raise FitError(f"cells/lf.sp: the line of {tok[0].upper()} is garbled")
            got[tok[0]] = value(tok[3], params)
    miss = [k.upper() for k in ("r2", "c1", "c2", "c3") if k not in got]
    if miss:
        raise FitError(f"cells/lf.sp has no {', '.join(miss)}")
    for k, v in got.items():
        if not (math.isfinite(v) and v > 0):
            raise FitError(f"cells/lf.sp: {k.upper()} = {v}")
    return got


# ============================================================ readings
def dc_currents(vf, i_src, kind):
    """Pump output current at each vf of a DC sweep, positive in the fit's sense.

    i_src is ngspice's i() of the source that holds vf: the current INTO its positive terminal,
    i.e. the current that the pump sends into vf. kind "up": UP pushes current into the
    filter, returned as +i_src; "dn": DN pulls it out, returned as -i_src. Each must be > 0."""
    vf = meas._vector(vf, "dc_currents: vf", 2)
    i = meas._vector(i_src, "dc_currents: current", 2)
    if vf.size != i.size:
        raise FitError(f"dc_currents: {vf.size} voltages but {i.size} currents")
    if np.any(np.diff(vf) <= 0):
        raise FitError("dc_currents: the sweep's voltages must rise")
    if kind not in ("up", "dn"):
        raise FitError(f"dc_currents: kind must be 'up' or 'dn', not {kind!r}")
    out = i if kind == "up" else -i
    if np.any(out <= 0):
        k = int(np.flatnonzero(out <= 0)[0])
        raise FitError(f"dc_currents: the {kind.upper()} current at vf = {vf[k]:.3f} V is "
                       f"{out[k]:.3e} A: not flowing the way {kind.upper()} flows")
    return out


def pulse_width(t, v, level, after):
    """Width of the first high pulse of v that rises through `level` after time `after`:
    its falling crossing minus its rising crossing."""
    r = meas.crossings(t, v, level, "rise")
    f = meas.crossings(t, v, level, "fall")
    r = r[r > after]
    if r.size == 0:
        raise FitError(f"pulse_width: no rising crossing of {level:.3f} V after {after:.3e} s")
    f = f[f > r[0]]
    if f.size == 0:
        raise FitError(f"pulse_width: the pulse rising at {r[0]:.4e} s never falls")
    return float(f[0] - r[0]), float(r[0])


def time_average(t, y, a, b):
    """Mean of y over [a, b] by the trapezoidal rule on the run's own (uneven) time grid."""
    t, y = meas._series(t, y, "time_average")
    if not (t[0] - 1e-18 <= a < b <= t[-1] + 1e-18):
        raise FitError(f"time_average: [{a:.4e}, {b:.4e}] s lies outside the data")
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.sum(np.diff(tt) * (yy[1:] + yy[:-1]) / 2) / (b - a))


def integral(t, y, a, b):
    """Integral of y over [a, b] (trapezoidal, the run's own grid)."""
    return time_average(t, y, a, b) * (b - a)


def net_charge(t, i, t_edge, pre=2e-9, guard=0.1e-9, window=8e-9):
    """Net charge that an event at t_edge puts through a held node.

    i is the current into the node's source in the fit's sense (positive into the filter).
    The current before the event (mean over [t_edge - pre, t_edge - guard]) is the node's
    standing leakage; the charge is the integral of (i - that leakage) over
    [t_edge - guard, t_edge + window]. Returns (charge, leakage before, mean current over the
    window's last nanosecond)."""
    t, i = meas._series(t, i, "net_charge")
    a, b = t_edge - guard, t_edge + window
    if t_edge - pre < t[0] or b > t[-1] + 1e-15:
        raise FitError(f"net_charge: the run [{t[0]:.3e}, {t[-1]:.3e}] s does not hold the "
                       f"event's window [{t_edge - pre:.3e}, {b:.3e}] s")
    i0 = time_average(t, i, t_edge - pre, a)
    q = integral(t, i, a, b) - i0 * (b - a)
    i_end = time_average(t, i, b - 1e-9, b)
    return q, i0, i_end


def level_frequency(edges, t_open, t_close, need=2, skip=0):
    """Frequency of a level from its rising edges in (t_open, t_close], the first `skip` of
    them left out: (n - 1) / (last - first) over the rest. Fewer than `need` edges in all (the
    skipped ones counted) raise."""
    e = np.asarray(edges, dtype=float)
    e = e[(e > t_open) & (e <= t_close)]
    if e.size < max(need, 2 + skip):
        raise FitError(f"window ({t_open:.4e}, {t_close:.4e}] s holds {e.size} rising edges, "
                       f"at least {max(need, 2 + skip)} needed")
    e = e[skip:]
    return meas.frequency(e), float(e[0]), float(e[-1])


def pick_band(f_hold, n=N_DIV, f_ref=F_REF, w=search.W):
    """The band that the controller's search keeps at the hold (mirquad.search.pick_band: from
    the MSB, keep a bit if its count is at most W, then band b+1 if its count is nearer W).
    f_hold: the frequency of each band 0..7 at the hold (a mapping or a sequence)."""
    f = {int(b): float(v) for b, v in (f_hold.items() if hasattr(f_hold, "items")
                                       else enumerate(f_hold))}
    if sorted(f) != list(range(8)):
        raise FitError("pick_band needs the frequency of each of the bands 0..7 at the hold")
    return search.pick_band(lambda b: f[b], n, f_ref, w)


def slope_at(points, f_target):
    """d f / d v at the frequency f_target of a rising curve [(v, f), ...]: the parabola
    through the point nearest f_target and its two neighbours (the two-point slope at an end
    of the curve), differentiated where it reaches f_target."""
    p = sorted((float(v), float(f)) for v, f in points)
    if len(p) < 2:
        raise FitError("slope_at needs at least two points")
    v = np.array([a for a, _ in p])
    f = np.array([b for _, b in p])
    if np.any(np.diff(v) <= 0) or np.any(np.diff(f) <= 0):
        raise FitError("slope_at: the curve must rise with v, without repeated points")
    if not f[0] <= f_target <= f[-1]:
        raise FitError(f"slope_at: {f_target:.4e} Hz lies outside the curve "
                       f"({f[0]:.4e} to {f[-1]:.4e} Hz)")
    if len(p) == 2:
        return float((f[1] - f[0]) / (v[1] - v[0]))
    k = int(np.argmin(np.abs(f - f_target)))
    k = min(max(k, 1), len(p) - 2)
    vv, ff = v[k - 1:k + 2], f[k - 1:k + 2]
    a, b, c = np.polyfit(vv - vv[1], ff, 2)
    # root of a x^2 + b x + c = f_target nearest x = 0
    if abs(a) < 1e-30:
        x = (f_target - c) / b
    else:
        disc = b * b - 4 * a * (c - f_target)
        if disc < 0:
            raise FitError("slope_at: the parabola does not reach the target")
        roots = [(-b + s * math.sqrt(disc)) / (2 * a) for s in (1, -1)]
        x = min(roots, key=abs)
    s = 2 * a * x + b
    if not s > 0:
        raise FitError(f"slope_at: slope {s:.4e} at {f_target:.4e} Hz is not positive")
    return float(s)


def trace_back(t_end, chain, t_limit):
    """Walk a chain of crossing-time lists backwards from an edge at t_end.

    chain: [(name, crossing times), ...] in path order (first the tap, last the node before the
    edge). For each node from the last, the latest crossing before the one after it is taken.
    A hop longer than t_limit (the input period of the fastest stage) raises: the crossing
    that caused the edge is then not in the data. Returns [(name, time), ...] in path order."""
    out = []
    t_next = float(t_end)
    for name, times in reversed(chain):
        c = np.asarray(times, dtype=float)
        c = c[c < t_next]
        if c.size == 0:
            raise FitError(f"trace_back: no crossing of {name} before {t_next:.4e} s")
        if t_next - c[-1] > t_limit:
            raise FitError(f"trace_back: {name} crosses {(t_next - c[-1]) * 1e12:.1f} ps before "
                           f"the stage after it, more than {t_limit * 1e12:.1f} ps")
        out.append((name, float(c[-1])))
        t_next = c[-1]
    return list(reversed(out))


def noise_current(sv_out, r_pin=R_PIN):
    """Noise current density (A^2/Hz, one-sided) into a node pinned by a noiseless r_pin to an
    ideal source, from ngspice's output noise density there (V/sqrt(Hz))."""
    s = meas._vector(np.atleast_1d(sv_out), "noise_current", 1)
    if np.any(s < 0) or not r_pin > 0:
        raise FitError("noise_current: a negative density or pin resistance")
    return (s / r_pin) ** 2


def edge_jitter(s_i, tau, i_edge):
    """rms time shift of one edge from white noise current s_i (A^2/Hz, one-sided) that the
    node integrates for tau seconds while the stage drives it with current i_edge:
    sigma_t = sqrt(s_i tau / 2) / |i_edge| (the charge's variance is s_i/2 per second)."""
    if not (s_i >= 0 and tau > 0 and i_edge != 0 and math.isfinite(s_i * tau * i_edge)):
        raise FitError(f"edge_jitter: s_i {s_i}, tau {tau}, current {i_edge}")
    return math.sqrt(s_i * tau / 2.0) / abs(i_edge)


# ============================================================ stage extraction for noise
RAILS = ("vdd", "vss", "0")


def stage(sub, out):
    """The devices of a subcircuit that drive node `out`: those with a drain or source on it,
    and, through stack nodes (a node that is no port and no device's gate), the devices behind
    them. Returns (devices, free nodes, held nodes): held nodes are the others that the
    devices touch (gates, ports, rails), whose voltages a frozen copy takes from the run."""
    devs = devices(sub)
    gates = {d[1][1] for d in devs}
    ports = set(sub["ports"])
    if not any(out in (n[0], n[2]) for _, n, _ in devs):
        raise FitError(f"no device drives node '{out}'")
    chosen, free, todo = [], set(), [out]
    seen = {out}
    while todo:
        node = todo.pop()
        for d in devs:
            if d in chosen:
                continue
            if node in (d[1][0], d[1][2]):
                chosen.append(d)
                for n in (d[1][0], d[1][2]):
                    if (n not in seen and n not in ports and n not in gates and
                            n not in RAILS):
                        seen.add(n)
                        free.add(n)
                        todo.append(n)
    held = sorted({n for _, nodes, _ in chosen for n in nodes} - free - {out})
    return chosen, sorted(free), held


def top_name(path, node):
    """ngspice's name of a subcircuit node seen from the top: path is
    [(instance, {port: node of the level above}), ...] from the top down."""
    n = node
    for depth in range(len(path) - 1, -1, -1):
        inst, ports = path[depth]
        if n in ports:
            n = ports[n]
            continue
        return ".".join([p[0] for p in path[:depth + 1]] + [n])
    return n


# ============================================================ the pump
def _bits(prefix, code, nbits, vdd_expr="{vdd}"):
    """Static VDD-level bits through R_BIT from ideal levels (a real source impedance, R19)."""
    out = []
    for k in range(nbits):
        lvl = vdd_expr if (code >> k) & 1 else "0"
        out += [f"V{prefix}{k} {prefix}{k}_s 0 dc {lvl}",
                f"R{prefix}{k} {prefix}{k}_s {prefix}{k} {R_BIT}"]
    return out


def _level(name, node, lvl):
    return [f"V{name} {node}_s 0 dc {lvl}", f"R{name} {node}_s {node} {R_BIT}"]


def _glue_inverter():
    """The top level's glue inverter cp_en -> pfd_rst, copied from cells/mirquad.sp (pllcore)."""
    top = cell("pllcore", "mirquad")
    lines = []
    for name, nodes, rest in devices(top):
        if "pfd_rst" in (nodes[0], nodes[2]):
            m = {"vss": "0"}
            lines.append(" ".join([name + "_glue"] + [m.get(n, n) for n in nodes] + rest))
    if len(lines) < 2:
        raise FitError("cells/mirquad.sp: no inverter drives pfd_rst in pllcore")
    return lines


def pump_enable_net():
    """The net on the pump's enable port in pllcore (cells/mirquad.sp): en (the bias's enable,
    on from power-up) or cp_en (the loop's close); the fit's decks wire it the same way."""
    top = cell("pllcore", "mirquad")
    for t in top["lines"]:
        if t[0] == "xcp":
            if len(t) < 6 or t[5] not in ("en", "cp_en"):
                raise FitError(f"cells/mirquad.sp: pllcore's pump enable is on "
                               f"{t[5] if len(t) > 5 else 'nothing'}, not en or cp_en")
            return t[5]
    raise FitError("cells/mirquad.sp: pllcore has no pump Xcp")


def _pump_lines(code, out_node="out"):
    en = pump_enable_net()
    lines = ["Xbias en iref_cp iref_ldo iref_dcd ibuf vdd 0 bias",
             "Cw_icp iref_cp 0 {cw*cscale}", "Cw_ildo iref_ldo 0 {cw*cscale}",
             "Cw_idcd iref_dcd 0 {cw*cscale}",
             f"Xcp up upb dn dnb {en} icp0 icp1 icp2 icp3 iref_cp {out_node} vdd 0 cp"]
    for n in ("up", "upb", "dn", "dnb"):
        lines.append(f"Cw_{n} {n} 0 {{cw*cscale}}")
    lines += _level("en", "en", "{vdd}")
    lines += _bits("icp", code, 4)
    return lines


def cp(corner, code, workdir, noise=True, wires=None):
    """The pump at one code, with its bias block (cells/bias.sp gives iref_cp).

    Deck 1 (static, dc.sp): up, upb, dn, dnb and cp_en as static levels through R_BIT; vf
    held by an ideal source through a noiseless R_PIN. DC sweeps of vf over VF_SWEEP with UP
    alone and DN alone give i_up and i_dn (positive: UP into the filter, DN out of it); with
    both on and vf at VDD/2, .noise of v(out) / R_PIN gives the output noise current density,
    read at NOISE_F_CP (no KLU: it breaks .noise). An operating point is solved first: the
    noise analysis's own one did not converge with both sources on.
    Deck 2 (enable.sp): the pump driven by the PFD as in the top level (pfd_rst from cp_en by
    the top level's glue inverter, the pump's enable on the net pllcore gives it:
    pump_enable_net; ref and div held low through R_BIT, so the PFD stays cleared), vf held
    at VDD/2 through a 0 V meter, cp_en raised by a kit inverter 2 ns into the run: q_enable
    is the net charge into vf from 0.1 ns before the edge to 8 ns (two reference cycles)
    after it, less the standing leakage before it (net_charge).
    Returns the fit's cp dict (i_noise only when noise is true) and a details dict."""
    t0 = time.time()
    if not isinstance(code, int) or not 0 <= code <= 15:
        raise FitError(f"cp: code must be 0..15, not {code!r}")
    vdd = _vdd(corner)
    wd = os.path.abspath(os.path.join(workdir, "cp"))
    os.makedirs(wd, exist_ok=True)
    lo, hi, st = VF_SWEEP
    n_pts = int(round((hi - lo) / st)) + 1
    grid = [round(lo + k * st, 6) for k in range(n_pts)]
    # ---- deck 1: DC sweeps and noise
    body = ["* pump with its bias block: static inputs, vf pinned", "Vvdd vdd 0 {vdd}"]
    body += _pump_lines(code)
    body += _level("cpen", "cp_en", "{vdd}")
    for n in ("up", "upb", "dn", "dnb"):
        body += _level(n, n, "0")
    body += [f"Rpin out vf {R_PIN} noisy=0", f"Vvf vf 0 dc {vdd / 2:.6g}",
             "Cw_out out 0 {cw*wgate*cscale}",
             "* input of the noise analysis (its output is v(out) alone)",
             "Vnref nref 0 dc 0 ac 1", "Rnref nref 0 1k"]
    ctl = [".control", "set filetype=binary"]
    for kind, lv in (("up", (vdd, 0, 0, vdd)), ("dn", (0, vdd, vdd, 0))):
        ctl += [f"alter Vup dc={lv[0]:.6g}", f"alter Vupb dc={lv[1]:.6g}",
                f"alter Vdn dc={lv[2]:.6g}", f"alter Vdnb dc={lv[3]:.6g}",
                f"dc Vvf {lo:.4g} {hi + st / 2:.4g} {st:.4g}",
                f"write {kind}.raw v(vf) i(vvf)"]
    if noise:
        ctl += [f"alter Vup dc={vdd:.6g}", "alter Vupb dc=0", f"alter Vdn dc={vdd:.6g}",
                "alter Vdnb dc=0", f"alter Vvf dc={vdd / 2:.6g}",
                "op", "noise v(out) Vnref dec 10 1e4 1e10", "setplot previous",
                "write noise.raw onoise_spectrum"]
    ctl += [f"echo {spice.SENTINEL}", ".endc"]
    deck = spice.assemble("\n".join(body + ctl), corner, wires, title="fit: pump, static")
    _run(deck, wd, "dc")
    res = {"code": code, "vctrl": grid}
    for kind in ("up", "dn"):
        d = _read(os.path.join(wd, f"{kind}.raw"), ["v(vf)", "i(vvf)"])
        vf = d["v(vf)"]
        if vf.size != len(grid) or np.max(np.abs(vf - np.array(grid))) > 1e-6:
            raise FitError(f"cp: the {kind} sweep ran over {vf.tolist()}, not {grid}")
        res[f"i_{kind}"] = [float(x) for x in dc_currents(vf, d["i(vvf)"], kind)]
    det = {}
    if noise:
        d = _read(os.path.join(wd, "noise.raw"))
        f = d.get("frequency")
        sv = d.get("onoise_spectrum")
        if f is None or sv is None:
            raise FitError("cp: noise.raw holds no frequency or onoise_spectrum")
        si = noise_current(sv)
        res["i_noise"] = float(np.exp(np.interp(math.log(NOISE_F_CP), np.log(f), np.log(si))))
        det["i_noise_100k"] = float(np.exp(np.interp(math.log(1e5), np.log(f), np.log(si))))
        det["i_noise_100m"] = float(np.exp(np.interp(math.log(1e8), np.log(f), np.log(si))))
    # ---- deck 2: enable kick with the PFD as driver
    kit.write(["INVx1_ASAP7_75t_R"], wd)
    t_en = 2e-9
    body = ["* pump driven by the PFD, cp_en raised by a kit inverter", ".include kitcells.sp",
            "Vvdd vdd 0 {vdd}", "Vddb vddb 0 {vdd}"]
    body += _pump_lines(code, "vf")
    body += ["Xpfd ref div pfd_rst up upb dn dnb vdd 0 pfd", "Cw_rst pfd_rst 0 {cw*cscale}",
             "Cw_vf vf 0 {cw*wgate*cscale}"]
    body += _glue_inverter()
    body += _level("ref", "ref", "0") + _level("div", "div", "0")
    body += [f"Vcpen_s cpen_s 0 pwl(0 {{vdd}} {t_en * 1e9 - 0.01:.4f}n {{vdd}} "
             f"{t_en * 1e9 + 0.01:.4f}n 0)",
             "Xd_cpen 0 vddb cpen_s cp_en INVx1_ASAP7_75t_R", "Cw_cpen cp_en 0 {cw*cscale}",
             "Vm vf vfh 0", f"Vvf vfh 0 dc {vdd / 2:.6g}",
             OPTIONS,
             ".control", "set filetype=binary",
             f"tran 1p {t_en * 1e9 + 8.2:.3f}n 0 10p",
             "write enable.raw v(cp_en) v(up) v(dn) i(vm)",
             f"echo {spice.SENTINEL}", ".endc"]
    deck = spice.assemble("\n".join(body), corner, wires, title="fit: pump enable kick")
    _run(deck, wd, "enable")
    d = _read(os.path.join(wd, "enable.raw"), ["v(cp_en)", "v(up)", "v(dn)", "i(vm)"])
    t = d["time"]
    ce = meas.crossings(t, d["v(cp_en)"], vdd / 2, "rise")
    if ce.size != 1:
        raise FitError(f"cp: cp_en crosses VDD/2 upward {ce.size} times, once expected")
    q, i_pre, i_end = net_charge(t, d["i(vm)"], float(ce[0]))
    res["q_enable"] = float(q)
    det.update({"i_leak_off": i_pre, "i_leak_on": i_end,
                "up_max": float(np.max(d["v(up)"][t > ce[0]])),
                "dn_max": float(np.max(d["v(dn)"][t > ce[0]]))})
    _wall("cp", corner, t0)
    det["wall_s"] = time.time() - t0
    return res, det


# ============================================================ the PFD
def pfd(corner, workdir, code=min(cptable.TABLE.values()), wires=None):
    """Reset delay of the PFD loaded by the pump as in the top level (the pump's input gates do
    not depend on its code; the pump with its bias block, cp_en high through R_BIT, vf held at
    VDD/2 through a 0 V meter). ref and div come from sources with 15 ps edges, every 2 ns (the
    PFD is static: its reset path has recovered long before), through kit INVx2 inverters,
    together; the run starts from its operating point. t_reset is the mean width at VDD/2 of
    UP and DN at the second edge pair (the first follows the operating point).
    The largest step is 2 ps: the step rule's 20 ps (200 a 4 ns cycle) stopped the run at the
    first edge ("timestep too small"), and at tt the width read 73.86 / 73.31 / 73.18 /
    73.15 ps at 4 / 2 / 1 / 0.5 ps steps: 2 ps is within 0.2 % of the finest."""
    t0 = time.time()
    vdd = _vdd(corner)
    wd = os.path.abspath(os.path.join(workdir, "pfd"))
    kit.write(["INVx2_ASAP7_75t_R"], wd)
    body = ["* PFD loaded by the pump", ".include kitcells.sp",
            "Vvdd vdd 0 {vdd}", "Vddb vddb 0 {vdd}"]
    body += _pump_lines(code, "vf")
    body += ["Xpfd ref div pfd_rst up upb dn dnb vdd 0 pfd", "Cw_rst pfd_rst 0 {cw*cscale}",
             "Cw_vf vf 0 {cw*wgate*cscale}", "Cw_ref ref 0 {cw*cscale}",
             "Cw_div div 0 {cw*cscale}"]
    body += _glue_inverter()
    body += _level("cpen", "cp_en", "{vdd}")
    for n in ("ref", "div"):
        body += [f"V{n}_s {n}_s 0 pulse({{vdd}} 0 0.5n 15p 15p 985p 2n)",
                 f"Xd_{n} 0 vddb {n}_s {n} INVx2_ASAP7_75t_R"]
    body += ["Vm vf vfh 0", f"Vvf vfh 0 dc {vdd / 2:.6g}", OPTIONS,
             ".control", "set filetype=binary", "tran 0.5p 2.7n 0 2p",
             "write pfd.raw v(ref) v(div) v(up) v(dn)", f"echo {spice.SENTINEL}", ".endc"]
    deck = spice.assemble("\n".join(body), corner, wires, title="fit: PFD reset delay")
    _run(deck, wd, "pfd")
    d = _read(os.path.join(wd, "pfd.raw"), ["v(ref)", "v(div)", "v(up)", "v(dn)"])
    t = d["time"]
    after = 2.4e-9
    w_up, r_up = pulse_width(t, d["v(up)"], vdd / 2, after)
    w_dn, r_dn = pulse_width(t, d["v(dn)"], vdd / 2, after)
    e_ref = meas.crossings(t, d["v(ref)"], vdd / 2, "rise")
    e_div = meas.crossings(t, d["v(div)"], vdd / 2, "rise")
    e_ref, e_div = e_ref[e_ref > after], e_div[e_div > after]
    if e_ref.size == 0 or e_div.size == 0:
        raise FitError("pfd: no reference or divider edge after 2.4 ns")
    skew = float(e_div[0] - e_ref[0])
    if abs(skew) > 2e-12:
        raise FitError(f"pfd: ref and div reach the PFD {skew * 1e12:.2f} ps apart, not "
                       "together (limit 2 ps)")
    if abs(w_up - w_dn) > 0.2 * max(w_up, w_dn):
        raise FitError(f"pfd: UP {w_up * 1e12:.1f} ps and DN {w_dn * 1e12:.1f} ps differ by "
                       "more than 20 %: edges together must give one reset delay")
    _wall("pfd", corner, t0)
    return {"t_reset": 0.5 * (w_up + w_dn)}, {"w_up": w_up, "w_dn": w_dn, "skew": skew,
                                             "wall_s": time.time() - t0}


# ============================================================ the ring, divider and their noise
def _ring_path():
    """The divider path's stages: [(label, cell, local node, path to the cell)], from the
    45-degree buffer to div_clk, and the parsed cells."""
    cells = {"phbuf": cell("phbuf"), "div23": cell("div23"), "div": cell("div")}
    for c, nodes in JITTER_PATH.items():
        names = {n for _, nd, _ in devices(cells[c]) for n in nd} | set(cells[c]["ports"])
        miss = [n for n in nodes if n not in names]
        if miss:
            raise FitError(f"cells/{c}.sp has no node {', '.join(miss)}: the divider path "
                           f"{JITTER_PATH[c]} in mirquad.fit must follow the cell")
    pb = ("xb045", dict(zip(cells["phbuf"]["ports"],
                            ["a1", "a1b", "en", "ibuf", "ph45", "vdd", "0"])))
    dv = ("xdiv", dict(zip(cells["div"]["ports"],
                           ["ph45", "nsel0", "nsel1", "nsel2", "vdd", "div_clk", "vdd", "0"])))
    insts = [t for t in cells["div"]["lines"] if t[0].startswith("x") and t[-1] == "div23"]
    if len(insts) != 3:
        raise FitError(f"cells/div.sp holds {len(insts)} div23 cells, 3 expected")
    # order the cells along the clock: the first is clocked by the chain's input
    by_ck = {t[1]: t for t in insts}
    order, ck = [], cells["div"]["ports"][0]
    for _ in range(3):
        if ck not in by_ck:
            raise FitError("cells/div.sp: the 2/3 cells do not form one clock chain")
        t = by_ck[ck]
        order.append(t)
        ck = t[5]          # ports of div23: ck p modin modout out rst vdd vss
    out = [(f"b045.{n}", "phbuf", n, [pb]) for n in JITTER_PATH["phbuf"]]
    for t in order:
        ports = dict(zip(cells["div23"]["ports"], t[1:-1]))
        for n in JITTER_PATH["div23"]:
            out.append((f"{t[0]}.{n}", "div23", n, [dv, (t[0], ports)]))
    return out, cells


def _ring_body(hold_src, band0, vdd):
    lines = ["* ring group for the fit: ring, eight phase buffers, their next stages",
             ".include kitcells.sp",
             OPTIONS,
             "Vvdd vdd 0 pwl(0 0 0.3n {vdd})", "Vddb vddb 0 pwl(0 0 0.3n {vdd})",
             f"Vvr1 vr1 0 pwl(0 0 0.4n {hold_src:.6f})", "Vvr2 vrs vr1 dc 0",
             f"Rvreg vrs vreg {R_VREG}",
             "Xring band0 band1 band2 ring_rst a0 a1 a2 a3 a0b a1b a2b a3b vreg 0 ring",
             # the buffers' tail bias line (ibuf) at the bias cell's operating point from the
             # first instant (mirquad.biasop)
             "Vibuf ibuf 0 dc {ibuf_op}", "Ven en 0 {vdd}",
             "Xb000 a0 a0b en ibuf ph0 vdd 0 phbufq", "Xb045 a1 a1b en ibuf ph45 vdd 0 phbuf",
             "Xb090 a2 a2b en ibuf ph90 vdd 0 phbufq", "Xb135 a3 a3b en ibuf ph135 vdd 0 phbuf",
             "Xb180 a0b a0 en ibuf ph180 vdd 0 phbufq", "Xb225 a1b a1 en ibuf ph225 vdd 0 phbuf",
             "Xb270 a2b a2 en ibuf ph270 vdd 0 phbufq", "Xb315 a3b a3 en ibuf ph315 vdd 0 phbuf",
             "Xdiv ph45 nsel0 nsel1 nsel2 vdd div_clk vdd 0 div",
             "Xdcc ph225 trim0 trim1 trim2 trim3 trim4 trim5 trim6 ckd vdd 0 dcc",
             "Xob ckd ck_wr vdd 0 outbuf",
             "Xdcc_dummy ph135 trim0 trim1 trim2 trim3 trim4 trim5 trim6 ckd_dummy vdd 0 dcc",
             "Xdiv_dummy ph315 0 vdd mod_dummy div23_out_dummy 0 vdd 0 div23",
             "* div_clk: 3 fF for the PFD's div input and the controller's counter",
             "Cdiv div_clk 0 {3f*cscale}",
             "Cw_vreg vreg 0 {cw*cscale}"]
    for n in ("ph45", "ph135", "ph225", "ph315", "ckd", "ckd_dummy", "div23_out_dummy",
              "mod_dummy", "div_clk"):
        lines.append(f"Cw_{n} {n} 0 {{cw*cscale}}")
    for p in ("ph0", "ph90", "ph180", "ph270"):
        lines += [f"Cl_{p} {p} 0 {{5f*cscale}}", f"Xl_{p} 0 vddb {p} nc_{p} BUFx2_ASAP7_75t_R"]
    lines += ["Cl_ckwr ck_wr 0 {10f*cscale}", "Xl_ckwr 0 vddb ck_wr nc_ckwr BUFx4_ASAP7_75t_R"]
    # band bits: DC levels (altered during the run) through R_BIT
    for k in range(3):
        lv = vdd if (band0 >> k) & 1 else 0.0
        lines += [f"Vb{k} b{k}s 0 dc {lv:.6g}", f"Rb{k} b{k}s band{k} {R_BIT}"]
    lines += [f"Vrst rsts 0 pwl(0 0 0.3n {{vdd}} {RST_NS}n {{vdd}} {RST_NS + 0.02}n 0)",
              f"Rrst rsts ring_rst {R_BIT}"]
    nsel = N_DIV - 8
    for k in range(3):
        lvl = "pwl(0 0 0.3n {vdd})" if (nsel >> k) & 1 else "dc 0"
        lines += [f"Vn{k} n{k}s 0 {lvl}", f"Rn{k} n{k}s nsel{k} {R_BIT}"]
    for k in range(7):
        lvl = "pwl(0 0 0.3n {vdd})" if (64 >> k) & 1 else "dc 0"
        lines += [f"Vt{k} t{k}s 0 {lvl}", f"Rt{k} t{k}s trim{k} {R_BIT}"]
    return lines


def _count(var, node, level, tvar):
    """nutmeg lines: var = number of rising crossings of node through level after time tvar."""
    return ["let qn = length(time)", f"let qs = v({node}) gt {level:.6g}",
            "let qa = qs[1,qn-1]", "let qb = qs[0,qn-2]", "let qt = time[1,qn-1]",
            f"let {var} = mean((qa gt qb) and (qt gt {tvar}))*length(qa)"]


def _advance(dt_ns):
    return [f"let qtn = time[length(time)-1] + {dt_ns}e-9", "delete all",
            "stop when time > $&qtn", "resume"]


def _wait_edges(label, node, level, tvar, need):
    """nutmeg lines: run on in chunks until `need` rising edges of node follow time tvar."""
    return (["let qg = 0"] + _count("qne", node, level, tvar) +
            [f"while qne lt {need}",
             f"  if qg ge {CHUNKS_MAX}",
             f"    echo MQR fail {label}: fewer than {need} rising edges of {node} in "
             f"{CHUNKS_MAX * CHUNK_NS:.1f} ns (a stopped or very slow ring)",
             "    quit", "  end", "  let qg = qg + 1"] +
            ["  " + l for l in _advance(CHUNK_NS)] +
            ["  " + l for l in _count("qne", node, level, tvar)] + ["end"])


def _switch(label):
    """nutmeg lines: note the switch time of a level."""
    return ["let tsw = time[length(time)-1]", f"echo MQR level {label} $&tsw"]


def ring(corner, hold_vreg, workdir, vreg_window, wires=None):
    """f(band, vreg) of the ring, the band that the search picks for N = 12, the divider's
    delay and jitter, and the ring's supply current at 3.0 GHz: one transient, one start-up.

    The deck (ring.sp): the ring with its eight phase buffers and their next stages as in the
    top level (the 45-degree buffer drives the divider chain at N = 12, the 225-degree one the
    corrector and the output buffer with ck_wr's 10 fF and kit BUFx4, the 135 and 315-degree
    ones the copies of those inputs, the quadrature outputs 5 fF and a kit BUFx2 each; div_clk
    3 fF). vreg comes from an ideal source through R_VREG (a block deck: the regulator is fitted
    apart); the curves take the mean vreg measured at the ring's pin. Band bits, rst, the
    divider's program and the corrector's trim are DC or PWL levels through R_BIT. All nodes
    start at 0 (the divider has no DC operating point): VDD ramps in 0.3 ns, vreg in 0.4 ns,
    rst is held until RST_NS (R7). The largest step is 1/(50 F_TOP); when a level runs faster
    than F_TOP, the part runs once more with the step of 1.05 times that level's frequency.
    The run is steered by its control block (stop, alter, resume), which waits at each level
    until ph0 shows EDGES_NEED rising edges after its switch (the first period is left out):
      A  every band at hold_vreg, in Gray order from band 0;
      B  the band that the search picks (pick_band, computed in the control block from A's
         frequencies and checked here against the same rule on the whole windows), at
         B_POINTS levels over vreg_window (a level within B_SKIP of the hold is left out:
         A has it);
      C  that band at the vreg of 3.0 GHz (interpolated in the control block from A and B),
         until div_clk rises DIV_AFTER_NS after the step.
    From C: the divider's delay, from the crossing of the 45-degree tap pair (a1 over a1b) to
    div_clk's rising edge, found by walking the path's crossings back from that edge; the
    ring's supply current (mean over C's whole periods); and the divider's jitter (div_jitter).
    Returns (ring dict of the fit without pn_f/pn_sphi, div dict, details)."""
    t0 = time.time()
    vdd = _vdd(corner)
    lo, hi = (float(x) for x in vreg_window)
    if not (0 < lo < hold_vreg < hi < vdd):
        raise FitError(f"ring: the hold's vreg {hold_vreg:.4f} V must lie inside the window's "
                       f"vreg {lo:.4f} to {hi:.4f} V, within 0 to VDD")
    wd = os.path.abspath(os.path.join(workdir, "ring"))
    kit.write(["BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"], wd)
    path, cells = _ring_path()
    # vectors: the measured nodes and every node that the frozen stages hold
    stages = []
    vec = {"v(ph0)", "v(vreg)", "i(vvr2)", "v(div_clk)", "v(a1)", "v(a1b)", "v(ph45)"}
    for label, cname, node, p in path:
        devs, free, held = stage(cells[cname], node)
        stages.append((label, cname, node, p, devs, free, held))
        vec.add(f"v({top_name(p, node)})")
        for n in held:
            if n not in ("vss", "0"):
                vec.add(f"v({top_name(p, n)})")
    vec = sorted(vec)
    levels_b = [lo + (hi - lo) * k / (B_POINTS - 1) for k in range(B_POINTS)]
    levels_b = [v for v in levels_b if abs(v - hold_vreg) > B_SKIP]
    table_v = sorted(levels_b + [hold_vreg])
    j_hold = table_v.index(hold_vreg)
    vh = vdd / 2
    f_top = F_TOP
    for attempt in (1, 2):
        tmax = 1.0 / (50 * f_top)
        deck = _ring_deck(corner, hold_vreg, vdd, vh, vec, levels_b, table_v, j_hold, tmax,
                          wires)
        out = _run(deck, wd, "ring", timeout=7200)
        d = _read(os.path.join(wd, "ring.raw"), vec)
        names = [(label, f"v({top_name(p, node)})") for label, _, node, p in path]
        try:
            res, div, det = ring_readings(d, out, vdd, names, tmax)
            break
        except StepError as e:
            if attempt == 2:
                raise
            f_top = 1.05 * e.f_max
            _log(f"ring at {corner}: {e}; running again with the step of "
                 f"{f_top / 1e9:.3f} GHz")
    div_j, jdet = div_jitter(corner, d, det["path_times"], stages, vdd, workdir, wires)
    div["jitter"] = div_j
    det["jitter_stages"] = jdet
    det["wall_s"] = time.time() - t0
    _wall("ring", corner, t0)
    return res, div, det


def _ring_deck(corner, hold_vreg, vdd, vh, vec, levels_b, table_v, j_hold, tmax, wires):
    """The ring part's deck and control block (see ring())."""
    body = _ring_body(hold_vreg, GRAY[0], vdd)
    c = [".control", "set filetype=binary", "save " + " ".join(vec),
         "let fa = vector(8)", f"let fb = vector({len(table_v)})",
         f"let vt = vector({len(table_v)})"]
    c += [f"let vt[{j}] = {v:.6f}" for j, v in enumerate(table_v)]
    c += [f"stop when time > {START_NS}n", f"tran {tmax:.4g} 400n 0 {tmax:.4g} uic",
          f"let tsw = {START_NS}e-9", f"echo MQR level A{GRAY[0]} $&tsw"]

    def window_f(var):
        return (["let qe1 = 0", "let qe2 = 0",
                 f"meas tran qe1 when v(ph0)={vh:.6g} rise={EDGES_NEED - 1} from=$&tsw",
                 f"meas tran qe2 when v(ph0)={vh:.6g} rise={EDGES_NEED} from=$&tsw",
                 "let " + var + " = 1/(qe2 - qe1)"])
    # phase A
    prev = GRAY[0]
    for i, b in enumerate(GRAY):
        if i:
            for k in range(3):
                if ((prev >> k) & 1) != ((b >> k) & 1):
                    c.append(f"alter Vb{k} dc={vdd if (b >> k) & 1 else 0:.6g}")
            c += _switch(f"A{b}")
        c += _wait_edges(f"band {b} at the hold", "ph0", vh, "tsw", EDGES_NEED)
        c += window_f(f"fa[{b}]")
        prev = b
    # the search (pick_band) on A's frequencies
    c += [f"let ca = floor({search.W}*fa/({N_DIV}*{F_REF:.6g}) + 1e-9)", "let code = 0"]
    for bit in (2, 1, 0):
        c += [f"let tr = code + {1 << bit}", f"if ca[tr] le {search.W}", "  let code = tr",
              "end"]
    c += ["if code lt 7", "  let cn = code + 1", f"  let d0 = abs(ca[code] - {search.W})",
          f"  let d1 = abs(ca[cn] - {search.W})", "  if d1 lt d0", "    let code = cn",
          "  end", "end", "echo MQR pick $&code",
          "let bb0 = code - 2*floor(code/2)", "let bb1 = floor(code/2) - 2*floor(code/4)",
          "let bb2 = floor(code/4)",
          f"let vb0 = bb0*{vdd:.6g}", f"let vb1 = bb1*{vdd:.6g}", f"let vb2 = bb2*{vdd:.6g}",
          "alter Vb0 dc=$&vb0", "alter Vb1 dc=$&vb1", "alter Vb2 dc=$&vb2",
          f"let fb[{j_hold}] = fa[code]"]
    # phase B (its first level also carries the band switch)
    for v in levels_b:
        j = table_v.index(v)
        c += [f"alter Vvr2 dc={v - hold_vreg:.6f}"]
        c += _switch(f"B{j}")
        c += _wait_edges(f"level {v:.4f} V", "ph0", vh, "tsw", EDGES_NEED)
        c += window_f(f"fb[{j}]")
    # phase C: the vreg of 3.0 GHz, interpolated on the table
    c += ["let v3 = -1", "let j = 0", f"while j lt {len(table_v) - 1}", "  let jn = j + 1",
          "  if v3 lt 0", f"    if fb[j] le {F_OUT:.6g}", f"      if fb[jn] ge {F_OUT:.6g}",
          f"        let v3 = vt[j] + ({F_OUT:.6g} - fb[j])*(vt[jn] - vt[j])/(fb[jn] - fb[j])",
          "      end", "    end", "  end", "  let j = j + 1", "end",
          "if v3 lt 0",
          "  echo MQR fail the picked band does not reach 3.0 GHz over the window's vreg",
          "  quit", "end", "echo MQR v3g $&v3", f"let dv3 = v3 - {hold_vreg:.6f}",
          "alter Vvr2 dc=$&dv3"]
    c += _switch("C")
    c += [f"let td = tsw + {DIV_AFTER_NS}e-9"]
    c += _advance(DIV_AFTER_NS)
    c += _wait_edges("div_clk at 3.0 GHz", "div_clk", vh, "td", 1)
    c += _advance(0.1)
    c += ["write ring.raw " + " ".join(vec), f"echo {spice.SENTINEL}", ".endc"]
    return spice.assemble("\n".join(body + c), corner, wires, title="fit: ring group")


def parse_marks(stdout):
    """The control block's marks: [(label, t_switch)], the band it picked, the vreg of
    3.0 GHz it set."""
    levels, pick, v3 = [], None, None
    for line in stdout.splitlines():
        tok = line.split()
        if len(tok) >= 4 and tok[:2] == ["MQR", "level"]:
            levels.append((tok[2], float(tok[3])))
        elif len(tok) >= 3 and tok[:2] == ["MQR", "pick"]:
            pick = int(round(float(tok[2])))
        elif len(tok) >= 3 and tok[:2] == ["MQR", "v3g"]:
            v3 = float(tok[2])
    if not levels or pick is None or v3 is None:
        raise FitError("ring: the run's output lacks its level, pick or 3.0 GHz marks")
    return levels, pick, v3


def ring_readings(d, stdout, vdd, path_names, tmax):
    """The ring part's figures from its rawfile and its control block's marks. path_names:
    [(label, vector)] of the divider path's nodes after the tap, the last one div_clk."""
    levels, pick_nut, v3 = parse_marks(stdout)
    t = d["time"]
    edges = meas.crossings(t, d["v(ph0)"], vdd / 2, "rise")
    t_end = float(t[-1])
    rows = []
    for i, (label, tsw) in enumerate(levels):
        t_next = levels[i + 1][1] if i + 1 < len(levels) else t_end
        f, e0, e1 = level_frequency(edges, tsw, t_next, EDGES_NEED, skip=1)
        v = time_average(t, d["v(vreg)"], e0, e1)
        rows.append((label, tsw, t_next, f, v, e0, e1))
    if len(rows) < len(GRAY) + 2:
        raise FitError(f"ring: {len(rows)} levels in the run, at least {len(GRAY) + 2} expected")
    f_hold = {int(r[0][1:]): r[3] for r in rows[:len(GRAY)]}
    v_hold = {int(r[0][1:]): r[4] for r in rows[:len(GRAY)]}
    if sorted(f_hold) != list(range(8)):
        raise FitError(f"ring: phase A ran bands {sorted(f_hold)}, not 0..7")
    b = pick_band(f_hold)
    if b != pick_nut:
        raise FitError(f"ring: the run's control block picked band {pick_nut}, the search's "
                       f"rule on the whole windows gives {b}")
    f_max = max(r[3] for r in rows)
    if f_max > 1.0 / (50 * tmax) * (1 + 1e-9):
        raise StepError(f"ring: a level ran at {f_max / 1e9:.3f} GHz, above the "
                        f"{1 / (50 * tmax) / 1e9:.3f} GHz of its step: fewer than 50 points a "
                        "cycle", f_max)
    curves = {str(k): [[v_hold[k], f_hold[k]]] for k in range(8)}
    pts = [(v_hold[b], f_hold[b])] + [(r[4], r[3]) for r in rows[len(GRAY):]]
    pts.sort()
    if any(p1[0] <= p0[0] or p1[1] <= p0[1] for p0, p1 in zip(pts, pts[1:])):
        raise FitError(f"ring: band {b} does not rise with vreg: {pts}")
    curves[str(b)] = [[v, f] for v, f in pts]
    rc = rows[-1]
    if rc[0] != "C":
        raise FitError("ring: the run's last level is not the 3.0 GHz one")
    if abs(rc[3] / F_OUT - 1) > F_C_TOL:
        raise FitError(f"ring: the 3.0 GHz level ran at {rc[3] / 1e9:.4f} GHz "
                       f"(more than {F_C_TOL * 100:.0f} % off)")
    kv = slope_at(pts, F_OUT)
    i_ring = -time_average(t, d["i(vvr2)"], rc[5], rc[6])
    if not i_ring > 0:
        raise FitError(f"ring: supply current {i_ring} A at 3.0 GHz is not positive")
    # divider delay: div_clk's first rise DIV_AFTER_NS after C's step, walked back
    dc = meas.crossings(t, d["v(div_clk)"], vdd / 2, "rise")
    dc = dc[dc > rc[1] + DIV_AFTER_NS * 1e-9]
    if dc.size == 0:
        raise FitError("ring: div_clk did not rise in the 3.0 GHz level")
    t_d = float(dc[0])
    period = 1.0 / rc[3]
    if not path_names or path_names[-1][1] != "v(div_clk)":
        raise FitError("ring: the divider path must end at div_clk")
    chain = [("tap", tap_crossings(t, d["v(a1)"] - d["v(a1b)"]))]
    for name, vname in path_names[:-1]:
        chain.append((name, all_crossings(t, d[vname], vdd / 2)))
    walked = trace_back(t_d, chain, period) + [(path_names[-1][0], t_d)]
    tap_t = walked[0][1]
    if np.interp(tap_t + 1e-13, t, d["v(a1)"] - d["v(a1b)"]) <= 0:
        raise FitError("ring: the tap pair's crossing before div_clk's edge is a falling one")
    delay = t_d - tap_t
    if not (i_ring > 0 and rc[4] > 0):
        raise FitError(f"ring: supply current {i_ring!r} A at vreg {rc[4]!r} V at 3.0 GHz")
    # the ring group's load on the regulator at 3.0 GHz, as a resistor (the loop decks' stand-in
    # for the ring where the ring is behavioural)
    res = {"band": b, "curves": curves, "kvreg": kv, "r_load": rc[4] / i_ring}
    det = {"f_hold": f_hold, "v_hold_meas": v_hold, "i_supply": i_ring, "f_c": rc[3],
           "vreg_c": rc[4], "v3_src": v3, "path_times": walked,
           "levels": [(r[0], r[1], r[3], r[4]) for r in rows], "f_max": f_max,
           "tmax": tmax}
    return res, {"delay": delay}, det


def all_crossings(t, v, level):
    """Every crossing of level, rising or falling, in time order."""
    c = np.concatenate([meas.crossings(t, v, level, "rise"),
                        meas.crossings(t, v, level, "fall")])
    return np.sort(c)


def tap_crossings(t, diff):
    return all_crossings(t, diff, 0.0)


def div_jitter(corner, d, walked, stages, vdd, workdir, wires):
    """rms jitter of the divider's edge from the devices' white noise, stage by stage.

    Each stage on the path (the 45-degree buffer's three, and y1, z1, q1b, out of each 2/3
    cell) is copied frozen at the instant its node crosses VDD/2 on the way to the measured
    div_clk edge: its devices (stage()) with every node that they do not drive held by an ideal
    source at its voltage in the run, and the node itself pinned at VDD/2 by a noiseless R_PIN.
    The operating point gives the current that the stage drives into its node there, i_k; .noise
    gives its white noise current s_k (read at NOISE_F_EDGE). The node integrates that noise
    from its input's crossing to its own (tau_k), so its edge moves by
    sigma_k = sqrt(s_k tau_k / 2) / |i_k| (edge_jitter); the stages are independent:
    jitter = sqrt(sum sigma_k^2). Flicker noise, slow beside an edge, is not in it."""
    wd = os.path.abspath(os.path.join(workdir, "ring", "jitter"))
    t = d["time"]
    times = dict(walked)
    names = [w[0] for w in walked]
    body = ["* frozen stages of the divider path: noise current at each crossing",
            "Vjref jref 0 dc 0 ac 1", "Rjref jref 0 1k"]
    ctl = [".control", "set filetype=binary", "op", "write op.raw all"]
    info = []
    for k, (label, cname, node, p, devs, free, held) in enumerate(stages):
        if label not in times:
            raise FitError(f"div_jitter: no crossing of {label} on the walked path")
        tc = times[label]
        i_prev = names.index(label) - 1
        tau = tc - walked[i_prev][1]
        if not tau > 0:
            raise FitError(f"div_jitter: stage {label} crosses before its input")
        pre = f"s{k}_"
        m = {node: pre + "o"}
        for n in free:
            m[n] = pre + "f_" + n
        for n in held:
            if n in ("vss", "0"):
                m[n] = "0"
                continue
            m[n] = pre + "h_" + n
            vv = float(np.interp(tc, t, d[f"v({top_name(p, n)})"]))
            body.append(f"V{pre}h_{n} {pre}h_{n} 0 dc {vv:.6f}")
        for name, nodes, rest in devs:
            body.append(" ".join([f"N{pre}{name}"] + [m[n] for n in nodes] + rest))
        body += [f"V{pre}pin {pre}p 0 dc {vdd / 2:.6f}",
                 f"R{pre}pin {pre}p {pre}o {R_PIN} noisy=0"]
        ctl += [f"noise v({pre}o) Vjref dec 1 {NOISE_F_EDGE:.4g} {NOISE_F_EDGE:.4g}",
                f"write n{k}.raw onoise_spectrum"]
        slope = float(np.interp(tc, t, np.gradient(d[f"v({top_name(p, node)})"], t)))
        info.append((label, tau, slope))
    ctl += [f"echo {spice.SENTINEL}", ".endc"]
    deck = spice.assemble("\n".join(body + [".options method=trap"] + ctl), corner, wires,
                          title="fit: divider path noise")
    _run(deck, wd, "jitter")
    op = _read(os.path.join(wd, "op.raw"))
    out, tot = [], 0.0
    for k, (label, tau, slope) in enumerate(info):
        key = f"i(vs{k}_pin)"
        if key not in op:
            raise FitError(f"div_jitter: op.raw holds no {key}")
        i_k = float(op[key][0])
        if i_k * slope <= 0:
            raise FitError(f"div_jitter: stage {label} drives {i_k:.3e} A against its edge "
                           f"(slope {slope:.3e} V/s): the frozen copy does not hold its edge")
        n = _read(os.path.join(wd, f"n{k}.raw"))
        sv = n.get("onoise_spectrum")
        if sv is None:
            raise FitError(f"div_jitter: n{k}.raw holds no onoise_spectrum")
        s_k = float(noise_current(sv)[0])
        sig = edge_jitter(s_k, tau, i_k)
        tot += sig * sig
        # the node's capacitance that the current and the run's slope imply (a sanity figure)
        out.append({"stage": label, "tau": tau, "i": i_k, "s_i": s_k, "sigma": sig,
                    "slope": slope, "c_eq": i_k / slope})
    return math.sqrt(tot), out


# ============================================================ the corner's fit
def _resolve(parts):
    want = list(parts)
    for p in want:
        if p not in PARTS:
            raise FitError(f"unknown part '{p}' (parts: {', '.join(PARTS)})")
    added = []
    k = 0
    while k < len(want):
        for q in NEEDS.get(want[k], ()):
            if q not in want:
                want.append(q)
                added.append(q)
        k += 1
    if added:
        _log(f"parts {', '.join(added)} added: the parts asked need them")
    return set(want)


def vreg_of(ldo, vc):
    return ldo["alpha"] * vc + ldo["offset"]


# ============================================================ the early runs
def committed_point(committed):
    """Where measure()'s early runs are taken: (band, vreg of 3.0 GHz) of a committed fit's
    ring entries. The band is ring.band; the vreg is the point of that band's curve whose
    frequency is nearest 3.0 GHz: the ring part's level C, measured at the vreg that its
    control block interpolated for 3.0 GHz (ring_readings puts it on the curve; it ran within
    F_C_TOL of 3.0 GHz). committed: a fit dict or the path of one (load_committed). FitError
    when it is missing or garbled, or has no such point."""
    if isinstance(committed, (str, os.PathLike)):
        committed = load_committed(committed)
    if not isinstance(committed, dict):
        raise FitError(f"a committed fit is a dict, not {type(committed).__name__}")
    ring = committed.get("ring")
    if not isinstance(ring, dict):
        raise FitError("the committed fit has no ring entries")
    band = ring.get("band")
    if isinstance(band, bool) or not isinstance(band, int) or band not in cptable.TABLE:
        raise FitError(f"the committed fit's ring.band is {band!r}, not a band 0..7")
    curves = ring.get("curves")
    curve = curves.get(str(band)) if isinstance(curves, dict) else None
    if not isinstance(curve, list) or not curve:
        raise FitError(f"the committed fit has no curve of its band {band}")
    pts = []
    for p in curve:
        if (not isinstance(p, (list, tuple)) or len(p) != 2 or
                any(isinstance(x, bool) or not isinstance(x, (int, float)) for x in p) or
                not all(math.isfinite(x) and x > 0 for x in p)):
            raise FitError(f"the committed fit's curve of band {band} holds {p!r}, not a "
                           "point (vreg, f)")
        pts.append((float(p[0]), float(p[1])))
    v, f = min(pts, key=lambda q: abs(q[1] - F_OUT))
    if abs(f / F_OUT - 1) > F_C_TOL:
        raise FitError(f"the committed fit's band {band} has no point within "
                       f"{F_C_TOL * 100:.0f} % of 3.0 GHz (nearest {f / 1e9:.4f} GHz)")
    return band, v


def early_point(path):
    """committed_point of the committed fit at path, or None, said on stderr, when that fit is
    missing or garbled: measure() then runs the pump and the ring's phase noise after the
    ring part, at the fresh point, as without a committed fit."""
    try:
        return committed_point(path)
    except FitError as e:
        _log(f"no early runs: {e}; the pump and the ring's phase noise run after the ring "
             "part, at the fresh point")
        return None


def pn_moved(early, band, vreg):
    """None when the ring's phase noise taken at the early point (band, vreg) serves a fresh
    ring part that picked `band` and runs at 3.0 GHz at `vreg`; else the reason to run it
    again at the fresh point: another band, or a vreg more than PN_VREG_TOL away."""
    eb, ev = early
    if int(band) != int(eb):
        return f"the fresh ring part picked band {band}, the committed fit band {eb}"
    d = float(vreg) - float(ev)
    if not abs(d) <= PN_VREG_TOL:
        return (f"the fresh vreg of 3.0 GHz {vreg:.6f} V lies {d * 1e3:+.3f} mV from the "
                f"committed fit's {ev:.6f} V (tolerance {PN_VREG_TOL * 1e3:g} mV)")
    return None


def measure(corner, workdir, parts=ALL, wires=None, details=None, jobs=JOBS, early=None):
    """The fit of one corner (module text): runs the parts asked (and those they need) in
    subfolders of workdir and returns the fit dict. details, if a dict, receives each part's
    readings beyond the fit (wall times, the ring's supply current, the PFD's two widths...).

    jobs: ngspice runs at once (one thread each). The parts that don't need the ring (the PFD,
    the gate, the hold) run beside the regulator's fit and the ring part; every part's deck
    and figures are the same as when they run one after another.

    early: (band, vreg of 3.0 GHz) where the committed fit puts the ring (early_point), or
    None. With it and jobs of 3 or more, the two parts that wait for the ring's point start
    at once on the committed one, and the fresh ring part only checks it:
      cp       at the pump table's code of the committed band, after the parts beside the
               ring; it serves when the fresh band has the same code (its deck depends on the
               code alone: the same deck, the same figures), else it runs again at the fresh
               code (in the subfolder fresh/);
      ring_pn  at the committed band and vreg, in a worker of its own beside the ring part; it
               serves when the fresh band is the same and its vreg of 3.0 GHz lies within
               PN_VREG_TOL of the committed one (pn_moved), else it runs again at the fresh
               point (subfolder ring_pn_fresh). Every rerun is said on stderr. The fresh fit
               is what every figure is made from; the committed one only chooses where the
               early runs are taken.
    PN_VREG_TOL holds the jitter figures within 0.5 %: the ring's phase noise enters them as
    jitter_ring_ps, the root of pn_sphi's integral, and through it the total, their root sum
    of squares (at tt 0.87 of 2.01 ps: the total moves by a fifth of the ring's share). The
    phase noise is scaled to 3.0 GHz at any vreg; what moves with vreg is the ring's power
    (P ~ f C vreg^2, and S_phi ~ 1/P at a given carrier), so jitter_ring_ps falls by about
    (2/vreg + kvreg/f) / 2 per volt: 0.46 %/mV at tt, 0.37 to 0.54 %/mV over the committed
    corners. Over small steps the estimate is rougher than that trend (its kicks and time
    points move with the period). Measured at tt, band 3, from vreg 0.406983 V (jitter_ring_ps
    0.873189 ps, jitter_ps 2.01384 ps), jitter_ring_ps / jitter_ps moved by
      -5 mV  +2.59 / +0.49 %     -0.5 mV  +0.93 / +0.18 %     -0.1 mV  +0.21 / +0.04 %
      +5 mV  -1.89 / -0.35 %     +0.5 mV  +0.18 / +0.03 %     +0.1 mV  -0.13 / -0.02 %
    so 0.5 mV can move the ring's share past 0.5 %, and 0.1 mV moved it by 0.21 % at most
    (the trend's part 0.05 % at the steepest corner, ss_cold), the total by a fifth of that.
    A fresh fit whose ring is unchanged measures the committed vreg to the last digit (the
    same deck gives the same numbers), so the early run then is the fresh run: the tolerance
    matters only for a ring changed since `make fits`, which then mostly runs again.
    Without early (or with fewer than 3 jobs) the pump runs after the ring part and the
    ring's phase noise beside it, at the fresh point."""
    from concurrent.futures import ThreadPoolExecutor
    t_all = time.time()
    want = _resolve(parts)
    c = spice.corner_values(corner)
    vdd = float(c["vdd"])
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    det = details if isinstance(details, dict) else {}
    fit = {"corner": corner, "vdd": vdd, "temp": c["temp"], "rscale": float(c["rscale"]),
           "cscale": float(c["cscale"]), "f_ref": F_REF, "n": N_DIV}
    ldo_keys = ("alpha", "offset", "pole_hz", "noise_f", "noise_v")
    code = None
    jobs = int(jobs)
    use_early = early is not None and jobs >= 3 and bool({"cp", "ring_pn"} & want)
    if early is not None and not use_early and jobs < 3:
        _log(f"no early runs with {jobs} ngspice runs at once (3 needed): the pump and the "
             "ring's phase noise run after the ring part")
    if use_early:
        eb, ev = early
        if eb not in cptable.TABLE or not (isinstance(ev, (int, float)) and 0 < ev < vdd):
            raise FitError(f"the early point {early!r} is not a band 0..7 and a vreg within "
                           "0 to VDD")
        det["early_point"] = [int(eb), float(ev)]
    # the parts beside the ring share `pool`; the early phase noise has a worker of its own,
    # so that at most `jobs` runs go at once (the main line, pool's workers, pn_pool's)
    pool = ThreadPoolExecutor(max(1, jobs - (2 if use_early else 1)))
    pn_pool = ThreadPoolExecutor(1) if use_early else pool
    side = {}

    def gate_part():
        t0 = time.time()
        g = _call("gate", "fit", corner, os.path.join(workdir, "gate"), wires=wires)
        out = _take(g, ("r3", "r3_min", "r3_max", "c3"), "mirquad.gate.fit")
        _wall("gate", corner, t0)
        return out, time.time() - t0

    def hold_part():
        t0 = time.time()
        h = _call("gate", "hold_fit", corner, os.path.join(workdir, "hold"), wires=wires)
        keys = ["v_hold", "vf_err_first", "vc_err_first", "vf_err_close", "vc_err_close",
                "vz_err_close"]
        out = _take(h, keys, "mirquad.gate.hold_fit")
        _wall("hold", corner, t0)
        return out, time.time() - t0

    def pn_part(band, vreg, sub):
        t0 = time.time()
        pn = _call("ringnoise", "phase_noise", corner, band, vreg, os.path.join(workdir, sub),
                   wires=wires, scale_to=F_OUT)
        got = _take(pn, ("pn_f", "pn_sphi"), "mirquad.ringnoise.phase_noise")
        _wall("ring_pn", corner, t0)
        return got, time.time() - t0

    pn_future = cp_future = None
    try:
        if use_early and "ring_pn" in want:
            pn_future = pn_pool.submit(pn_part, early[0], early[1], "ring_pn")
        # the parts that don't need the ring, beside it (the PFD's load, the pump's switch
        # drivers, is the same at every code: it runs at the table's smallest code)
        if "pfd" in want:
            side["pfd"] = pool.submit(pfd, corner, workdir, code=min(cptable.TABLE.values()),
                                      wires=wires)
        if "gate" in want:
            side["gate"] = pool.submit(gate_part)
        if "hold" in want:
            side["hold"] = pool.submit(hold_part)
        if use_early and "cp" in want:
            cp_future = pool.submit(cp, corner, cptable.TABLE[early[0]], workdir,
                                    noise="cp_noise" in want, wires=wires)
        if "ldo" in want:
            t0 = time.time()
            ldo = _take(_call("ldonoise", "fit", corner, LDO_LOAD_FIRST_A,
                              os.path.join(workdir, "ldo"), wires=wires), ldo_keys,
                        "mirquad.ldonoise.fit")
            det["ldo_load_a"] = LDO_LOAD_FIRST_A
            det["ldo_wall_s"] = time.time() - t0
            _wall("ldo", corner, t0)
            fit["ldo"] = ldo
        if "ring" in want:
            ldo = fit["ldo"]
            hold = vreg_of(ldo, vdd / 2)
            win = (vreg_of(ldo, WINDOW_VC[0]), vreg_of(ldo, WINDOW_VC[1]))
            rres, div, rdet = ring(corner, hold, workdir, win, wires=wires)
            det["ring"] = rdet
            fit["ring"], fit["div"] = rres, div
            code = cptable.TABLE[rres["band"]]
            i_load = rdet["i_supply"]
            if abs(i_load / LDO_LOAD_FIRST_A - 1) > LDO_LOAD_REFIT:
                t0 = time.time()
                ldo2 = _take(_call("ldonoise", "fit", corner, i_load,
                                   os.path.join(workdir, "ldo_refit"), wires=wires), ldo_keys,
                             "mirquad.ldonoise.fit")
                moved = vreg_of(ldo2, vdd / 2) - hold
                if abs(moved) > HOLD_VREG_MOVE:
                    raise FitError(f"the regulator's law at the ring's {i_load * 1e3:.3f} mA "
                                   f"puts the hold's vreg {moved * 1e3:.2f} mV from the one at "
                                   f"{LDO_LOAD_FIRST_A * 1e3:.3f} mA that the ring ran at "
                                   f"(limit {HOLD_VREG_MOVE * 1e3:.0f} mV): set "
                                   "LDO_LOAD_FIRST_A nearer")
                fit["ldo"] = ldo2
                det["ldo_load_a"] = i_load
                det["ldo_refit_wall_s"] = time.time() - t0
                _wall("ldo (at the ring's load)", corner, t0)
        if "ring_pn" in want:
            band, vreg = fit["ring"]["band"], det["ring"]["vreg_c"]
            if pn_future is not None:
                why = pn_moved(early, band, vreg)
                det["ring_pn_rerun"] = why or ""
                if why:
                    _log(f"ring_pn at {corner}: {why}: the phase noise of the committed point "
                         "is dropped and runs again at the fresh point")
                    pn_future = pn_pool.submit(pn_part, band, vreg, "ring_pn_fresh")
                else:
                    _log(f"ring_pn at {corner}: the fresh ring part runs at 3.0 GHz at band "
                         f"{band} and {vreg:.6f} V, {(vreg - early[1]) * 1e3:+.3f} mV from "
                         "the committed point that the phase noise ran at: it serves")
            else:
                pn_future = pn_pool.submit(pn_part, band, vreg, "ring_pn")
            det["ring_pn_point"] = [int(band), float(vreg)]
        if "cp" in want:
            if cp_future is not None and cptable.TABLE[early[0]] == code:
                res, cdet = cp_future.result()
            else:
                if cp_future is not None:
                    det["cp_rerun"] = (f"the fresh band {fit['ring']['band']} has code {code}, "
                                       f"the committed band {early[0]} code "
                                       f"{cptable.TABLE[early[0]]}")
                    _log(f"cp at {corner}: {det['cp_rerun']}: the pump runs again at the "
                         "fresh code")
                res, cdet = cp(corner, code, os.path.join(workdir, "fresh") if cp_future
                               is not None else workdir, noise="cp_noise" in want, wires=wires)
            fit["cp"] = res
            det["cp"] = cdet
        if "pfd" in side:
            res, pdet = side["pfd"].result()
            fit["pfd"] = res
            det["pfd"] = pdet
        gate = None
        if "gate" in side:
            gate, det["gate_wall_s"] = side["gate"].result()
            fit["gate"] = {k: gate[k] for k in ("r3", "r3_min", "r3_max")}
        if "hold" in side:
            fit["hold"], det["hold_wall_s"] = side["hold"].result()
        if "filter" in want:
            lf = filter_values(corner)
            c3 = gate["c3"]
            if not lf["c3"] * (1 - 1e-9) <= c3 <= 1.5 * lf["c3"]:
                raise FitError(f"the gate's c3 {c3:.4e} F lies outside C3 of cells/lf.sp "
                               f"({lf['c3']:.4e} F) to 1.5 times it: C3 plus the regulator's "
                               "input and the wires on vc was expected")
            fit["filter"] = {"r2": lf["r2"], "c1": lf["c1"], "c2": lf["c2"], "c3": c3}
            det["filter_c3_ideal"] = lf["c3"]
        if pn_future is not None and "ring_pn" in want:
            got, det["ring_pn_wall_s"] = pn_future.result()
            fit["ring"].update(got)
    finally:
        pool.shutdown(wait=True)
        pn_pool.shutdown(wait=True)
    check_partial(fit)
    det["wall_s"] = time.time() - t_all
    _log(f"all parts at {corner}: {det['wall_s']:.1f} s wall")
    return fit


def check_partial(fit):
    """Every number of a fit finite, every list non-empty, every curve sorted and rising;
    the whole schema (mirquad.model.check_fit, without its noise keys when the fit has none)
    once every section is there."""
    def walk(x, path):
        if isinstance(x, dict):
            for k, v in x.items():
                if not isinstance(k, str):
                    raise FitError(f"{path}: key {k!r} is not a string")
                walk(v, f"{path}.{k}" if path else k)
        elif isinstance(x, (list, tuple)):
            if not x:
                raise FitError(f"{path} is empty")
            for i, v in enumerate(x):
                walk(v, f"{path}[{i}]")
        elif isinstance(x, bool) or x is None:
            raise FitError(f"{path} is {x!r}")
        elif isinstance(x, (int, float)):
            if not math.isfinite(x):
                raise FitError(f"{path} is {x}")
        elif not isinstance(x, str):
            raise FitError(f"{path} holds a {type(x).__name__}, not a JSON value")
    walk(fit, "")
    for b, pts in fit.get("ring", {}).get("curves", {}).items():
        for p0, p1 in zip(pts, pts[1:]):
            if not (p1[0] > p0[0] and p1[1] > p0[1]):
                raise FitError(f"ring.curves.{b} is not sorted and rising")
    full = ("filter", "gate", "pfd", "cp", "ldo", "ring", "div", "hold")
    if all(k in fit for k in full):
        model = other("model")
        noise = "i_noise" in fit["cp"] and "pn_f" in fit["ring"]
        try:
            model.check_fit(fit, noise=noise)
        except ValueError as e:
            raise FitError(f"the fit fails the model's check: {e}") from None
    return fit


# ============================================================ fresh against committed
# (pattern on the dotted key with list indices dropped, relative, absolute, reason)
TOLERANCES = (
    ("corner", 0, 0, "the same corner"),
    ("vdd", 1e-9, 0, "the corner's own value"), ("temp", 1e-9, 0, "the corner's own value"),
    ("rscale", 1e-9, 0, "the corner's own value"), ("cscale", 1e-9, 0, "the corner's own value"),
    ("f_ref", 1e-9, 0, "the specification's"), ("n", 0, 0, "the specification's"),
    ("comment", None, None, "text, not compared"),
    ("filter.r2", 1e-6, 0, "read from the cell's text: any change is a change of the schematic"),
    ("filter.c1", 1e-6, 0, "read from the cell's text"),
    ("filter.c2", 1e-6, 0, "read from the cell's text"),
    ("filter.c3", 0.02, 0, "C3 plus measured input and wire capacitance, a few fF"),
    ("gate.r3*", 0.05, 0, "a resistance from currents: 5 % as for currents"),
    ("pfd.t_reset", 0.05, 1e-12, "a delay read from edges: 5 %, and 1 ps, the readings' grain"),
    ("cp.code", 0, 0, "the pump table's code of the picked band: a new code is a new loop"),
    ("cp.vctrl", 1e-9, 0, "the sweep's grid"),
    ("cp.i_up", 0.05, 0.1e-6, "currents: 5 %"), ("cp.i_dn", 0.05, 0.1e-6, "currents: 5 %"),
    ("cp.i_noise", 0.10, 0, "a noise density (power): 10 %"),
    ("cp.q_enable", 0.10, 1e-15, "a net charge, the difference of two integrals: 10 %, and "
     "1 fC where it is near zero"),
    ("cp.duty", 0.05, 0, "a share of time"),
    ("ldo.alpha", 0.02, 0, "a slope: 2 % moves vreg by 3 mV over the window"),
    ("ldo.offset", 0, 3e-3, "an offset: 3 mV of vreg at every vc"),
    ("ldo.pole_hz", 0.05, 0, "a frequency: 5 %"),
    ("ldo.noise_f", 1e-9, 0, "the noise run's grid"),
    ("ldo.noise_v", 0.05, 0, "an amplitude density: 5 % (10 % in power)"),
    ("ring.band", 0, 0, "the band that the search picks: a new band is a new loop"),
    ("ring.curves", 0.05, 0, "frequencies: 5 % at the committed point's vreg"),
    ("ring.curves.vreg", 0, 3e-3, "the hold's vreg of a one-point band: 3 mV"),
    ("ring.kvreg", 0.10, 0, "a slope from differences of frequencies: 10 %"),
    ("ring.r_load", 0.05, 0, "a supply current's resistance: 5 % as for currents"),
    ("ring.top_ratio", None, None, "measured on the top level by `make fits` alone, not by a "
     "fresh fit: the loop bench's row cycles_start holds it"),
    ("ring.pn_f", 1e-9, 0, "the phase-noise run's grid"),
    ("ring.pn_sphi", 0.10, 0, "a noise density (power): 10 %"),
    ("div.delay", 0.05, 1e-12, "a delay read from edges: 5 %, and 1 ps"),
    ("div.jitter", 0.10, 0, "from noise densities: 10 %"),
    ("hold.v_hold", 0, 1e-3, "the hold's voltage: 1 mV"),
    ("hold.*_err_*", 0.10, 0.5e-3, "a settling residue: 10 %, and 0.5 mV where it is near zero"),
)
DEFAULT_TOL = (0.05, 0, "a figure with no entry of its own: 5 %")


def tolerance(key):
    """(relative, absolute, reason) of a dotted key (list indices dropped)."""
    k = re.sub(r"\[\d+\]", "", key)
    for pat, rel, ab, why in TOLERANCES:
        if fnmatch.fnmatchcase(k, pat):
            return rel, ab, why
    return DEFAULT_TOL


def _moved(key, old, new):
    rel, ab, why = tolerance(key)
    if rel is None:
        return None
    if isinstance(old, str) or isinstance(new, str):
        return None if old == new else f"{key}: {old!r} -> {new!r} ({why})"
    lim = max(rel * abs(old), ab)
    d = new - old
    if abs(d) <= lim:
        return None
    pct = f"{d / old * 100:+.2f} %" if old else "from 0"
    return (f"{key}: {old:.6g} -> {new:.6g} ({pct}; tolerance {rel * 100:g} %"
            + (f" or {ab:.3g}" if ab else "") + f": {why})")


def _compare_curves(fresh, old):
    out = []
    rel, _, why = tolerance("ring.curves")
    _, vab, vwhy = tolerance("ring.curves.vreg")
    for b in sorted(set(old) | set(fresh)):
        key = f"ring.curves.{b}"
        if b not in fresh or b not in old:
            out.append(f"{key}: in the {'committed' if b in old else 'fresh'} fit only")
            continue
        fp = sorted((float(v), float(f)) for v, f in fresh[b])
        for v, f in old[b]:
            if len(fp) == 1:
                if abs(fp[0][0] - v) > vab:
                    out.append(f"{key}: vreg {v:.4f} -> {fp[0][0]:.4f} V ({vwhy})")
                fn = fp[0][1]
            else:
                vs = [p[0] for p in fp]
                if v < vs[0] - vab or v > vs[-1] + vab:
                    out.append(f"{key}: the committed point at {v:.4f} V lies outside the "
                               f"fresh curve ({vs[0]:.4f} to {vs[-1]:.4f} V)")
                    continue
                fn = float(np.interp(v, vs, [p[1] for p in fp]))
            if abs(fn - f) > rel * abs(f):
                out.append(f"{key}: f at {v:.4f} V {f:.6g} -> {fn:.6g} Hz "
                           f"({(fn / f - 1) * 100:+.2f} %; tolerance {rel * 100:g} %: {why})")
    return out


def compare(fresh, committed, skip=()):
    """Every parameter of the fresh fit that moved from the committed one by more than its
    tolerance (TOLERANCES), and every key in one and not the other, as lines of text; an empty
    list when none moved. skip: dotted keys left out (e.g. the parts that a bench did not
    run: "cp.i_noise", "ring.pn_f", "ring.pn_sphi")."""
    out = []

    def walk(a, b, key):
        if key in skip:
            return
        if key == "ring.curves" and isinstance(a, dict) and isinstance(b, dict):
            out.extend(_compare_curves(a, b))
            return
        if isinstance(a, dict) and isinstance(b, dict):
            for k in sorted(set(a) | set(b)):
                kk = f"{key}.{k}" if key else k
                if kk in skip or tolerance(kk)[0] is None:
                    continue
                if k not in a:
                    out.append(f"{kk}: in the committed fit only")
                elif k not in b:
                    out.append(f"{kk}: in the fresh fit only")
                else:
                    walk(a[k], b[k], kk)
            return
        if isinstance(a, (list, tuple)) and isinstance(b, (list, tuple)):
            if len(a) != len(b):
                out.append(f"{key}: {len(b)} values -> {len(a)}")
                return
            for i, (x, y) in enumerate(zip(a, b)):
                walk(x, y, f"{key}[{i}]")
            return
        num = (int, float)
        if isinstance(a, num) and isinstance(b, num) and not isinstance(a, bool):
            m = _moved(key, float(b), float(a))
        elif type(a) is type(b) and isinstance(a, str):
            m = _moved(key, b, a)
        else:
            m = f"{key}: {b!r} -> {a!r} (the kind of value changed)"
        if m:
            out.append(m)
    walk(fresh, committed, "")
    return out


def load_committed(path):
    """A committed fit (fits/<corner>.json) without its comment; FitError if missing or
    garbled."""
    import json
    if not os.path.isfile(path):
        raise FitError(f"{path}: no committed fit (make fits writes it)")
    try:
        with open(path) as f:
            d = json.load(f)
    except (OSError, ValueError) as e:
        raise FitError(f"{path}: not a fit: {e}") from None
    if not isinstance(d, dict) or "corner" not in d:
        raise FitError(f"{path}: not a fit of one corner")
    c = d.pop("comment", None)
    if not isinstance(c, str) or "generated" not in c.lower():
        raise FitError(f"{path}: its comment does not say that it is generated")
    return d
