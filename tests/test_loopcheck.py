"""mirquad.loopcheck: known answers, tight enough to catch a factor of 2, a swapped edge or a
swapped sign; input that can't give a judgement refused."""
import math

import numpy as np
import pytest

from mirquad import loopcheck as lc
from mirquad.loopcheck import LoopCheckError

F_REF = 250e6
F_OUT = 3e9
T_REF = 1 / F_REF
T_OUT = 1 / F_OUT
N = 12
WIN = 10
F_START = -600e-6     # the loop bench's start frequency error


# ---- lock_window_end
def at(t):
    """A time within a hundredth of a reference period."""
    return pytest.approx(t, rel=0, abs=T_REF / 100)


def ref_times(n, t0=0.0):
    return t0 + np.arange(n) * T_REF


def test_lock_window_end_decaying_sinusoid():
    # a sinusoid at f_ref / 2 sampled at the reference edges, decaying with tau = 20 ns:
    # err_k = (-1)^k A r^k. A window from k spreads A r^k (1 + r) (its first two errors), its
    # largest error A r^k and its slope A r^k (1 - r^10) / (10 T) all fall with k; the spread
    # is the tightest of the three, so the first good window starts at the first k with
    # A r^k (1 + r) <= 1.5 ps, and the answer is that window's last edge, t[k + 10].
    a, r = 50e-12, math.exp(-T_REF / 20e-9)
    n = 80
    t = ref_times(n, t0=16e-9)
    k = np.arange(n)
    err = (-1.0) ** k * a * r ** k
    k_s = math.ceil(math.log(1.5e-12 / (a * (1 + r))) / math.log(r))
    assert a * r ** k_s * (1 - r ** 10) / (10 * T_REF) < 0.08 * abs(F_START)
    expected = t[k_s + WIN]
    end = lc.lock_window_end(t, err, F_START, T_REF, WIN)
    assert end == pytest.approx(expected, abs=T_REF / 2)
    # the other sign settles at the same instant
    assert lc.lock_window_end(t, -err, F_START, T_REF, WIN) == pytest.approx(expected,
                                                                              abs=T_REF / 2)
    # a spread limit twice as wide settles 3.5 cycles sooner: caught
    assert lc.lock_window_end(t, err, F_START, T_REF, WIN, drift=3e-12) < expected - 2 * T_REF


def test_lock_window_end_free_running_ramp_never_locks():
    # a clock 28 ppm fast with nothing pulling it: its divider edges come 28 ps earlier each
    # microsecond, and the error slope is the start's own error (not under 8 % of it)
    t = ref_times(92)
    err = -28e-6 * t
    assert lc.lock_window_end(t, err, 28e-6, T_REF, WIN) is None


def test_lock_window_end_slope_against_the_start():
    # start error 300 ppm: the slope limit is 8 % of it, 24 ppm (under the spread's 37.5 ppm)
    t = ref_times(60)
    assert lc.lock_window_end(t, 20e-6 * t, 300e-6, T_REF, WIN) == at(t[WIN])
    assert lc.lock_window_end(t, -20e-6 * t, -300e-6, T_REF, WIN) == at(t[WIN])
    assert lc.lock_window_end(t, 30e-6 * t, 300e-6, T_REF, WIN) is None
    assert lc.lock_window_end(t, -30e-6 * t, 300e-6, T_REF, WIN) is None


@pytest.mark.parametrize("offset,locks", [(30e-12, False), (-30e-12, False),
                                          (15e-12, True), (-15e-12, True)])
def test_lock_window_end_constant_offset(offset, locks):
    t = ref_times(40)
    end = lc.lock_window_end(t, np.full(t.size, offset), F_START, T_REF, WIN)
    assert (end == at(t[WIN])) if locks else end is None


def test_lock_window_end_a_late_bad_window_resets():
    # settled from the start but for one 5 ps kick at edge 30: the window must start after it
    t = ref_times(60)
    err = np.zeros(t.size)
    err[30] = 5e-12
    assert lc.lock_window_end(t, err, F_START, T_REF, WIN) == at(t[31 + WIN])


@pytest.mark.parametrize("t,err,f_start", [
    (ref_times(20), np.r_[np.zeros(19), np.nan], F_START),     # NaN error
    (np.r_[ref_times(19), np.nan], np.zeros(20), F_START),      # NaN time
    (ref_times(20), np.zeros(19), F_START),                     # unequal lengths
    (ref_times(20)[::-1], np.zeros(20), F_START),               # time going back
    (np.r_[ref_times(10), ref_times(10)[-1]], np.zeros(11), F_START),   # a repeated time
    (ref_times(10), np.zeros(10), F_START),                     # shorter than one window
    ([], [], F_START),                                          # nothing
    (ref_times(20), np.zeros(20), 0.0),                         # no start error to compare
    (ref_times(20), np.zeros(20), math.nan),
])
def test_lock_window_end_garbled_raises(t, err, f_start):
    with pytest.raises(LoopCheckError):
        lc.lock_window_end(t, err, f_start, T_REF, WIN)


