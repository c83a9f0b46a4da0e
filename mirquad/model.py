"""Edge-by-edge model of the mirquad loop, its linearised form, jitter by source and the cold
start (the architecture, sections Model, Budgets and Controller).

Every parameter comes from the fit of one corner: a plain dict of SI numbers that the block
benches write (check_fit states what it holds). Nothing here is a target of the loop plan.

The loop, one reference edge after another:
  reference edges  t_ref,k = k T (T = 1/f_ref), after a phase step or on the cold-start clock;
  PFD              UP rises at a reference edge, DN at a divider edge; once both are high,
                   both stay high for t_reset and then clear (tri-state with reset delay);
  pump             i = UP i_up(vf) - DN i_dn(vf), interpolated linearly in the fit's table;
  network          nodes vz (C2 behind R2), vf (C1, the pump), vc (C3 behind the gate's R3):
                     C2 dvz/dt = (vf - vz)/R2
                     C1 dvf/dt = i - (vf - vz)/R2 - (vf - vc)/R3
                     C3 dvc/dt = (vf - vc)/R3
  regulator        d vreg/dt = 2 pi f_p (alpha vc + offset - vreg)
  ring             phi (cycles) = integral of f(band, vreg) dt, f from the fit's curve;
  divider          an edge at the PFD when phi has advanced N cycles, plus the divider delay.
Between events the network and the regulator are linear with a constant input, and are
stepped exactly: x' = A x + B u, x(t + h) = Phi(h) x + Gamma(h) u, with
[[Phi, Gamma], [0, I]] = expm([[A, B], [0, 0]] h) (the augmented form needs no inverse of A,
which has a zero eigenvalue: charge on the capacitors integrates the pump current).

Units: seconds, hertz, volts, amperes, farads, ohms; phases in radians unless said.
"""
import bisect
import json
import math
import numbers

import numpy as np

from mirquad import search

K_BOLTZMANN = 1.380649e-23
T_POWER_UP = 128e-9        # the architecture, Budgets: power-up before the search
SETTLE_CYCLES = 8          # the architecture, Controller: settle before each count
LOCK_BAND = 10e-12         # cold start: settled when |phase error| <= 10 ps ...
LOCK_CYCLES = 32           # ... at 32 reference edges in a row that stay to the end
ACQUIRE_TIMEOUT = 2048     # the architecture, Controller: acquisition time-out, cycles
JITTER_BAND = (1e4, 1e8)   # the specification's jitter row: 10 kHz to 100 MHz


class FitError(ValueError):
    """A fit that is missing a key, holds a wrong type, a NaN, or an empty or unsorted curve."""


class ModelError(ValueError):
    """The model asked for something that the fit does not give (a voltage outside a measured
    curve or table, a band that never reaches the target), or a garbled argument."""


class OffCurveError(ModelError):
    """The loop drove vreg off the ring's measured curve: a trajectory that runs away (a loop
    that never locks), not a garbled fit."""


# ---------------------------------------------------------------------------- the fit
BANDS = tuple(str(b) for b in range(8))


def _where(path):
    return "fit" + "".join(f"[{k!r}]" for k in path)


def _get(d, key, path):
    if not isinstance(d, dict):
        raise FitError(f"{_where(path)} must be a dict, not {type(d).__name__}")
    if key not in d:
        raise FitError(f"{_where(path + (key,))} is missing")
    return d[key]


def _num(d, key, path, lo=None, lo_open=False, hi=None):
    v = _get(d, key, path)
    p = _where(path + (key,))
    if isinstance(v, bool) or not isinstance(v, numbers.Real):
        raise FitError(f"{p} must be a number, not {type(v).__name__} {v!r}")
    v = float(v)
    if not math.isfinite(v):
        raise FitError(f"{p} is {v}: not a finite number")
    if lo is not None and (v <= lo if lo_open else v < lo):
        raise FitError(f"{p} = {v!r} must be {'>' if lo_open else '>='} {lo}")
    if hi is not None and v > hi:
        raise FitError(f"{p} = {v!r} must be <= {hi}")
    return v


def _int(d, key, path, lo, hi):
    v = _get(d, key, path)
    p = _where(path + (key,))
    if isinstance(v, bool) or not isinstance(v, numbers.Integral):
        raise FitError(f"{p} must be a whole number, not {type(v).__name__} {v!r}")
    if not lo <= v <= hi:
        raise FitError(f"{p} = {v} must lie in {lo} .. {hi}")
    return int(v)


def _str(d, key, path):
    v = _get(d, key, path)
    if not isinstance(v, str) or not v:
        raise FitError(f"{_where(path + (key,))} must be a non-empty string, not {v!r}")
    return v


def _array(d, key, path, nmin=2, increasing=False, lo=None, lo_open=False):
    v = _get(d, key, path)
    p = _where(path + (key,))
    if not isinstance(v, (list, tuple)):
        raise FitError(f"{p} must be a list of numbers, not {type(v).__name__}")
    if len(v) < nmin:
        raise FitError(f"{p} holds {len(v)} values, at least {nmin} needed")
    for i, x in enumerate(v):
        if isinstance(x, bool) or not isinstance(x, numbers.Real) or not math.isfinite(x):
            raise FitError(f"{p}[{i}] = {x!r} is not a finite number")
        if lo is not None and (x <= lo if lo_open else x < lo):
            raise FitError(f"{p}[{i}] = {x!r} must be {'>' if lo_open else '>='} {lo}")
    a = np.asarray(v, dtype=float)
    if increasing and np.any(np.diff(a) <= 0):
        raise FitError(f"{p} must increase strictly (unsorted or repeated values)")
    return a


def _keys(d, path, required, optional=()):
    """Unknown keys raise too: a misspelt optional key must not read as absent."""
    extra = set(d) - set(required) - set(optional) - {"comment"}
    if extra:
        raise FitError(f"{_where(path)} holds unknown keys {sorted(extra)}")
    if "comment" in d and not isinstance(d["comment"], str):
        raise FitError(f"{_where(path + ('comment',))} must be a string")


def _curve_points(curves, b, path, nmin):
    v = _get(curves, b, path)
    p = _where(path + (b,))
    if not isinstance(v, (list, tuple)) or len(v) < nmin:
        raise FitError(f"{p} must be a list of at least {nmin} [vreg, f] points")
    pts = []
    for i, pt in enumerate(v):
        if (not isinstance(pt, (list, tuple)) or len(pt) != 2 or
                any(isinstance(x, bool) or not isinstance(x, numbers.Real) or
                    not math.isfinite(x) for x in pt)):
            raise FitError(f"{p}[{i}] = {pt!r} is not a [vreg, f] pair of finite numbers")
        if pt[1] <= 0:
            raise FitError(f"{p}[{i}]: frequency {pt[1]!r} must be > 0")
        pts.append((float(pt[0]), float(pt[1])))
    a = np.asarray(pts)
    if np.any(np.diff(a[:, 0]) <= 0):
        raise FitError(f"{p} must be sorted by strictly increasing vreg")
    if np.any(np.diff(a[:, 1]) <= 0):
        raise FitError(f"{p}: the frequency must rise with vreg (a fold cannot be inverted)")
    return a


NOISE_KEYS = {"cp": ("i_noise",), "ldo": ("noise_f", "noise_v"), "ring": ("pn_f", "pn_sphi"),
              "div": ("jitter",)}


