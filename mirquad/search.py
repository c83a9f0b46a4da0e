"""Figures of the ring's tuning curves, and the band search that the controller makes.

A curve is a list of (vc_v, f_hz, vreg_v) points of one band, measured at rising vc. Between
points, frequency is interpolated linearly in vc. The ring bench runs every band at the window's
ends, VDD/2 and a level midway on each side, about 75 mV apart; with the regulator's
vreg = 0.5 vc + 0.325 VDD the curves bend little over that, and a figure read between points
carries about 0.2 % of interpolation error in frequency, under 1 mV of vc (the note on the ring
bench's CI time).

The search (architecture, section Controller): with the hold at VDD/2, for each band bit from
the MSB, set it and count divider edges over W = 32 reference cycles; keep the bit if the count
is at most W. Then count band b+1 too and keep the nearer of the two (R6). The count of a ring at
f divided by N over W reference cycles is floor(W * f / (N * f_ref)).
"""
import math

F_REF = 250e6
W = 32
N_RANGE = range(8, 14)


class CurveError(ValueError):
    """A tuning curve that is missing, too short, or does not cover what is asked of it."""


def _points(curve, lo=None, hi=None):
    pts = sorted((v, f) for v, f, *_ in curve
                 if (lo is None or v >= lo - 1e-9) and (hi is None or v <= hi + 1e-9))
    if len(pts) < 2:
        raise CurveError("a tuning curve needs at least two points in the range asked")
    return pts


def f_at(curve, v):
    """Frequency of a band at vc = v, by linear interpolation; v must lie within the curve."""
    pts = _points(curve)
    if not pts[0][0] - 1e-9 <= v <= pts[-1][0] + 1e-9:
        raise CurveError(f"vc = {v} V lies outside the measured curve")
    for (v0, f0), (v1, f1) in zip(pts, pts[1:]):
        if v0 - 1e-9 <= v <= v1 + 1e-9 and v1 > v0:
            return f0 + (f1 - f0) * (v - v0) / (v1 - v0)
    return pts[-1][1]


def vc_for(curve, f, lo=0.0, hi=1.0):
    """The vc at which a band gives frequency f, within [lo, hi]; None if it never does."""
    pts = _points(curve, lo, hi)
    for (v0, f0), (v1, f1) in zip(pts, pts[1:]):
        if f0 <= f <= f1 and f1 > f0:
            return v0 + (v1 - v0) * (f - f0) / (f1 - f0)
    return None


def count(f, n, f_ref=F_REF, w=W):
    """Divider edges over w reference cycles for a ring at f divided by n."""
    if n <= 0 or f_ref <= 0:
        raise ValueError("n and f_ref must be positive")
    return math.floor(w * f / (n * f_ref) + 1e-9)


def pick_band(f_of_band, n, f_ref=F_REF, w=W):
    """The band that the open-loop binary search keeps for divide ratio n.

    f_of_band(b) gives band b's frequency at the hold voltage: a measured curve read at VDD/2
    (at_hold), or a run of the ring group. It is asked once at most for each band, in the
    search's own order, so a caller that runs a band only when asked pays for no other."""
    counts = {}

    def c(b):
        if b not in counts:
            counts[b] = count(f_of_band(b), n, f_ref, w)
        return counts[b]

    code = 0
    for bit in (2, 1, 0):
        trial = code | (1 << bit)
        if c(trial) <= w:
            code = trial
    if code < 7 and abs(c(code + 1) - w) < abs(c(code) - w):
        code += 1
    return code


def at_hold(curves, v_hold):
    """The frequency-of-band function of a set of curves at vc = v_hold, for pick_band."""
    if sorted(curves) != list(range(8)):
        raise CurveError("the search needs the curves of all eight bands")
    return lambda b: f_at(curves[b], v_hold)


def kvco(curve, f, lo=0.0, hi=1.0):
    """Slope d f / d vc (Hz/V) of the segment of the curve that holds f."""
    pts = _points(curve, lo, hi)
    for (v0, f0), (v1, f1) in zip(pts, pts[1:]):
        if f0 <= f <= f1 and v1 > v0:
            return (f1 - f0) / (v1 - v0)
    raise CurveError(f"{f / 1e9:.3f} GHz lies outside the curve")