@pytest.mark.parametrize("kw", [{"t_ref": 0.0}, {"t_ref": math.nan}, {"win": 0},
                                {"win": 2.5}, {"drift": -1e-12}, {"err_max": math.inf}])
def test_lock_window_end_bad_settings_raise(kw):
    args = {"t_ref": T_REF, "win": WIN}
    args.update(kw)
    t = ref_times(20)
    with pytest.raises(LoopCheckError):
        lc.lock_window_end(t, np.zeros(20), F_START, **args)


# ---- cycle_counts, counts_ok
def trains(n_ref=12, drop=None):
    """250 MHz divider edges at 0.1 ns + m T and 3.0 GHz output edges at k T_out (0.3 of an
    output period off every divider edge); drop: an output edge's time to take out."""
    div = 0.1e-9 + np.arange(n_ref) * T_REF
    out = np.arange(n_ref * N + 2) * T_OUT
    if drop is not None:
        out = out[np.abs(out - drop) > T_OUT / 4]
    return div, out


def test_cycle_counts_of_a_clean_train():
    div, out = trains()
    counts = lc.cycle_counts(div, out, 0.0, div[-1])
    assert counts == [N] * 11
    assert lc.counts_ok(counts, N, 10) == 1


def test_cycle_counts_with_a_dropped_output_edge():
    div, out = trains(drop=4 * T_REF + 5 * T_OUT)     # inside the fifth divider period
    counts = lc.cycle_counts(div, out, 0.0, div[-1])
    assert counts == [N] * 4 + [N - 1] + [N] * 6
    assert lc.counts_ok(counts, N, 10) == 0


def test_cycle_counts_window_edges():
    div, out = trains()
    # a divider edge on t_from is left out (after), one on t_to is kept (at or before)
    assert len(lc.cycle_counts(div, out, div[2], div[6])) == 3
    assert len(lc.cycle_counts(div, out, div[2] - 1e-12, div[6] - 1e-12)) == 3
    assert lc.cycle_counts(div, out, div[2], div[3]) == []


def test_cycle_counts_half_open_periods():
    # output edges on the divider edges: each counts in the period it starts, [a, b)
    assert lc.cycle_counts([0.0, 12.0, 24.0, 36.0], [0.0, 12.0], -1.0, 36.0) == [1, 1, 0]
    # output edges at twice the rate: a factor of 2 is caught
    div, _ = trains()
    out2 = np.arange(2 * 12 * N + 2) * T_OUT / 2
    counts = lc.cycle_counts(div, out2, 0.0, div[-1])
    assert counts == [2 * N] * 11 and lc.counts_ok(counts, N, 10) == 0


def test_cycle_counts_with_the_trains_swapped():
    div, out = trains()
    counts = lc.cycle_counts(out, div, 0.0, div[-1])
    assert lc.counts_ok(counts, N, 10) == 0