def check_fit(fit, noise=True):
    """Check the fit of one corner and return it unchanged; raise FitError naming the key.

    noise=False leaves out the keys that jitter() alone reads (NOISE_KEYS: cp.i_noise,
    ldo.noise_f, ldo.noise_v, ring.pn_f, ring.pn_sphi, div.jitter): the loop's own functions
    check with it, so a fit made without the noise runs serves them; a noise key that is there
    is checked all the same.
    Required (SI units; "comment" strings are allowed in every dict, any other unknown key
    raises):
      corner (str), vdd > 0, temp (C), rscale > 0, cscale > 0, f_ref > 0, n (8 .. 15);
      filter: r2 > 0, c1 >= 0, c2 > 0, c3 >= 0;
      gate: r3 > 0, r3_min <= r3 <= r3_max;
      pfd: t_reset >= 0;
      cp: code (0 .. 15), vctrl (>= 2 values, strictly increasing), i_up and i_dn (> 0, as
        many), i_noise >= 0 (A^2/Hz), q_enable (C, any sign); optional duty (0 .. 1], the
        share of time that the pump's noise is on (default t_reset f_ref, the architecture);
      ldo: alpha > 0, offset, pole_hz > 0, noise_f (> 0, strictly increasing) and noise_v
        (>= 0, as many);
      ring: band (0 .. 7), curves {"0" .. "7"}: [[vreg, f], ...] sorted by vreg with f rising
        (band `band` at least 2 points, the others at least 1), kvreg > 0, pn_f (> 0, strictly
        increasing) and pn_sphi (>= 0, as many); optional r_load > 0 (the ring's supply as a
        resistance, for the loop decks) and top_ratio (0.9 .. 1.1: the top-level ring's
        frequency over the fitted ring's at the same vreg, measured by `make fits`; the loop
        decks' presets carry it, the model does not);
      div: delay >= 0, jitter >= 0;
      hold: v_hold > 0, vf_err_first, vc_err_first, vf_err_close, vc_err_close; optional
        vz_err_close (C2's node at the close).
    """
    if not isinstance(fit, dict):
        raise FitError(f"the fit must be a dict, not {type(fit).__name__}")

    def has(sec, key):
        return noise or key not in NOISE_KEYS.get(sec, ()) or key in fit[sec]
    top = ("corner", "vdd", "temp", "rscale", "cscale", "f_ref", "n", "filter", "gate", "pfd",
           "cp", "ldo", "ring", "div", "hold")
    _keys(fit, (), top)
    _str(fit, "corner", ())
    _num(fit, "vdd", (), 0, True)
    _num(fit, "temp", (), -273.15, True)
    _num(fit, "rscale", (), 0, True)
    _num(fit, "cscale", (), 0, True)
    _num(fit, "f_ref", (), 0, True)
    _int(fit, "n", (), 8, 15)
    p = ("filter",)
    d = _get(fit, "filter", ())
    _get(d, "r2", p)
    _keys(d, p, ("r2", "c1", "c2", "c3"))
    _num(d, "r2", p, 0, True)
    _num(d, "c1", p, 0)
    _num(d, "c2", p, 0, True)
    _num(d, "c3", p, 0)
    p = ("gate",)
    d = _get(fit, "gate", ())
    _get(d, "r3", p)
    _keys(d, p, ("r3", "r3_min", "r3_max"))
    r3 = _num(d, "r3", p, 0, True)
    if not _num(d, "r3_min", p, 0, True) <= r3 <= _num(d, "r3_max", p, 0, True):
        raise FitError(f"{_where(p)}: r3_min <= r3 <= r3_max does not hold")
    p = ("pfd",)
    d = _get(fit, "pfd", ())
    _get(d, "t_reset", p)
    _keys(d, p, ("t_reset",))
    _num(d, "t_reset", p, 0)
    p = ("cp",)
    d = _get(fit, "cp", ())
    _get(d, "code", p)
    _keys(d, p, ("code", "vctrl", "i_up", "i_dn", "i_noise", "q_enable"), ("duty",))
    _int(d, "code", p, 0, 15)
    v = _array(d, "vctrl", p, 2, increasing=True)
    for k in ("i_up", "i_dn"):
        if _array(d, k, p, 2, lo=0, lo_open=True).size != v.size:
            raise FitError(f"{_where(p + (k,))} must hold as many values as vctrl ({v.size})")
    if has("cp", "i_noise"):
        _num(d, "i_noise", p, 0)
    _num(d, "q_enable", p)
    if "duty" in d:
        _num(d, "duty", p, 0, True, 1)
    p = ("ldo",)
    d = _get(fit, "ldo", ())
    _get(d, "alpha", p)
    _keys(d, p, ("alpha", "offset", "pole_hz", "noise_f", "noise_v"))
    _num(d, "alpha", p, 0, True)
    _num(d, "offset", p)
    _num(d, "pole_hz", p, 0, True)
    if has("ldo", "noise_f") or has("ldo", "noise_v"):
        nf = _array(d, "noise_f", p, 2, increasing=True, lo=0, lo_open=True)
        if _array(d, "noise_v", p, 2, lo=0).size != nf.size:
            raise FitError(f"{_where(p + ('noise_v',))} must hold as many values as noise_f")
    p = ("ring",)
    d = _get(fit, "ring", ())
    _get(d, "band", p)
    _keys(d, p, ("band", "curves", "kvreg", "pn_f", "pn_sphi"), ("r_load", "top_ratio"))
    b = _int(d, "band", p, 0, 7)
    curves = _get(d, "curves", p)
    if not isinstance(curves, dict):
        raise FitError(f"{_where(p + ('curves',))} must be a dict of bands '0' .. '7'")
    if sorted(curves) != sorted(BANDS):
        raise FitError(f"{_where(p + ('curves',))} must hold exactly the bands '0' .. '7', "
                       f"not {sorted(curves)}")
    for k in BANDS:
        _curve_points(curves, k, p + ("curves",), 2 if k == str(b) else 1)
    _num(d, "kvreg", p, 0, True)
    if "r_load" in d:
        _num(d, "r_load", p, 0, True)
    if "top_ratio" in d:
        _num(d, "top_ratio", p, 0.9, True, 1.1)
    if has("ring", "pn_f") or has("ring", "pn_sphi"):
        pf = _array(d, "pn_f", p, 2, increasing=True, lo=0, lo_open=True)
        if _array(d, "pn_sphi", p, 2, lo=0).size != pf.size:
            raise FitError(f"{_where(p + ('pn_sphi',))} must hold as many values as pn_f")
    p = ("div",)
    d = _get(fit, "div", ())
    _get(d, "delay", p)
    _keys(d, p, ("delay", "jitter"))
    _num(d, "delay", p, 0)
    if has("div", "jitter"):
        _num(d, "jitter", p, 0)
    p = ("hold",)
    d = _get(fit, "hold", ())
    _get(d, "v_hold", p)
    _keys(d, p, ("v_hold", "vf_err_first", "vc_err_first", "vf_err_close", "vc_err_close",
                 "vz_err_close"))
    _num(d, "v_hold", p, 0, True)
    for k in ("vf_err_first", "vc_err_first", "vf_err_close", "vc_err_close", "vz_err_close"):
        _num(d, k, p)
    return fit


