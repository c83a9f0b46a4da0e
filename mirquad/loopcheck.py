"""Judgements of the loop bench on its measured edges, errors and filter voltages: the model's
lock window, the count (N output periods in each divider period), the sign and size of the
filter's net charge, and that charge from the filter's node voltages.

Every function states what it judges. Each one raises LoopCheckError (a ValueError) rather
than give a judgement from input that cannot give one: NaN or inf, arrays of unequal length,
time or edges that do not increase, an empty edge list, an expected charge of zero, a window
outside the data. A judgement that can't be made is never a pass.
Times are in seconds, charges in coulombs, capacitances in farads, voltages in volts.
"""
import math
import numbers

import numpy as np


class LoopCheckError(ValueError):
    """A judgement that cannot be made from the data given."""


def _number(x, what):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise LoopCheckError(f"{what}: {x!r} is not a number") from None
    if not math.isfinite(v):
        raise LoopCheckError(f"{what}: {x!r} is not a finite number")
    return v


def _vector(x, what, nmin=1):
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise LoopCheckError(f"{what}: not an array of numbers") from None
    if a.ndim != 1:
        raise LoopCheckError(f"{what}: expected a 1-D array, got shape {a.shape}")
    if a.size < nmin:
        raise LoopCheckError(f"{what}: {a.size} values, at least {nmin} needed")
    if not np.all(np.isfinite(a)):
        raise LoopCheckError(f"{what}: holds NaN or inf")
    return a


def _increasing(x, what, nmin=1):
    a = _vector(x, what, nmin)
    if np.any(np.diff(a) <= 0):
        raise LoopCheckError(f"{what}: must increase strictly")
    return a


def _whole(x, what, least):
    if isinstance(x, bool) or not isinstance(x, numbers.Integral) or x < least:
        raise LoopCheckError(f"{what}: {x!r} must be a whole number of at least {least}")
    return int(x)


def lock_window_end(t, err, f_start, t_ref, win, drift=1.5e-12, err_max=20e-12):
    """The end of the first window of `win` reference cycles from which every later window
    would pass the lock judgement with margin (drift <= 1.5 of 2 ps, |error| <= 20 of 25 ps,
    the frequency error from the window's error slope within 100 ppm and 8 % of the start's);
    None if none does.

    t, err: the phase error err (s) at the reference edges t (s), one a cycle; a window is
    win + 1 consecutive errors, its frequency error (err_last - err_first) / (win t_ref).
    f_start: the start's relative frequency error (non-zero). Returns t at the window's last
    edge."""
    t = _increasing(t, "lock_window_end: times")
    win = _whole(win, "lock_window_end: window", 1)
    e = _vector(err, "lock_window_end: errors", win + 1)
    if t.size != e.size:
        raise LoopCheckError(f"lock_window_end: {t.size} times but {e.size} errors")
    f_start = _number(f_start, "lock_window_end: start frequency error")
    if f_start == 0:
        raise LoopCheckError("lock_window_end: the start frequency error must be non-zero")
    t_ref = _number(t_ref, "lock_window_end: reference period")
    drift = _number(drift, "lock_window_end: drift")
    err_max = _number(err_max, "lock_window_end: largest error")
    if not (t_ref > 0 and drift > 0 and err_max > 0):
        raise LoopCheckError(f"lock_window_end: t_ref {t_ref}, drift {drift} and err_max "
                             f"{err_max} must be positive")
    ok_from = None
    for k in range(len(e) - win):
        w = e[k:k + win + 1]
        f_err = (w[-1] - w[0]) / (win * t_ref)
        good = (np.ptp(w) <= drift and np.max(np.abs(w)) <= err_max and
                abs(f_err) <= min(1e-4, 0.08 * abs(f_start)))
        if good and ok_from is None:
            ok_from = k
        elif not good:
            ok_from = None
    return None if ok_from is None else float(t[ok_from + win])


def cycle_counts(div_edges, out_edges, t_from, t_to):
    """The output rising edges counted in each divider period, in order: a period runs from
    one divider rising edge to the next, [a, b) (an output edge on a divider edge counts in the
    period that the divider edge starts), and is counted when both of its divider edges lie
    after t_from and at or before t_to. Returns a list of ints (empty if fewer than two
    divider edges lie in the window)."""
    div = _increasing(div_edges, "cycle_counts: divider edges")
    out = _increasing(out_edges, "cycle_counts: output edges")
    t_from = _number(t_from, "cycle_counts: window start")
    t_to = _number(t_to, "cycle_counts: window end")
    if not t_to > t_from:
        raise LoopCheckError(f"cycle_counts: the window [{t_from:.6e}, {t_to:.6e}] s is empty")
    dv = div[(div > t_from) & (div <= t_to)]
    return [int(np.count_nonzero((out >= a) & (out < b))) for a, b in zip(dv, dv[1:])]


def counts_ok(counts, n, cycles):
    """1 when the divider periods counted (cycle_counts) hold n output periods each and there
    are at least `cycles` divider edges in the window (cycles - 1 whole periods), else 0."""
    n = _whole(n, "counts_ok: division ratio", 1)
    cycles = _whole(cycles, "counts_ok: cycles", 2)
    c = list(counts)
    for x in c:
        if (isinstance(x, bool) or not isinstance(x, numbers.Real) or not math.isfinite(x)
                or x < 0 or x != int(x)):
            raise LoopCheckError(f"counts_ok: count {x!r} is not a whole number of periods")
    return int(len(c) + 1 >= cycles and all(x == n for x in c))


def charge_ok(q, q_expected, tol=0.5):
    """1 when the filter's net charge q has the sign of the charge q_expected that the PFD's
    measured errors ask of the pump, and lies within tol * |q_expected| of it; else 0."""
    q = _number(q, "charge_ok: charge")
    q_expected = _number(q_expected, "charge_ok: expected charge")
    tol = _number(tol, "charge_ok: tolerance")
    if q_expected == 0:
        raise LoopCheckError("charge_ok: an expected charge of zero gives no sign to judge")
    if not tol >= 0:
        raise LoopCheckError(f"charge_ok: tolerance {tol} is negative")
    return int(np.sign(q) == np.sign(q_expected) and abs(q - q_expected) <= tol * abs(q_expected))


def filter_charge(c1, c2, c3, t, vf, vz, vc, ta, tb):
    """Net charge the pump put on the filter between ta and tb: C1 dvf + C2 dvz + C3 dvc, the
    voltages linearly interpolated on the time grid t; ta < tb, both within the data."""
    caps = [_number(c, f"filter_charge: c{i}") for i, c in enumerate((c1, c2, c3), 1)]
    if any(c < 0 for c in caps):
        raise LoopCheckError(f"filter_charge: negative capacitance in {caps}")
    t = _increasing(t, "filter_charge: time", 2)
    nodes = [_vector(v, f"filter_charge: {name}", 2)
             for v, name in ((vf, "vf"), (vz, "vz"), (vc, "vc"))]
    for v, name in zip(nodes, ("vf", "vz", "vc")):
        if v.size != t.size:
            raise LoopCheckError(f"filter_charge: {t.size} times but {v.size} {name} samples")
    ta = _number(ta, "filter_charge: ta")
    tb = _number(tb, "filter_charge: tb")
    if not t[0] <= ta < tb <= t[-1]:
        raise LoopCheckError(f"filter_charge: [{ta:.6e}, {tb:.6e}] s is not a window within "
                             f"the data [{t[0]:.6e}, {t[-1]:.6e}] s")
    q = 0.0
    for c, v in zip(caps, nodes):
        q += c * (np.interp(tb, t, v) - np.interp(ta, t, v))
    return float(q)