def test_counts_ok_periods_needed():
    # the judgement asks for `cycles` divider edges in the window: cycles - 1 whole periods
    assert lc.counts_ok([N] * 9, N, 10) == 1
    assert lc.counts_ok([N] * 8, N, 10) == 0
    assert lc.counts_ok([], N, 10) == 0
    assert lc.counts_ok([N] * 9 + [N + 1], N, 10) == 0
    assert lc.counts_ok([N + 1] + [N] * 9, N, 10) == 0
    assert lc.counts_ok([N // 2] * 10, N, 10) == 0


@pytest.mark.parametrize("div,out,t0,t1", [
    ([], np.arange(10) * T_OUT, 0.0, 1e-9),                          # no divider edges
    ([0.0, T_REF, 2 * T_REF], [], 0.0, 1e-8),                        # no output edges
    ([0.0, np.nan, 2 * T_REF], np.arange(30) * T_OUT, 0.0, 1e-8),
    ([0.0, T_REF, 2 * T_REF], np.arange(30)[::-1] * T_OUT, 0.0, 1e-8),
    ([0.0, 2 * T_REF, T_REF], np.arange(30) * T_OUT, 0.0, 1e-8),
    ([0.0, T_REF, 2 * T_REF], np.arange(30) * T_OUT, 1e-8, 0.0),     # empty window
    ([0.0, T_REF, 2 * T_REF], np.arange(30) * T_OUT, math.nan, 1e-8),
])
def test_cycle_counts_garbled_raises(div, out, t0, t1):
    with pytest.raises(LoopCheckError):
        lc.cycle_counts(div, out, t0, t1)


@pytest.mark.parametrize("counts,n,cycles", [([N, -1], N, 2), ([N, 11.5], N, 2),
                                             ([N, math.nan], N, 2), ([N, None], N, 2),
                                             ([N], 0, 2), ([N], N, 1), ([N], N, 10.0)])
def test_counts_ok_garbled_raises(counts, n, cycles):
    with pytest.raises(LoopCheckError):
        lc.counts_ok(counts, n, cycles)


# ---- charge_ok
@pytest.mark.parametrize("q,q_exp,ok", [
    (10e-15, 10e-15, 1), (14e-15, 10e-15, 1), (6e-15, 10e-15, 1),
    (20e-15, 10e-15, 0), (4e-15, 10e-15, 0),          # twice and under half of it
    (-10e-15, 10e-15, 0), (10e-15, -10e-15, 0),       # the wrong sign, both ways
    (-14e-15, -10e-15, 1), (-20e-15, -10e-15, 0),
    (0.0, 10e-15, 0),
])
def test_charge_ok(q, q_exp, ok):
    assert lc.charge_ok(q, q_exp) == ok


def test_charge_ok_tolerance():
    assert lc.charge_ok(14e-15, 10e-15, tol=0.3) == 0
    assert lc.charge_ok(17e-15, 10e-15, tol=0.8) == 1
    # with a tolerance past the charge itself, the sign still decides
    assert lc.charge_ok(5e-15, 10e-15, tol=1.5) == 1
    assert lc.charge_ok(-1e-15, 10e-15, tol=1.5) == 0
    assert lc.charge_ok(1e-15, -10e-15, tol=1.5) == 0


@pytest.mark.parametrize("q,q_exp,tol", [(1e-15, 0.0, 0.5), (math.nan, 1e-15, 0.5),
                                         (1e-15, math.nan, 0.5), (math.inf, 1e-15, 0.5),
                                         (1e-15, 1e-15, -0.1), (None, 1e-15, 0.5)])
def test_charge_ok_garbled_raises(q, q_exp, tol):
    with pytest.raises(LoopCheckError):
        lc.charge_ok(q, q_exp, tol)


# ---- filter_charge
C1, C2, C3 = 5.9e-12, 200e-12, 1.47e-12


def ramps(n=101):
    """vf rising 1 mV/ns, vz 2 mV/ns, vc falling 0.5 mV/ns over 10 ns."""
    t = np.linspace(0.0, 10e-9, n)
    return t, 0.30 + 1e6 * t, 0.31 + 2e6 * t, 0.32 - 0.5e6 * t


def test_filter_charge_of_linear_ramps():
    t, vf, vz, vc = ramps()
    ta, tb = 2.05e-9, 7.05e-9        # 5 ns, off the grid
    q = lc.filter_charge(C1, C2, C3, t, vf, vz, vc, ta, tb)
    expected = C1 * 5e-3 + C2 * 10e-3 - C3 * 2.5e-3
    assert q == pytest.approx(expected, rel=1e-9, abs=0)
    # vf and vz swapped give another answer; so does a window half as long
    assert abs(lc.filter_charge(C1, C2, C3, t, vz, vf, vc, ta, tb) - expected) > 0.4 * expected
    assert lc.filter_charge(C1, C2, C3, t, vf, vz, vc, ta + 1.25e-9, tb - 1.25e-9) == \
        pytest.approx(expected / 2, rel=1e-9, abs=0)


def test_filter_charge_sign():
    t, vf, vz, vc = ramps()
    q = lc.filter_charge(C1, C2, C3, t, -vf, -vz, -vc, 1e-9, 9e-9)
    assert q == pytest.approx(-(C1 * 8e-3 + C2 * 16e-3 - C3 * 4e-3), rel=1e-9, abs=0)


def garbled_filter_cases():
    t, vf, vz, vc = ramps()
    nan = vz.copy()
    nan[50] = math.nan
    back = t.copy()
    back[[40, 41]] = back[[41, 40]]
    rep = t.copy()
    rep[41] = rep[40]
    ok = (C1, C2, C3, t, vf, vz, vc, 1e-9, 9e-9)
    yield ok[:4] + (vf, nan, vc) + ok[7:]                  # NaN in a node
    yield ok[:4] + (vf[:-1], vz, vc) + ok[7:]               # unequal lengths
    yield ok[:3] + (back,) + ok[4:]                         # time going back
    yield ok[:3] + (rep,) + ok[4:]                          # a repeated time
    yield ok[:3] + ([], [], [], []) + ok[7:]                # nothing
    yield ok[:7] + (9e-9, 1e-9)                             # window backwards
    yield ok[:7] + (1e-9, 12e-9)                            # window past the data
    yield ok[:7] + (math.nan, 9e-9)
    yield (C1, math.nan, C3) + ok[3:]                       # a capacitance NaN
    yield (C1, C2, -C3) + ok[3:]                            # a negative capacitance


@pytest.mark.parametrize("args", list(garbled_filter_cases()))
def test_filter_charge_garbled_raises(args):
    with pytest.raises(LoopCheckError):
        lc.filter_charge(*args)


def test_loop_check_error_is_a_value_error():
    assert issubclass(LoopCheckError, ValueError)