# ---------------------------------------------------------------------------- numerics
def expm(m):
    """exp(M) of a small square matrix, by scaling and squaring:
    exp(M) = (sum_{k=0}^{18} (M/2^s)^k / k!)^(2^s), s the least with ||M/2^s||_1 <= 1/2
    (the Taylor remainder is then below 0.5^19/19! = 2e-23 of the leading term)."""
    m = np.asarray(m, dtype=float)
    if m.ndim != 2 or m.shape[0] != m.shape[1] or not np.all(np.isfinite(m)):
        raise ModelError("expm: a finite square matrix is needed")
    norm = float(np.max(np.sum(np.abs(m), axis=0))) if m.size else 0.0
    s = max(0, math.ceil(math.log2(norm / 0.5))) if norm > 0.5 else 0
    x = m / 2.0 ** s
    e = np.eye(m.shape[0])
    term = np.eye(m.shape[0])
    for k in range(1, 19):
        term = term @ x / k
        e = e + term
    for _ in range(s):
        e = e @ e
    return e


class Curve:
    """f(v) through measured points (v_i, f_i), v and f strictly increasing: the monotone
    piecewise-cubic Hermite interpolant (Fritsch and Carlson), exact at the points, with a
    continuous slope; two points give the straight line. Slopes d_i at the points:
      interior  d_i = 0 where the chords s_{i-1}, s_i differ in sign, else the weighted
                harmonic mean (w1 + w2) / (w1/s_{i-1} + w2/s_i), w1 = 2h_i + h_{i-1},
                w2 = h_i + 2h_{i-1};
      ends      the three-point formula ((2h_0 + h_1) s_0 - h_0 s_1) / (h_0 + h_1), limited
                to the chord's sign and to 3 |s_0|.
    On [v_i, v_i+1], t = (v - v_i)/h_i:
      f = (2t^3 - 3t^2 + 1) f_i + (t^3 - 2t^2 + t) h_i d_i + (-2t^3 + 3t^2) f_i+1
          + (t^3 - t^2) h_i d_i+1.
    Outside [v_0, v_last] it raises: the model never extrapolates a measured curve."""

    def __init__(self, points, what="curve"):
        a = np.asarray(points, dtype=float)
        self.what = what
        self.v, self.f = a[:, 0].copy(), a[:, 1].copy()
        n = self.v.size
        if n < 2:
            raise ModelError(f"{what}: at least two points are needed")
        h = np.diff(self.v)
        s = np.diff(self.f) / h
        d = np.empty(n)
        if n == 2:
            d[:] = s[0]
        else:
            for i in range(1, n - 1):
                if s[i - 1] * s[i] <= 0:
                    d[i] = 0.0
                else:
                    w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
                    d[i] = (w1 + w2) / (w1 / s[i - 1] + w2 / s[i])
            d[0] = self._end(h[0], h[1], s[0], s[1])
            d[-1] = self._end(h[-1], h[-2], s[-1], s[-2])
        self.h, self.s, self.d = h, s, d
        # f'' is linear on each piece: its largest magnitude is at a piece's end,
        # (6 s - 4 d_i - 2 d_i+1)/h at t = 0 and (-6 s + 2 d_i + 4 d_i+1)/h at t = 1
        f2a = (6 * s - 4 * d[:-1] - 2 * d[1:]) / h
        f2b = (-6 * s + 2 * d[:-1] + 4 * d[1:]) / h
        self.f2max = float(np.max(np.abs(np.concatenate([f2a, f2b]))))
        self._vl, self._fl = [float(x) for x in self.v], [float(x) for x in self.f]
        self._hl, self._dl = [float(x) for x in h], [float(x) for x in d]

    @staticmethod
    def _end(h0, h1, s0, s1):
        d = ((2 * h0 + h1) * s0 - h0 * s1) / (h0 + h1)
        if d * s0 <= 0:
            return 0.0
        if s0 * s1 <= 0 and abs(d) > 3 * abs(s0):
            return 3 * s0
        return d

    def __call__(self, v):
        """(f(v), df/dv)."""
        vl = self._vl
        if not vl[0] - 1e-12 <= v <= vl[-1] + 1e-12:
            raise OffCurveError(f"{self.what}: vreg = {v:.6f} V lies outside the measured "
                             f"{vl[0]:.4f} .. {vl[-1]:.4f} V")
        i = min(max(bisect.bisect_right(vl, v) - 1, 0), len(vl) - 2)
        h = self._hl[i]
        t = (v - vl[i]) / h
        f0, f1, d0, d1 = self._fl[i], self._fl[i + 1], self._dl[i], self._dl[i + 1]
        t2, t3 = t * t, t * t * t
        f = ((2 * t3 - 3 * t2 + 1) * f0 + (t3 - 2 * t2 + t) * h * d0 + (-2 * t3 + 3 * t2) * f1
             + (t3 - t2) * h * d1)
        df = ((6 * t2 - 6 * t) * f0 + (3 * t2 - 4 * t + 1) * h * d0 + (-6 * t2 + 6 * t) * f1
              + (3 * t2 - 2 * t) * h * d1) / h
        return f, df

    def inverse(self, f):
        """The v with f(v) = f (bisection on the monotone interpolant, to 1e-13 V)."""
        if not self.f[0] <= f <= self.f[-1]:
            raise ModelError(f"{self.what}: {f / 1e9:.6f} GHz lies outside its "
                             f"{self.f[0] / 1e9:.4f} .. {self.f[-1] / 1e9:.4f} GHz")
        lo, hi = self.v[0], self.v[-1]
        while hi - lo > 1e-13:
            mid = 0.5 * (lo + hi)
            if self(mid)[0] < f:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)


class Params:
    """The loop's parameters from a fit, at absolute passive factors (rscale_x, cscale_x).

    Against the fit, which is at its corner's (rscale, cscale):
      R2' = R2 rscale_x / rscale, C' = C cscale_x / cscale for C1, C2 and C3 (C3's share of
      regulator input and wires is scaled with it), R3' = R3 (a transistor),
      i_up', i_dn' = i rscale / rscale_x (the pump's V/R reference, the architecture,
      Loop plan: Icp R2 does not move with the resistors).
    """

    def __init__(self, fit, rscale_x=None, cscale_x=None):
        check_fit(fit, noise=False)
        self.fit = fit
        kr = 1.0 if rscale_x is None else float(rscale_x) / fit["rscale"]
        kc = 1.0 if cscale_x is None else float(cscale_x) / fit["cscale"]
        if not (kr > 0 and kc > 0 and math.isfinite(kr) and math.isfinite(kc)):
            raise ModelError(f"rscale_x {rscale_x!r} and cscale_x {cscale_x!r} must be > 0")
        self.rscale_x = fit["rscale"] * kr
        self.cscale_x = fit["cscale"] * kc
        f = fit["filter"]
        self.r2 = f["r2"] * kr
        self.c1, self.c2, self.c3 = f["c1"] * kc, f["c2"] * kc, f["c3"] * kc
        self.r3 = float(fit["gate"]["r3"])
        self.f_ref = float(fit["f_ref"])
        self.T = 1.0 / self.f_ref
        self.n = int(fit["n"])
        self.f_out = self.n * self.f_ref
        self.t_reset = float(fit["pfd"]["t_reset"])
        cp = fit["cp"]
        self.vctrl = np.asarray(cp["vctrl"], float)
        self.i_up = np.asarray(cp["i_up"], float) / kr
        self.i_dn = np.asarray(cp["i_dn"], float) / kr
        self.q_enable = float(cp["q_enable"])
        ldo = fit["ldo"]
        self.alpha, self.offset = float(ldo["alpha"]), float(ldo["offset"])
        self.wp = 2 * math.pi * float(ldo["pole_hz"])
        ring = fit["ring"]
        self.band = int(ring["band"])
        self.kvreg = float(ring["kvreg"])
        self.curve = Curve(ring["curves"][str(self.band)], f"band {self.band}'s curve")
        self.t_div = float(fit["div"]["delay"])
        self.temp_k = float(fit["temp"]) + 273.15

    def icp(self, vf, up, dn):
        """i = UP i_up(vf) - DN i_dn(vf), each linear between the fit's vctrl points."""
        if not up and not dn:
            return 0.0
        if not self.vctrl[0] - 1e-12 <= vf <= self.vctrl[-1] + 1e-12:
            raise ModelError(f"the pump's table covers vf {self.vctrl[0]:.4f} .. "
                             f"{self.vctrl[-1]:.4f} V; the loop reached {vf:.6f} V")
        i = 0.0
        if up:
            i += float(np.interp(vf, self.vctrl, self.i_up))
        if dn:
            i -= float(np.interp(vf, self.vctrl, self.i_dn))
        return i

    def vreg_of(self, vc):
        """The regulator's static law: vreg = alpha vc + offset."""
        return self.alpha * vc + self.offset

    def vc_for(self, f):
        """The vc at which the band gives f: f(band, alpha vc + offset) = f."""
        return (self.curve.inverse(f) - self.offset) / self.alpha

    def operating_point(self):
        """v_lock (vc = vf at 3.0 GHz, N f_ref), and Icp there: (i_up + i_dn)/2."""
        v = self.vc_for(self.f_out)
        icp = 0.5 * (self.icp(v, True, False) - self.icp(v, False, True))
        return v, icp


