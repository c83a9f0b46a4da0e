"""Measurements on simulated clock waveforms: edges, frequency, PFD phase error, lock,
settling, reference spur, supply power, and the worst of a set.

Every function states the definition that it computes. Each one raises MeasureError (a
ValueError) rather than return a figure from input that cannot give one: too few samples
or edges, NaN, a window that holds no whole period, or an unknown option.
Times are in seconds, frequencies in hertz, phases in radians.
"""
import math
from collections.abc import Mapping

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from the data given."""


def _vector(x, what, nmin=0):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1:
        raise MeasureError(f"{what}: expected a 1-D array, got shape {a.shape}")
    if a.size < nmin:
        raise MeasureError(f"{what}: {a.size} values, at least {nmin} needed")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{what}: holds NaN or inf")
    return a


def _series(t, v, what, nmin=2):
    """A time grid and its samples: 1-D, equal lengths, finite, time never going back."""
    t = _vector(t, f"{what} time", nmin)
    v = _vector(v, f"{what} samples", nmin)
    if t.size != v.size:
        raise MeasureError(f"{what}: {t.size} times but {v.size} samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{what}: time goes backwards")
    return t, v


def _edges(x, what, nmin=0):
    """Edge times: 1-D, finite, strictly increasing."""
    e = _vector(x, what, nmin)
    if np.any(np.diff(e) <= 0):
        raise MeasureError(f"{what}: edge times must increase strictly")
    return e


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses `level`, by linear interpolation between samples.

    A rising crossing lies between samples i and i+1 with v[i] < level <= v[i+1]; a falling
    one with v[i] > level >= v[i+1]. edge is "rise" or "fall". Needs at least 2 samples.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _series(t, v, "crossings")
    d = v - float(level)
    if edge == "rise":
        i = np.flatnonzero((d[:-1] < 0) & (d[1:] >= 0))
    else:
        i = np.flatnonzero((d[:-1] > 0) & (d[1:] <= 0))
    d0, d1 = d[i], d[i + 1]
    return t[i] + (t[i + 1] - t[i]) * (d0 / (d0 - d1))


def frequency(edges):
    """Mean frequency of a train of like edges: (n - 1) / (t_last - t_first)."""
    e = _edges(edges, "frequency: edges", 2)
    return (e.size - 1) / (e[-1] - e[0])


def phase_error(ref_edges, div_edges, period=None):
    """PFD phase error as a time, at each reference rising edge.

    err = (nearest divider rising edge) - t_ref: positive when the divider lags. A reference
    edge is kept only when a divider edge lies strictly within half a reference period of
    it. The period is `period` if given, else the median spacing of the reference edges.
    Returns (t_ref, err) as arrays of the kept pairs.
    """
    ref = _edges(ref_edges, "phase_error: reference edges", 1 if period else 2)
    div = _edges(div_edges, "phase_error: divider edges")
    T = float(period) if period else float(np.median(np.diff(ref)))
    if not T > 0:
        raise MeasureError(f"phase_error: reference period {T} is not positive")
    if div.size == 0:
        return ref[:0], ref[:0]
    j = np.searchsorted(div, ref)
    lo = div[np.clip(j - 1, 0, div.size - 1)]
    hi = div[np.clip(j, 0, div.size - 1)]
    near = np.where(np.abs(lo - ref) <= np.abs(hi - ref), lo, hi)
    err = near - ref
    keep = np.abs(err) < T / 2
    return ref[keep], err[keep]


def lock(ref_edges, div_edges, out_edges, f_target, f_ref, cycles=10, err_max=25e-12,
         drift_max=2e-12, ftol=1e-4, f_err_start=None, start_frac=0.1):
    """Whether a loop is locked at its end, and why not.

    The window is the last `cycles` reference cycles: from the reference edge `cycles`
    before the last one to the last one. Locked when, over that window,
      - every reference edge has a divider edge within half a reference period (1/f_ref),
      - the phase error (see phase_error) at each of its cycles+1 reference edges stays
        within +-err_max,
      - the error drifts by at most drift_max in all (max - min over the window),
      - the mean output frequency (frequency of the output edges inside the window) is
        f_target within ftol, relative,
      - and, when the run started with a frequency error f_err_start (relative), the loop has
        removed all but start_frac of it: |f_out / f_target - 1| <= start_frac * |f_err_start|.
    err_max (25 ps) bounds the static phase offset that a locked loop keeps: the pump's
    mismatch over its reset pulse, its leakage over a reference period and the skew of the
    PFD's two inputs, a few ps each (design review R16: a free-running clock 28 ppm fast with a
    50 ps offset passes drift and frequency over 10 cycles, and must read unlocked). A start
    with a frequency error that a dead loop can't hide (R16) is the bench's part; f_err_start
    makes the judgement use it.
    Fewer than `cycles` reference cycles, or a missing divider edge, give False. Pass the
    reference edges up to half a reference period before the end of the run, so that a
    lagging divider edge is not cut off by the end of the data.
    Returns (locked, details) with details err_mean, err_drift, err_abs_max (s), f_out (Hz),
    f_err_rel (f_out / f_target - 1) and reason ('' when locked).
    """
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"lock: cycles must be a positive whole number, not {cycles}")
    cycles = int(cycles)
    if not (f_ref > 0 and f_target > 0):
        raise MeasureError(f"lock: f_ref {f_ref} and f_target {f_target} must be positive")
    if f_err_start is not None and not (math.isfinite(f_err_start) and f_err_start != 0):
        raise MeasureError(f"lock: f_err_start {f_err_start} must be a finite, non-zero error")
    ref = _edges(ref_edges, "lock: reference edges")
    div = _edges(div_edges, "lock: divider edges")
    out = _edges(out_edges, "lock: output edges")
    nan = float("nan")
    det = {"err_mean": nan, "err_drift": nan, "err_abs_max": nan, "f_out": nan,
           "f_err_rel": nan, "reason": ""}
    if ref.size < cycles + 1:
        det["reason"] = (f"only {max(ref.size - 1, 0)} reference cycles, {cycles} needed")
        return False, det
    win = ref[-(cycles + 1):]
    t_ref, err = phase_error(win, div, period=1.0 / f_ref)
    if t_ref.size < win.size:
        miss = np.setdiff1d(win, t_ref)
        det["reason"] = (f"no divider edge within half a reference period of the reference "
                         f"edge at {miss[0]:.6e} s ({miss.size} missing in the window)")
        return False, det
    det["err_mean"] = float(np.mean(err))
    det["err_drift"] = float(np.max(err) - np.min(err))
    det["err_abs_max"] = float(worst(np.abs(err), "max"))
    oe = out[(out >= win[0]) & (out <= win[-1])]
    reasons = []
    if oe.size < 2:
        reasons.append(f"{oe.size} output edges in the window")
    else:
        det["f_out"] = float(frequency(oe))
        det["f_err_rel"] = det["f_out"] / f_target - 1.0
        if abs(det["f_err_rel"]) > ftol:
            reasons.append(f"output frequency {det['f_out']:.9e} Hz is off f_target by "
                           f"{det['f_err_rel']:.3e} (tolerance {ftol:.1e})")
        if f_err_start is not None and abs(det["f_err_rel"]) > start_frac * abs(f_err_start):
            reasons.append(f"the loop kept {det['f_err_rel']:.3e} of its start frequency error "
                           f"{f_err_start:.3e} (at most {start_frac:.0%} of it may remain)")
    if det["err_abs_max"] > err_max:
        reasons.append(f"phase error reaches {det['err_abs_max'] * 1e12:.2f} ps "
                       f"(limit {err_max * 1e12:.2f} ps)")
    if det["err_drift"] > drift_max:
        reasons.append(f"phase error drifts {det['err_drift'] * 1e12:.3f} ps over "
                       f"{cycles} cycles (limit {drift_max * 1e12:.3f} ps)")
    det["reason"] = "; ".join(reasons)
    return not reasons, det


def settle_time(t_err, err, t_step, band=5e-12, nfinal=10):
    """Settling time of a phase error after a step at t_step.

    final = mean of the last `nfinal` (10) errors. The settling instant is where
    |err - final| last enters the band and then stays in it to the end; between the last
    sample outside the band and the next one it is found by linear interpolation of
    |err - final|. Returns that instant - t_step; when every sample at or after t_step is
    in the band, the time of the first of them - t_step (0 if one lies at t_step). Samples
    before t_step are ignored. Raises with
    fewer than nfinal + 1 samples after the step, or when it never settles (a sample of the
    last nfinal lies outside the band).
    """
    t, e = _series(t_err, err, "settle_time")
    sel = t >= t_step
    t, e = t[sel], e[sel]
    if t.size < nfinal + 1:
        raise MeasureError(f"settle_time: {t.size} samples after the step, at least "
                           f"{nfinal + 1} needed")
    final = float(np.mean(e[-nfinal:]))
    dev = np.abs(e - final)
    if np.any(dev[-nfinal:] > band):
        raise MeasureError(f"settle_time: never settles: the last {nfinal} errors spread "
                           f"{np.ptp(e[-nfinal:]) * 1e12:.3f} ps, band +-{band * 1e12:.3f} ps")
    outside = np.flatnonzero(dev > band)
    if outside.size == 0:
        return float(t[0] - t_step)
    i = outside[-1]
    tc = t[i] + (t[i + 1] - t[i]) * (dev[i] - band) / (dev[i] - dev[i + 1])
    return float(tc - t_step)


def spur_dbc(out_edges, f_ref, harmonics=None):
    """Largest reference sideband of a clock, in dBc, from its rising edges.

    The edges are cut to the largest whole number M >= 2 of reference periods from the
    first edge (edges at t - t_0 < M/f_ref - T_out/2, so N edges sample M periods). Their
    phase is phi_k = 2 pi (t_k - t_fit_k) / T_out, t_fit the best straight line
    t_0 + k T_out. The amplitude beta_m of phi at each m f_ref is its Fourier component over
    the M periods. The line and the components are fitted together by least squares (line
    plus cos and sin at each harmonic): over whole periods this is the plain Fourier
    component, but a straight line fitted alone would take up part of a sideband
    (6/(pi m M)^2 of beta at worst). Narrow-band PM of peak deviation beta puts beta/2 in
    each first-order sideband: dBc = 20 log10(beta_m / 2).
    harmonics: the m to search, default 1 .. f_out / (2 f_ref) (a harmonic at exactly
    half the output frequency is seen through its cosine part only).
    Returns (dBc, m) of the largest. Raises on fewer than 2 whole reference cycles.
    """
    e = _edges(out_edges, "spur_dbc: output edges", 3)
    if not f_ref > 0:
        raise MeasureError(f"spur_dbc: f_ref {f_ref} is not positive")
    span = e[-1] - e[0]
    M = math.floor(span * f_ref + 1e-6)
    if M < 2:
        raise MeasureError(f"spur_dbc: the edges cover {span * f_ref:.3f} reference cycles, "
                           "at least 2 whole ones needed")
    t_out = span / (e.size - 1)
    x = e - e[0]
    x = x[x < M / f_ref - t_out / 2]
    n = x.size
    nyq = 0.5 * (n - 1) / x[-1]
    if harmonics is None:
        harmonics = list(range(1, math.floor(nyq / f_ref * (1 + 1e-6)) + 1))
        if not harmonics:
            raise MeasureError(f"spur_dbc: f_ref {f_ref:.6e} Hz lies above half the output "
                               f"frequency {2 * nyq:.6e} Hz")
    harmonics = [int(m) for m in harmonics]
    for m in harmonics:
        if m < 1 or m * f_ref > nyq * (1 + 1e-6):
            raise MeasureError(f"spur_dbc: harmonic {m} is outside 1 .. f_out / (2 f_ref)")
    cols = [np.ones(n), np.arange(n) / n]
    which = []
    for m in harmonics:
        w = 2 * np.pi * m * f_ref * x
        c, s = np.cos(w), np.sin(w)
        cols.append(c)
        which.append((m, len(cols) - 1, None))
        if np.sqrt(np.mean(s * s)) > 0.05:  # at half f_out the sine is not observable
            cols.append(s)
            which[-1] = (m, len(cols) - 2, len(cols) - 1)
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), x, rcond=None)
    t_per = coef[1] / n
    dbc = []
    for m, ic, js in which:
        amp = math.hypot(coef[ic], coef[js] if js is not None else 0.0)
        beta = 2 * np.pi * amp / t_per
        dbc.append(20 * math.log10(beta / 2) if beta > 0 else -math.inf)
    k = argworst(dbc, "max")
    return dbc[k], which[k][0]


def power(t, i_supply, vdd, t0, t1, f_ref):
    """Mean power that a supply delivers, over whole reference periods.

    The window runs from t0 over the largest whole number n of reference periods that fits
    in [t0, t1]: [t0, t0 + n/f_ref]. P = (1 / (n/f_ref)) * integral of vdd * i_supply dt,
    by the trapezoidal rule on the simulator's own time grid, the window's ends
    interpolated. vdd is a number or an array on the same grid.
    Sign: i_supply is the current OUT of the supply's positive terminal, positive when the
    supply delivers power. ngspice reports i(Vdd) as the current into the source's
    positive terminal, negative for a supply that delivers, so pass -i(vdd).
    Raises when the window holds no whole reference period or lies outside the data.
    """
    t, i = _series(t, i_supply, "power")
    v = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    if not np.all(np.isfinite(v)):
        raise MeasureError("power: vdd holds NaN or inf")
    if not f_ref > 0:
        raise MeasureError(f"power: f_ref {f_ref} is not positive")
    n = math.floor((t1 - t0) * f_ref + 1e-9)
    if n < 1:
        raise MeasureError(f"power: [{t0:.6e}, {t1:.6e}] s holds no whole reference period "
                           f"of {1 / f_ref:.6e} s")
    a, b = float(t0), float(t0) + n / f_ref
    tol = 1e-9 / f_ref
    if a < t[0] - tol or b > t[-1] + tol:
        raise MeasureError(f"power: window [{a:.6e}, {b:.6e}] s lies outside the data "
                           f"[{t[0]:.6e}, {t[-1]:.6e}] s")
    p = v * i
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    pp = np.concatenate(([np.interp(a, t, p)], p[inside], [np.interp(b, t, p)]))
    energy = float(np.sum(np.diff(tt) * (pp[1:] + pp[:-1]) / 2))
    return energy / (b - a)


def _worst_items(values, kind):
    if kind not in ("max", "min"):
        raise MeasureError(f"worst: kind must be 'max' or 'min', not {kind!r}")
    keys = list(values.keys()) if isinstance(values, Mapping) else None
    vals = list(values.values()) if keys is not None else list(values)
    if not vals:
        raise MeasureError("worst: no values")
    a = np.asarray(vals, dtype=float)
    if a.ndim != 1 or np.any(np.isnan(a)):
        raise MeasureError("worst: values must be a flat set of numbers without NaN")
    return keys, a


def argworst(values, kind="max"):
    """Index (or key, for a mapping) of the worst value: the largest for kind "max", the
    smallest for "min"; the first one on a tie. NaN raises: it would hide a failure."""
    keys, a = _worst_items(values, kind)
    k = int(np.argmax(a) if kind == "max" else np.argmin(a))
    return keys[k] if keys is not None else k


def worst(values, kind="max"):
    """The worst of a set of values (a sequence, or a mapping such as figures by corner):
    the largest for kind "max", the smallest for "min". NaN or an empty set raises."""
    keys, a = _worst_items(values, kind)
    return float(np.max(a) if kind == "max" else np.min(a))