def overlap_pct(curves, window):
    """Worst overlap of adjacent bands over the window, as a share of the wider band's span."""
    lo, hi = window
    worst = None
    for b in sorted(curves)[:-1]:
        a_lo, a_hi = f_at(curves[b], lo), f_at(curves[b], hi)
        b_lo, b_hi = f_at(curves[b + 1], lo), f_at(curves[b + 1], hi)
        span = max(a_hi - a_lo, b_hi - b_lo)
        if span <= 0:
            return 0.0
        ov = 100.0 * (a_hi - b_lo) / span
        worst = ov if worst is None else min(worst, ov)
    if worst is None:
        raise CurveError("overlap needs at least two bands")
    return worst


def monotonic(curves, window):
    """1 if f rises with vc in every band and with the band at every vc of the window, else 0."""
    lo, hi = window
    for c in curves.values():
        fs = [f for _, f in _points(c, lo, hi)]
        if any(b <= a for a, b in zip(fs, fs[1:])):
            return 0
    levels = sorted({round(v, 6) for c in curves.values() for v, f in _points(c, lo, hi)})
    for v in levels:
        fs = [f_at(curves[b], v) for b in sorted(curves)]
        if any(b <= a for a, b in zip(fs, fs[1:])):
            return 0
    return 1


def reach(curves, vdd, window, spare=0.020, f_ref=F_REF):
    """(ok, least margin in V): every N*f_ref, N = 8..13, lies inside the window of the band
    that the search picks at VDD/2, with `spare` to each edge."""
    lo, hi = window
    least = math.inf
    for n in N_RANGE:
        b = pick_band(at_hold(curves, vdd / 2), n, f_ref)
        v = vc_for(curves[b], n * f_ref, lo, hi)
        m = -math.inf if v is None else min(v - lo, hi - v)
        least = min(least, m)
    return int(least >= spare), least


def figures(curves, vdd, window):
    """The ring bench's figures (see benches/ring.py) from the curves of one corner."""
    lo, hi = window
    fig = {"fmin_ghz": f_at(curves[0], lo) / 1e9,
           "fmax_ghz": f_at(curves[7], hi) / 1e9,
           "overlap_pct": overlap_pct(curves, window),
           "monotonic": monotonic(curves, window),
           "f_tap_lo_ghz": f_at(curves[0], round(0.31 * vdd, 4)) / 1e9,
           "f_tap_hi_ghz": f_at(curves[7], round(0.68 * vdd, 4)) / 1e9,
           "fring_lo_ghz": min(f for v, f, *_ in curves[0] if v >= lo - 1e-9) / 1e9,
           "fring_hi_ghz": max(f for v, f, *_ in curves[7]) / 1e9}
    ok, margin = reach(curves, vdd, window)
    fig["reach"] = ok
    fig["reach_margin_mv"] = margin * 1e3 if math.isfinite(margin) else -999.0
    b12 = pick_band(at_hold(curves, vdd / 2), 12)
    try:
        fig["kvco_ghz_per_v"] = kvco(curves[b12], 3.0e9, lo, hi) / 1e9
    except CurveError:
        fig["kvco_ghz_per_v"] = 0.0
    fig["band_n12"] = b12
    fig["started"] = int(all(f > 0 for c in curves.values() for v, f, *_ in c
                             if lo - 1e-9 <= v <= hi + 1e-9))
    return fig


def plot(curves, path, label):
    """Tuning curves of all bands as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for b in sorted(curves):
        pts = sorted((v, f) for v, f, *_ in curves[b] if 0.15 <= v <= 0.55)
        ax.plot([p[0] for p in pts], [p[1] / 1e9 for p in pts], marker=".", label=f"band {b}")
    ax.axhspan(2.0, 3.25, color="0.92")
    ax.axvspan(0.20, 0.50, color="0.96")
    ax.set_xlabel("vc (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title(f"ring tuning, schematic, {label}", fontsize=9)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