def ring_f(fit, band, vreg):
    """The ring's frequency in any band at vreg, for the band search.

    A band with two or more points: its interpolated curve (Curve). A band measured at one
    point (v1, f1), as the fit allows for the bands that the search only passes through:
      f(band, vreg) = f1 * f_b(vreg) / f_b(v1), b the fit's band,
    i.e. that band takes band b's relative shape over the few mV between its point and vreg.
    """
    check_fit(fit, noise=False)
    pts = fit["ring"]["curves"][str(int(band))]
    if len(pts) >= 2:
        return Curve(pts, f"band {band}'s curve")(vreg)[0]
    b = int(fit["ring"]["band"])
    cb = Curve(fit["ring"]["curves"][str(b)], f"band {b}'s curve (shape for band {band})")
    v1, f1 = pts[0]
    return f1 * cb(vreg)[0] / cb(v1)[0]


# ---------------------------------------------------------------------------- network
class Network:
    """The filter and the regulator, stepped exactly between events.

    State x = [vz, vf, vc, vreg, q], q = integral of vreg over the present step; input
    u = [i R2, 1] (the pump current into vf, as the volts it drops on R2, which keeps the
    augmented matrix's norm near that of A; and the constant that carries the offset):
      dvz/dt   = (vf - vz) / (R2 C2)
      dvf/dt   = (i - (vf - vz)/R2 - (vf - vc)/R3) / C1
      dvc/dt   = (vf - vc) / (R3 C3)
      dvreg/dt = wp (alpha vc + offset - vreg),   wp = 2 pi f_p
      dq/dt    = vreg
    x(t + h) = Phi x(t) + Gamma u, [[Phi, Gamma], [0, I]] = expm([[A, B], [0, 0]] h).
    """

    def __init__(self, p):
        if not (p.c1 > 0 and p.c3 > 0):
            raise ModelError("the edge-by-edge network needs C1 > 0 and C3 > 0 "
                             f"(fit: C1 {p.c1!r}, C3 {p.c3!r})")
        r2, r3, c1, c2, c3 = p.r2, p.r3, p.c1, p.c2, p.c3
        a = np.zeros((5, 5))
        a[0, 0], a[0, 1] = -1 / (r2 * c2), 1 / (r2 * c2)
        a[1, 0], a[1, 1], a[1, 2] = 1 / (r2 * c1), -(1 / r2 + 1 / r3) / c1, 1 / (r3 * c1)
        a[2, 1], a[2, 2] = 1 / (r3 * c3), -1 / (r3 * c3)
        a[3, 2], a[3, 3] = p.wp * p.alpha, -p.wp
        a[4, 3] = 1.0
        b = np.zeros((5, 2))
        b[1, 0] = 1 / (r2 * c1)
        b[3, 1] = p.wp * p.offset
        self.m = np.zeros((7, 7))
        self.m[:5, :5], self.m[:5, 5:] = a, b
        self.r2, self.c1 = r2, c1
        self._cache = {}

    def matrices(self, h):
        """(Phi(h), Gamma(h)) of a step of length h: Phi's columns for vz .. vreg, and
        Gamma's two columns."""
        e = self._cache.get(h)
        if e is None:
            if len(self._cache) > 256:
                self._cache.clear()
            x = expm(self.m * h)
            e = (np.ascontiguousarray(x[:5, :4]), x[:5, 5].copy(), x[:5, 6].copy())
            self._cache[h] = e
        return e

    def step(self, x, i, h):
        """State after h with a constant pump current i: Phi [x, 0] + Gamma [i R2, 1] (x
        holds vz, vf, vc, vreg); returns the new [vz, vf, vc, vreg] and q = integral of vreg."""
        phi, g0, g1 = self.matrices(h)
        y = phi @ x + g0 * (i * self.r2) + g1
        return y[:4], y[4]


def filter_step(fit, i, times):
    """vf and vc at each time after a current step i into vf, the network from rest at 0 V
    (the regulator and the pump take no part): x(t) = Phi(t) x0 + Gamma(t) [i, 1] with
    offset 0. Returns (vf, vc) arrays."""
    p = Params(fit)
    p.offset = 0.0
    net = Network(p)
    out_f, out_c = [], []
    for t in times:
        x, _ = net.step(np.zeros(4), float(i), float(t))
        out_f.append(x[1])
        out_c.append(x[2])
    return np.array(out_f), np.array(out_c)


# ---------------------------------------------------------------------------- linear loop
class LinearLoop:
    """The loop linearised at 3.0 GHz (N f_ref), in the band of the fit.

    With s = j 2 pi f:
      Y(s)     nodal admittance of [vz, vf, vc]:
                 [[s C2 + 1/R2, -1/R2, 0], [-1/R2, s C1 + 1/R2 + 1/R3, -1/R3],
                  [0, -1/R3, s C3 + 1/R3]]
      H(s)     = vc per pump current into vf = (Y^-1 [0, 1, 0])_vc  (filter and third pole)
      P(s)     = alpha / (1 + s/wp) * 2 pi Kvreg / s   (regulator pole, ring: rad per V)
      D(s)     = exp(-s (T/2 + t_div)): the sampling delay taken as half a reference period
                 (the phase of a zero-order hold, without its sinc magnitude, -0.04 dB at
                 5.5 MHz), and the divider's own delay
      G(s)     = Icp/(2 pi) H(s) P(s) D(s) / N   (open loop; Icp = (i_up + i_dn)/2 at v_lock)
    Closed loop, reference to output over N: T(s) = G/(1 + G); the output's phase noise
    high-pass (ring, regulator, filter, pump): 1/(1 + G).
    sampling=False leaves D out (the textbook continuous loop).
    """

    def __init__(self, fit, rscale_x=None, cscale_x=None, sampling=True):
        p = Params(fit, rscale_x, cscale_x)
        self.p = p
        self.v_lock, self.icp = p.operating_point()
        if not self.icp > 0:
            raise ModelError(f"Icp at v_lock {self.v_lock:.4f} V is {self.icp!r}")
        self.delay = (p.T / 2 + p.t_div) if sampling else 0.0

    def _solve(self, f, inj):
        p = self.p
        s = 2j * np.pi * np.asarray(f, dtype=float)
        g2, g3 = 1 / p.r2, 1 / p.r3
        y = np.zeros(s.shape + (3, 3), dtype=complex)
        y[..., 0, 0] = s * p.c2 + g2
        y[..., 0, 1] = y[..., 1, 0] = -g2
        y[..., 1, 1] = s * p.c1 + g2 + g3
        y[..., 1, 2] = y[..., 2, 1] = -g3
        y[..., 2, 2] = s * p.c3 + g3
        b = np.broadcast_to(np.asarray(inj, dtype=complex), s.shape + (3,))
        return np.linalg.solve(y, b[..., None])[..., 2, 0]

    def h(self, f):
        """H: vc per ampere into vf."""
        return self._solve(f, [0, 1, 0])

    def h_r2(self, f):
        """vc per ampere of R2's Norton noise current (into vf, out of vz)."""
        return self._solve(f, [-1, 1, 0])

    def h_r3(self, f):
        """vc per ampere of R3's Norton noise current (into vf, out of vc)."""
        return self._solve(f, [0, 1, -1])

    def p_ring(self, f):
        """P: output phase (rad) per volt at vc."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.p.alpha / (1 + s / self.p.wp) * 2 * np.pi * self.p.kvreg / s

    def g(self, f):
        """G(j 2 pi f), the open-loop gain."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (self.icp / (2 * np.pi) * self.h(f) * self.p_ring(f) * np.exp(-s * self.delay)
                / self.p.n)

    def phase_deg(self, f):
        """arg G in degrees, summed from its parts so that it never wraps:
        -90 (1/s) + arg H (in (-180, 0)) + arg(alpha/(1 + s/wp)) - 360 f delay."""
        f = np.asarray(f, dtype=float)
        s = 2j * np.pi * f
        return (-90.0 + np.degrees(np.angle(self.h(f)))
                + np.degrees(np.angle(1 / (1 + s / self.p.wp))) - 360.0 * f * self.delay)

    def crossover(self):
        """fc: |G(j 2 pi fc)| = 1 (log grid from 1 kHz to f_ref/2, then bisection)."""
        grid = np.logspace(3, math.log10(self.p.f_ref / 2), 600)
        mag = np.abs(self.g(grid))
        below = np.flatnonzero(mag < 1)
        if mag[0] < 1 or below.size == 0:
            raise ModelError("no gain crossover between 1 kHz and f_ref/2")
        k = below[0]
        return self._bisect(lambda x: 1 - abs(self.g(x)), grid[k - 1], grid[k])

    def bandwidth(self):
        """Closed-loop -3 dB: the highest f where |G/(1 + G)| >= 1/sqrt(2)."""
        grid = np.logspace(3, math.log10(self.p.f_ref / 2), 1200)
        g = self.g(grid)
        t = np.abs(g / (1 + g))
        above = np.flatnonzero(t >= 1 / math.sqrt(2))
        if above.size == 0 or above[-1] == grid.size - 1:
            raise ModelError("no closed-loop -3 dB point between 1 kHz and f_ref/2")
        k = above[-1]

        def fn(x):
            gx = self.g(x)
            return 1 / math.sqrt(2) - abs(gx / (1 + gx))
        return self._bisect(fn, grid[k], grid[k + 1])

    @staticmethod
    def _bisect(fn, lo, hi):
        """The root of fn between lo (fn < 0) and hi (fn >= 0), bisected in log f."""
        if not (fn(lo) < 0 <= fn(hi)):
            raise ModelError(f"bisection: no sign change between {lo:.6g} and {hi:.6g} Hz")
        for _ in range(200):
            mid = math.sqrt(lo * hi)
            if fn(mid) < 0:
                lo = mid
            else:
                hi = mid
            if hi / lo - 1 < 1e-12:
                break
        return math.sqrt(lo * hi)


def linear(fit, rscale_x=None, cscale_x=None, *, sampling=True):
    """Crossover fc (|G| = 1), closed-loop -3 dB bandwidth (|G/(1+G)| = 1/sqrt 2) and phase
    margin PM = 180 + arg G(j 2 pi fc) of the loop linearised at 3.0 GHz (LinearLoop), at
    absolute passive factors rscale_x, cscale_x (default: the fit's own; Params says how
    each part follows them). Returns a dict of plain numbers."""
    lp = LinearLoop(fit, rscale_x, cscale_x, sampling)
    p = lp.p
    fc = lp.crossover()
    out = {"fc_mhz": fc / 1e6, "bw_mhz": lp.bandwidth() / 1e6,
           "pm_deg": 180.0 + float(lp.phase_deg(fc)),
           "rscale": p.rscale_x, "cscale": p.cscale_x, "icp_ua": lp.icp * 1e6,
           "v_lock": float(lp.v_lock), "vreg_lock": float(p.vreg_of(lp.v_lock)),
           "kvco_ghz_per_v": p.alpha * p.kvreg / 1e9,
           "f_zero_mhz": 1 / (2 * math.pi * p.r2 * p.c2) / 1e6,
           "f_reg_mhz": p.wp / (2 * math.pi) / 1e6,
           "sampling_delay_ps": lp.delay * 1e12}
    if p.c1 > 0:
        out["f_c1_pole_mhz"] = (p.c1 + p.c2) / (2 * math.pi * p.r2 * p.c1 * p.c2) / 1e6
    if p.c3 > 0:
        out["f_third_pole_mhz"] = 1 / (2 * math.pi * p.r3 * p.c3) / 1e6
    return out


def extremes(fit):
    """linear() at the four passive extremes R x {0.8, 1.2}, C x {0.9, 1.1} (absolute
    factors, the design review R1): bw_min_mhz = min bw, bw_max_mhz = max bw,
    pm_min_deg = min PM over the four, and each extreme's fc, bw and PM under
    "r{R}_c{C}"."""
    each = {}
    for rx in (0.8, 1.2):
        for cx in (0.9, 1.1):
            lin = linear(fit, rx, cx)
            each[f"r{rx}_c{cx}"] = {k: lin[k] for k in ("fc_mhz", "bw_mhz", "pm_deg")}
    bws = [e["bw_mhz"] for e in each.values()]
    return {"bw_min_mhz": min(bws), "bw_max_mhz": max(bws),
            "pm_min_deg": min(e["pm_deg"] for e in each.values()), "extremes": each}


# ---------------------------------------------------------------------------- jitter
def _loglog(f_pts, y_pts, f, what):
    """y(f) by straight lines in log y against log f between the points; a density that
    holds a zero is taken straight in y against log f instead."""
    f_pts, y_pts = np.asarray(f_pts, float), np.asarray(y_pts, float)
    if f[0] < f_pts[0] * (1 - 1e-9) or f[-1] > f_pts[-1] * (1 + 1e-9):
        raise ModelError(f"{what} covers {f_pts[0]:.3g} .. {f_pts[-1]:.3g} Hz; the jitter "
                         f"needs {f[0]:.3g} .. {f[-1]:.3g} Hz")
    if np.all(y_pts > 0):
        return np.exp(np.interp(np.log(f), np.log(f_pts), np.log(y_pts)))
    return np.interp(np.log(f), np.log(f_pts), y_pts)


def jitter(fit, *, sampling=True, points=4001):
    """RMS jitter at the output (N f_ref), integrated over 10 kHz to 100 MHz, total and by
    source. An estimate from simulated sensitivities and device noise: ngspice has no
    periodic noise analysis, and its devices are silent in transient.

    One-sided output phase noise of each source, with G, H, P of LinearLoop at the fit's own
    corner, 1/(1+G) the loop's high-pass and N G/(1+G) its low-pass for the PFD's input:
      ring   S_ring(f) |1/(1+G)|^2                          (fit: pn_f, pn_sphi)
      ldo    v_n(f)^2 (Kvreg/f)^2 |1/(1+G)|^2                 (noise at vreg; 2 pi Kvreg/s)
      r2     (4kT/R2) |H_R2 P|^2 |1/(1+G)|^2                  (Norton current of 4kT R2)
      r3     (4kT/R3) |H_R3 P|^2 |1/(1+G)|^2                  (the gate's channel, mean R3)
      cp     i_n^2 d |H P|^2 |1/(1+G)|^2,   d = duty, default t_reset f_ref
      div    2 (2 pi f_ref sigma_div)^2 / f_ref * N^2 |G/(1+G)|^2  (white edge jitter
             sampled at f_ref: its variance over 0 .. f_ref/2)
    sigma_x = sqrt(integral S_x df) / (2 pi N f_ref) (trapezoids on a log grid of `points`);
    total = root sum of squares. Densities between the fit's points are straight in log-log;
    they must cover the band (never extrapolated). T = temp + 273.15 K.
    Returns picoseconds: total_ps, ring_ps, ldo_ps, r2_ps, r3_ps, cp_ps, div_ps.
    """
    check_fit(fit)
    lp = LinearLoop(fit, sampling=sampling)
    p = lp.p
    f = np.logspace(math.log10(JITTER_BAND[0]), math.log10(JITTER_BAND[1]), int(points))
    g = lp.g(f)
    hp2 = np.abs(1 / (1 + g)) ** 2
    lp2 = np.abs(g / (1 + g)) ** 2
    pr = lp.p_ring(f)
    kt4 = 4 * K_BOLTZMANN * p.temp_k
    cp = fit["cp"]
    duty = float(cp["duty"]) if "duty" in cp else p.t_reset * p.f_ref
    ring = fit["ring"]
    ldo = fit["ldo"]
    s = {
        "ring": _loglog(ring["pn_f"], ring["pn_sphi"], f, "fit['ring']['pn_f']") * hp2,
        "ldo": (_loglog(ldo["noise_f"], ldo["noise_v"], f, "fit['ldo']['noise_f']") ** 2
                * (p.kvreg / f) ** 2 * hp2),
        "r2": kt4 / p.r2 * np.abs(lp.h_r2(f) * pr) ** 2 * hp2,
        "r3": kt4 / p.r3 * np.abs(lp.h_r3(f) * pr) ** 2 * hp2,
        "cp": float(cp["i_noise"]) * duty * np.abs(lp.h(f) * pr) ** 2 * hp2,
        "div": (2 * (2 * math.pi * p.f_ref * float(fit["div"]["jitter"])) ** 2 / p.f_ref
                * p.n ** 2 * lp2),
    }
    out = {}
    for k, sk in s.items():
        var = float(np.sum(np.diff(f) * (sk[1:] + sk[:-1]) / 2))
        out[f"{k}_ps"] = math.sqrt(var) / (2 * math.pi * p.f_out) * 1e12
    out["total_ps"] = math.sqrt(sum(v * v for v in out.values()))
    return out


# ---------------------------------------------------------------------------- edge by edge
class EdgeLoop:
    """The loop edge by edge (see the module's docstring for its parts).

    Time advances from event to event (reference edges, divider edges, the PFD's reset, the
    pump's enable), in sub-steps of at most h_max = 250 ps. In a sub-step of length h the
    network is exact (Network) and the pump current, which depends on vf, is the mean of its
    values at the two ends (predictor and corrector on the same Phi, Gamma). The ring's phase
    over the sub-step takes f linear in vreg about the sub-step's mid value
    v_m = (vreg_a + vreg_b)/2:
      dphi = f(v_m) h + f'(v_m) (q - v_m h),   q = integral of vreg (exact, from Network),
    whose error is at most max|f''| dv^2 h / 8 cycles for a sub-step in which vreg moves by dv.
    A sub-step is halved until dv <= dv_max = sqrt(8 f eps / (max|f''| T)), eps = 0.01 ps, so
    the phase over a whole reference period is good to 0.01 ps of time (f'' from the band's
    interpolated curve; a straight curve needs no limit). A divider edge falls where the phase
    reaches the next multiple of N: that instant is solved by Newton's method on the same
    exact step (phase residual below 1e-9 cycles), and the PFD sees the edge t_div later.
    So every divider edge is good to 0.1 ps with margin, whatever the sub-step.
    """

    H_MAX = 250e-12
    EPS_T = 0.01e-12

    def __init__(self, p, x0, phi0, t0, ref_times, t_enable, pump=True):
        self.p = p
        self.net = Network(p)
        self.x = np.asarray(x0, dtype=float).copy()
        self.phi = float(phi0)
        self.t = float(t0)
        self.target = p.n * math.ceil(self.phi / p.n - 1e-12)
        if self.target <= self.phi:
            self.target += p.n
        self.ref = ref_times            # callable k -> time of reference edge k
        self.k = 0
        while self.ref(self.k) < self.t:
            self.k += 1
        self.t_enable = t_enable if pump else math.inf
        self.enabled = False
        self.up = self.dn = False
        self.t_rst = math.inf
        self.pending = []               # divider edges at the PFD, in time order
        if p.curve.f2max > 0:
            self.dv_max = math.sqrt(8 * p.f_out * self.EPS_T / (p.curve.f2max * p.T))
        else:
            self.dv_max = math.inf
        self.rec_t, self.rec_x, self.rec_f = [], [], []
        self.div_edges = []

    # one sub-step
    def _sub(self, x, h, up, dn):
        if self.enabled and (up or dn):
            i_a = self.p.icp(x[1], up, dn)
            y, q = self.net.step(x, i_a, h)
            y, q = self.net.step(x, 0.5 * (i_a + self.p.icp(y[1], up, dn)), h)
        else:
            y, q = self.net.step(x, 0.0, h)
        vm = 0.5 * (x[3] + y[3])
        f, df = self.p.curve(vm)
        return y, f * h + df * (q - vm * h)

    def _advance(self, t_to):
        """Advance to t_to, or to the next phase crossing before it; True at a crossing."""
        while self.t < t_to:
            h = min(self.H_MAX, t_to - self.t)
            while True:
                y, dphi = self._sub(self.x, h, self.up, self.dn)
                if abs(y[3] - self.x[3]) <= self.dv_max or h < 1e-15:
                    break
                h *= 0.5
            if self.phi + dphi >= self.target:
                tau = h * (self.target - self.phi) / dphi
                for _ in range(30):
                    yt, dt_phi = self._sub(self.x, tau, self.up, self.dn)
                    res = self.phi + dt_phi - self.target
                    if abs(res) < 1e-9:
                        break
                    tau = min(max(tau - res / self.p.curve(yt[3])[0], 0.0), h)
                else:
                    raise ModelError("the divider edge did not converge")
                self.x = yt
                self.t += tau
                self.phi = self.target
                self.target += self.p.n
                self.pending.append(self.t + self.p.t_div)
                return True
            self.x = y
            self.phi += dphi
            self.t = t_to if h == t_to - self.t else self.t + h
        return False

    def run_until(self, t_end):
        """Run to t_end, recording the state at every reference edge."""
        while True:
            t_ref = self.ref(self.k)
            t_div = self.pending[0] if self.pending else math.inf
            t_en = self.t_enable if not self.enabled else math.inf
            t_next = min(t_ref, t_div, self.t_rst, t_en)
            if self._advance(min(t_next, t_end)):
                continue                             # a divider edge was scheduled
            if t_next > t_end:
                return
            if t_next == self.t_rst:                 # the reset clears both flip-flops
                self.up = self.dn = False
                self.t_rst = math.inf
            if t_next == t_en:                       # cp_en with the PFD cleared until now
                self.enabled = True
                self.x[1] += self.p.q_enable / self.p.c1
            if t_next == t_ref:
                self.rec_t.append(t_ref)
                self.rec_x.append(self.x.copy())
                self.rec_f.append(self.p.curve(self.x[3])[0])
                self.k += 1
                if self.enabled and not self.up:
                    self.up = True
                    if self.dn:
                        self.t_rst = t_ref + self.p.t_reset
            if t_next == t_div:
                self.pending.pop(0)
                self.div_edges.append(t_div)
                if self.enabled and not self.dn:
                    self.dn = True
                    if self.up:
                        self.t_rst = t_div + self.p.t_reset

    def trajectory(self, t_from=-math.inf):
        """Per reference edge at or after t_from: t, err, vf, vc, vreg, f_ring (arrays).
        err = (the divider edge nearest the reference edge) - t_ref, positive when the
        divider lags; NaN where no divider edge has been seen."""
        t = np.asarray(self.rec_t)
        x = np.asarray(self.rec_x).reshape(-1, 4)
        keep = t >= t_from
        t, x = t[keep], x[keep]
        d = np.asarray(self.div_edges)
        if d.size:
            j = np.searchsorted(d, t)
            lo = d[np.clip(j - 1, 0, d.size - 1)]
            hi = d[np.clip(j, 0, d.size - 1)]
            err = np.where(np.abs(lo - t) <= np.abs(hi - t), lo, hi) - t
        else:
            err = np.full(t.shape, np.nan)
        return {"t": t, "err": err, "vf": x[:, 1], "vc": x[:, 2], "vreg": x[:, 3],
                "f_ring": np.asarray(self.rec_f)[keep]}


def simulate(fit, *, step=0.0, df_start=0.0, v0=None, cycles=200, pump=True, t_enable=None):
    """The edge-by-edge loop from a preset start (the loop bench's), at the fit's corner.

    Start: band b of the fit, vz = vf = vc = v0 and vreg = alpha v0 + offset, all at rest;
    v0 defaults to the vc at which f(b, vreg) = N f_ref + df_start (a start frequency error
    df_start). The reference edges fall at t_k = k T, k = 0 .. cycles-1; the divider's first
    edge would fall at t = step if nothing moved (a phase step: the reference comes `step`
    early, so the error starts at +step). The pump is enabled at t_enable (default
    step - 2 ns, as the loop bench does: 2 ns ahead of the divider's first edge), with
    R17's charge q_enable on vf, and the PFD cleared until then; t_enable <= 0 and
    t_enable <= step - 1 ps (so that no rounding puts that edge ahead of the enable).
    pump=False holds the pump off: the ring runs free.
    Returns per reference edge t (s), err (divider edge - reference edge, s), vf, vc, vreg
    (V) and f_ring (Hz), with v0, f0 (the start frequency) and the divider's edges.
    """
    p = Params(fit)
    cycles = int(cycles)
    if cycles < 2:
        raise ModelError(f"simulate: cycles = {cycles}: at least 2 needed")
    for name, val in (("step", step), ("df_start", df_start)):
        if not math.isfinite(val):
            raise ModelError(f"simulate: {name} = {val!r}")
    if v0 is None:
        v0 = p.vc_for(p.f_out + df_start)
    elif df_start != 0.0:
        raise ModelError("simulate: give v0 or df_start, not both")
    vreg0 = p.vreg_of(v0)
    f0 = p.curve(vreg0)[0]
    t_en = step - 2e-9 if t_enable is None else float(t_enable)
    if not t_en <= min(0.0, step - 1e-12):
        raise ModelError(f"simulate: t_enable {t_en!r} must come no later than the first "
                         f"reference edge (0), and 1 ps or more ahead of the divider's first "
                         f"edge ({step!r})")
    t_c1 = step - p.t_div                         # the first divider edge's phase crossing
    t0 = min(t_en, t_c1) - 0.1e-9                 # at rest before both
    phi0 = -f0 * (t_c1 - t0)
    loop = EdgeLoop(p, [v0, v0, v0, vreg0], phi0, t0, lambda k: k * p.T, t_en, pump)
    loop.run_until((cycles - 1) * p.T + p.T / 2)
    out = loop.trajectory(0.0)
    out.update({"v0": v0, "f0": f0, "band": p.band, "t_div_edges": np.asarray(loop.div_edges)})
    return out


def settled_index(err, band=LOCK_BAND, cycles=LOCK_CYCLES):
    """The index k of the first reference edge from which |err| <= band at every edge to the
    end of the run, if at least `cycles` edges lie in that stretch; None otherwise. A NaN
    error (no divider edge) is outside the band. A free-running ring with a frequency error
    drifts through the band and out: it never reads settled over a run long enough."""
    e = np.asarray(err, dtype=float)
    if e.ndim != 1:
        raise ModelError("settled_index: a 1-D error trajectory is needed")
    bad = ~(np.abs(e) <= band)
    k = int(np.flatnonzero(bad)[-1]) + 1 if bad.any() else 0
    return k if e.size - k >= cycles else None


def band_search(fit):
    """The controller's band search (the architecture, Controller), on the fit's curves.

    Hold at v_hold. Slot j (40 reference cycles) starts at T_pu + 40 j T; its count window
    is the last 32 cycles, after 8 of settling. vc during a count is v_hold + e(t), t the
    window's middle, e linear in t between the fit's vc_err_first (at the first count's
    start, T_pu + 8 T) and vc_err_close (at the close, after the fourth slot). The ring's
    frequency is ring_f(band, alpha vc + offset); the count over W = 32 cycles is
    floor(W f / (N f_ref)) (mirquad.search.count).
    Slots 0 .. 2: bit 2, 1, 0: keep the bit if the count <= W. Slot 3: count b and b+1 (b < 7)
    and keep the nearer to W (b on a tie). At band 0 or 7 a fifth slot counts again at the
    window-edge hold (0.31 VDD, 0.68 VDD; R6): a count still above W at band 0, or below W
    at band 7, is cal_fail. The close follows the last slot.
    Returns band, cal_fail (0/1), t_close and the counts [(slot, band, vc, f, count)].
    """
    p = Params(fit)
    h = fit["hold"]
    T = p.T
    t_first = T_POWER_UP + SETTLE_CYCLES * T
    slot = (SETTLE_CYCLES + search.W) * T
    t_close4 = T_POWER_UP + 4 * slot

    def vc_at(j):
        tm = T_POWER_UP + j * slot + (SETTLE_CYCLES + search.W / 2) * T
        a = (tm - t_first) / (t_close4 - t_first)
        return h["v_hold"] + h["vc_err_first"] + a * (h["vc_err_close"] - h["vc_err_first"])

    counts = []

    def count(j, band, vc):
        f = ring_f(fit, band, p.vreg_of(vc))
        c = search.count(f, p.n, p.f_ref, search.W)
        counts.append((j, band, vc, f, c))
        return c

    code = 0
    for j, bit in enumerate((2, 1, 0)):
        trial = code | (1 << bit)
        if count(j, trial, vc_at(j)) <= search.W:
            code = trial
    if code < 7:
        c0 = count(3, code, vc_at(3))
        c1 = count(3, code + 1, vc_at(3))
        if abs(c1 - search.W) < abs(c0 - search.W):
            code += 1
    n_slots = 4
    cal_fail = 0
    if code in (0, 7):
        v_tap = (0.31 if code == 0 else 0.68) * fit["vdd"]
        c = count(4, code, v_tap)
        cal_fail = int(c > search.W if code == 0 else c < search.W)
        n_slots = 5
    return {"band": code, "cal_fail": cal_fail, "t_close": T_POWER_UP + n_slots * slot,
            "counts": counts}


def cold_start(fit, *, phases=(0.125, 0.375, 0.625, 0.875), timeout=ACQUIRE_TIMEOUT):
    """Cold start to a settled phase (the specification's stretch row), from the fit.

    Power-up (128 ns), the band search (band_search), the close at t_close: the hold lets go
    of vf and vc at the fit's distances from v_hold at the close (the design review, R11),
    C2's node at hold.vz_err_close (it lags vf: the note on vf's settling), vreg at its
    law; the gate conducts from then
    on. The fit's figures are for a close at 768 ns with the hold at VDD/2 throughout. After a
    fifth (reach-check) slot they are used as they are, which understates the step: the hold's
    window-edge tap moves vf's divider as well as vc's (the vhold cell), so C2 follows the tap
    for that slot and sits some tens of mV from v_hold at the close (listed, reach-close). The
    pump is enabled at the next reference edge, t_en = t_close + T, with q_enable on
    vf and the PFD cleared until then; that edge is the first that the PFD sees. The ring
    has run free through the search, so its phase is unknown: each start phase p puts the
    divider's first edge after the enable at t_en + p T (had nothing moved), and the worst is
    kept.
    Lock rule: lock_us = t_ref,k (from power-up) of the first reference edge k from which the
    phase error stays within +-10 ps at every edge to the end of the run, with at least 32
    edges in that stretch (settled_index); the run goes on until 64 edges have stayed
    (so the stretch is confirmed by 32 more), or to the time-out of 2048 cycles after the
    enable. The lock detector itself declares lock 1024 cycles after that.
    A search that picks another band than the fit's (whose pump code and curve the fit holds)
    raises. cal_fail or no lock by the time-out give lock_us = inf.
    Returns lock_us (the worst start phase), lock_us_by_phase (by "p"), band, cal_fail, the
    search's counts, t_close_ns, t_enable_ns and the worst phase's trajectory (simulate's
    fields, t from power-up).
    """
    p = Params(fit)
    srch = band_search(fit)
    out = {"band": srch["band"], "cal_fail": srch["cal_fail"], "counts": srch["counts"],
           "t_close_ns": srch["t_close"] * 1e9}
    if srch["cal_fail"]:
        out.update({"lock_us": math.inf, "lock_us_by_phase": {}, "trajectory": None})
        return out
    if srch["band"] != p.band:
        raise ModelError(f"the search picks band {srch['band']} but the fit's pump code and "
                         f"curve are for band {p.band}: the fit is not self-consistent")
    h = fit["hold"]
    t_close = srch["t_close"]
    t_en = t_close + p.T
    out["t_enable_ns"] = t_en * 1e9
    vf = h["v_hold"] + h["vf_err_close"]
    vc = h["v_hold"] + h["vc_err_close"]
    vz = h["v_hold"] + h["vz_err_close"]
    x0 = [vz, vf, vc, p.vreg_of(vc)]
    f_close = p.curve(x0[3])[0]
    k0 = round(t_en / p.T)
    by_phase, worst = {}, None
    for ph in phases:
        if not 0 <= ph < 1:
            raise ModelError(f"cold_start: start phase {ph!r} must lie in [0, 1)")
        t_c1 = t_en + ph * p.T - p.t_div
        phi0 = -f_close * (t_c1 - t_close)
        loop = EdgeLoop(p, x0, phi0, t_close, lambda k: (k0 + k) * p.T, t_en)
        t_end, lock = t_en, math.inf
        while True:
            t_end = min(t_end + 64 * p.T, t_en + timeout * p.T)
            loop.run_until(t_end + p.T / 2)
            tr = loop.trajectory(t_en)
            k = settled_index(tr["err"], LOCK_BAND, 2 * LOCK_CYCLES)
            if k is not None:
                lock = float(tr["t"][k])
                break
            if t_end >= t_en + timeout * p.T - 1e-15:
                k = settled_index(tr["err"], LOCK_BAND, LOCK_CYCLES)
                lock = float(tr["t"][k]) if k is not None else math.inf
                break
        by_phase[f"{ph:g}"] = lock * 1e6
        if worst is None or lock * 1e6 > worst[0]:
            worst = (lock * 1e6, tr)
    out["lock_us_by_phase"] = by_phase
    out["lock_us"] = worst[0]
    out["trajectory"] = worst[1]
    return out


# ---------------------------------------------------------------------------- agreement
def agreement(t_model, err_model, t_tran, err_tran, step):
    """model_err_pct = 100 max_k |e_model(t_k) - e_tran(t_k)| / |step|, the row
    model_agreement (<= 20 %).

    Times are seconds after the step (its first reference edge at 0); samples before 0 are
    left out. t_k are the model's reference edges inside the span of the transistor run's
    edges; e_tran is interpolated linearly onto them (both are sampled at reference edges,
    so this moves a transistor sample only by the two runs' edge misalignment). At least two
    shared edges are needed. Raises on NaN, unequal lengths, time not increasing, or a zero
    step.
    """
    step = float(step)
    if not (math.isfinite(step) and step != 0.0):
        raise ModelError(f"agreement: step {step!r} must be a finite non-zero time")
    arrs = []
    for name, t, e in (("model", t_model, err_model), ("transistor", t_tran, err_tran)):
        t = np.asarray(t, dtype=float)
        e = np.asarray(e, dtype=float)
        if t.ndim != 1 or e.ndim != 1 or t.size != e.size:
            raise ModelError(f"agreement: the {name} trajectory needs 1-D times and errors of "
                             f"one length ({t.shape} and {e.shape})")
        if not (np.all(np.isfinite(t)) and np.all(np.isfinite(e))):
            raise ModelError(f"agreement: the {name} trajectory holds NaN or inf")
        if np.any(np.diff(t) <= 0):
            raise ModelError(f"agreement: the {name} trajectory's times must increase")
        keep = t >= 0
        arrs.append((t[keep], e[keep]))
    (tm, em), (tx, ex) = arrs
    if tx.size < 2:
        raise ModelError("agreement: the transistor trajectory has fewer than 2 edges after "
                         "the step")
    shared = (tm >= tx[0] - 1e-15) & (tm <= tx[-1] + 1e-15)
    if np.count_nonzero(shared) < 2:
        raise ModelError("agreement: the two trajectories share fewer than 2 reference edges")
    gap = np.abs(em[shared] - np.interp(tm[shared], tx, ex))
    return float(100.0 * np.max(gap) / abs(step))


def load_fit(path):
    """Read a fit from a JSON file and check it."""
    with open(path) as f:
        fit = json.load(f)
    return check_fit(fit)
