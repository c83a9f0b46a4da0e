"""mirquad.measure: known answers, tight enough to catch a factor of 2, a swapped edge or a
swapped sign; worst picked in both orders; input that can't give a figure refused."""
import math

import numpy as np
import pytest

from mirquad import measure as m
from mirquad.measure import MeasureError

F_REF = 250e6
F_OUT = 3e9
T_REF = 1 / F_REF
T_OUT = 1 / F_OUT


# ---- crossings, frequency
def sine_clock(f=F_OUT, n=2000, dt=1e-12):
    t = np.arange(n) * dt
    return t, 0.35 + 0.35 * np.sin(2 * np.pi * f * t)


def test_crossings_of_a_sine():
    t, v = sine_clock()
    up = m.crossings(t, v, 0.35, "rise")
    dn = m.crossings(t, v, 0.35, "fall")
    assert np.allclose(up, np.arange(1, 6) * T_OUT, rtol=0, atol=1e-16)
    assert np.allclose(dn, (np.arange(6) + 0.5) * T_OUT, rtol=0, atol=1e-16)


def test_crossings_at_an_offset_level():
    t, v = sine_clock()
    # 0.35 + 0.35 sin(x) = 0.525 at x = pi/6 (rising) and 5 pi/6 (falling)
    up = m.crossings(t, v, 0.525, "rise")
    dn = m.crossings(t, v, 0.525, "fall")
    assert up[0] == pytest.approx(T_OUT / 12, abs=2e-15)
    assert dn[0] == pytest.approx(5 * T_OUT / 12, abs=2e-15)


def test_crossings_interpolate_linearly():
    up = m.crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.25, "rise")
    dn = m.crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.25, "fall")
    assert list(up) == [0.25] and list(dn) == [1.75]


@pytest.mark.parametrize("edge", ["rising", "up", "", None])
def test_crossings_bad_edge_raises(edge):
    t, v = sine_clock()
    with pytest.raises(MeasureError, match="edge"):
        m.crossings(t, v, 0.35, edge)


@pytest.mark.parametrize("t,v", [([], []), ([0.0], [1.0]), ([0.0, 1.0], [0.0]),
                                 ([0.0, 1.0], [0.0, np.nan])])
def test_crossings_too_few_or_bad_samples_raise(t, v):
    with pytest.raises(MeasureError):
        m.crossings(t, v, 0.5)


def test_frequency_of_3ghz_edges():
    e = 1.7e-9 + np.arange(301) * T_OUT
    assert abs(m.frequency(e) / F_OUT - 1) < 1e-9


def test_frequency_of_edges_from_a_waveform():
    t, v = sine_clock(f=3.25e9, n=4000, dt=0.5e-12)
    assert abs(m.frequency(m.crossings(t, v, 0.35)) / 3.25e9 - 1) < 1e-9


@pytest.mark.parametrize("e", [[], [1e-9], [2e-9, 1e-9], [1e-9, 1e-9]])
def test_frequency_needs_two_increasing_edges(e):
    with pytest.raises(MeasureError):
        m.frequency(e)


# ---- phase error
REF = 10e-9 + np.arange(40) * T_REF


def test_phase_error_positive_when_divider_lags():
    t, err = m.phase_error(REF, REF + 50e-12)
    assert np.array_equal(t, REF)
    assert np.allclose(err, 50e-12, rtol=1e-9, atol=0)


def test_phase_error_negative_when_divider_leads():
    t, err = m.phase_error(REF, REF - 30e-12)
    assert np.allclose(err, -30e-12, rtol=1e-9, atol=0)


def test_phase_error_pairs_the_nearest_edge_within_half_a_period():
    div = np.sort(np.concatenate([REF[:10] + 40e-12, REF[20:] + 0.6 * T_REF]))
    t, err = m.phase_error(REF, div)
    # the divider edges 0.6 T after a reference edge are nearest the next one, 0.4 T early
    assert np.array_equal(t[:10], REF[:10])
    assert np.allclose(err[:10], 40e-12, rtol=1e-9, atol=0)
    assert np.array_equal(t[10:], REF[21:])
    assert np.allclose(err[10:], -0.4 * T_REF, rtol=1e-9, atol=0)


def test_phase_error_drops_edges_without_a_divider_edge():
    t, err = m.phase_error(REF, REF[:5] + 10e-12)
    assert np.array_equal(t, REF[:5]) and len(err) == 5


# ---- lock
def locked_set(err=10e-12, drift=0.0, f_rel=0.0, n_ref=40, drop=None):
    """Reference, divider and output edges of a loop at 3 GHz (N = 12).

    The divider follows the reference by err, plus a ramp of `drift` over the last 10
    cycles; the output runs at 3 GHz * (1 + f_rel)."""
    ref = 5e-9 + np.arange(n_ref) * T_REF
    ramp = np.clip((np.arange(n_ref) - (n_ref - 11)) / 10, 0, 1) * drift
    div = ref + err + ramp
    if drop is not None:
        div = np.delete(div, drop)
    out = ref[0] + err + np.arange(12 * n_ref) * T_OUT / (1 + f_rel)
    return ref, div, out


def test_lock_true_for_a_clean_locked_set():
    ok, d = m.lock(*locked_set(), F_OUT, F_REF)
    assert ok, d["reason"]
    assert d["reason"] == ""
    assert d["err_mean"] == pytest.approx(10e-12, rel=1e-6)
    assert d["err_drift"] < 1e-15
    assert abs(d["f_err_rel"]) < 1e-9 and d["f_out"] == pytest.approx(F_OUT, rel=1e-9)


def test_lock_true_for_a_small_drift():
    ok, d = m.lock(*locked_set(drift=1.5e-12), F_OUT, F_REF)
    assert ok, d["reason"]
    assert d["err_drift"] == pytest.approx(1.5e-12, rel=1e-3)


@pytest.mark.parametrize("drift", [3e-12, -3e-12])
def test_lock_false_for_3ps_drift(drift):
    ok, d = m.lock(*locked_set(drift=drift), F_OUT, F_REF)
    assert not ok
    assert "drifts" in d["reason"] and d["err_drift"] == pytest.approx(3e-12, rel=1e-3)


@pytest.mark.parametrize("f_rel", [2e-4, -2e-4])
def test_lock_false_for_frequency_off_2e4(f_rel):
    ok, d = m.lock(*locked_set(f_rel=f_rel), F_OUT, F_REF)
    assert not ok
    assert "output frequency" in d["reason"]
    assert d["f_err_rel"] == pytest.approx(f_rel, rel=1e-3)


@pytest.mark.parametrize("err", [120e-12, -120e-12])
def test_lock_false_for_120ps_error(err):
    ok, d = m.lock(*locked_set(err=err), F_OUT, F_REF)
    assert not ok
    assert "phase error reaches 120.00 ps" in d["reason"]
    assert d["err_mean"] == pytest.approx(err, rel=1e-6)


@pytest.mark.parametrize("err", [30e-12, -30e-12])
def test_lock_false_for_a_30ps_static_offset(err):
    ok, d = m.lock(*locked_set(err=err), F_OUT, F_REF)
    assert not ok and "phase error reaches 30.00 ps" in d["reason"]
    ok, d = m.lock(*locked_set(err=err), F_OUT, F_REF, err_max=35e-12)
    assert ok, d["reason"]


def free_running(f_rel, offset, n_ref=40):
    """Edges of a clock that runs free at 3 GHz * (1 + f_rel), divided by 12, whose first
    divider edge follows the first reference edge by `offset`: no loop acts on it."""
    ref = 5e-9 + np.arange(n_ref) * T_REF
    out = ref[0] + offset + np.arange(12 * n_ref + 12) * T_OUT / (1 + f_rel)
    return ref, out[::12], out


@pytest.mark.parametrize("f_rel", [28e-6, -28e-6])
def test_a_free_running_clock_28ppm_off_with_50ps_reads_unlocked(f_rel):
    # the case of the design review, R16: drift (about 1.1 ps over 10 cycles) and frequency
    # (28 ppm) pass; the 50 ps offset must not
    ok, d = m.lock(*free_running(f_rel, 50e-12), F_OUT, F_REF)
    assert not ok and "phase error reaches" in d["reason"]
    assert d["f_err_rel"] == pytest.approx(f_rel, rel=1e-3)
    assert d["err_drift"] < 2e-12


@pytest.mark.parametrize("f_rel", [3e-3, -3e-3])
def test_a_free_running_clock_at_the_start_error_reads_unlocked(f_rel):
    # a dead loop keeps the start's frequency error (R16: 1 to 2 mV off the lock voltage,
    # thousands of ppm): it fails on frequency whatever its phase
    ref, div, out = free_running(f_rel, 0.0, n_ref=12)
    ok, d = m.lock(ref, div, out, F_OUT, F_REF, f_err_start=f_rel)
    assert not ok
    assert "output frequency" in d["reason"] and "start frequency error" in d["reason"]


def test_lock_needs_the_start_error_removed():
    # locked edges, 28 ppm off: fine after a start 500 ppm off (5.6 % kept), not after one
    # 200 ppm off (14 % kept), whose 10 % is 20 ppm
    ref, div, _ = locked_set()
    out = free_running(28e-6, 10e-12)[2]
    ok, d = m.lock(ref, div, out, F_OUT, F_REF, f_err_start=5e-4)
    assert ok, d["reason"]
    ok, d = m.lock(ref, div, out, F_OUT, F_REF, f_err_start=-2e-4)
    assert not ok and "start frequency error" in d["reason"]


@pytest.mark.parametrize("bad", [0.0, float("nan"), float("inf")])
def test_lock_refuses_a_garbled_start_error(bad):
    with pytest.raises(m.MeasureError):
        m.lock(*locked_set(), F_OUT, F_REF, f_err_start=bad)


def test_lock_false_with_too_few_cycles():
    ok, d = m.lock(*locked_set(n_ref=10), F_OUT, F_REF, cycles=10)
    assert not ok and "9 reference cycles" in d["reason"]
    ok, d = m.lock(*locked_set(n_ref=11), F_OUT, F_REF, cycles=10)
    assert ok, d["reason"]


def test_lock_false_for_a_missing_divider_edge():
    ok, d = m.lock(*locked_set(drop=35), F_OUT, F_REF)
    assert not ok and "no divider edge" in d["reason"]
    ok, d = m.lock(*locked_set(drop=39), F_OUT, F_REF)  # the last reference edge's
    assert not ok and "no divider edge" in d["reason"]
    ok, d = m.lock(*locked_set(drop=25), F_OUT, F_REF)  # before the window: no matter
    assert ok, d["reason"]


def out_with_step(ref, f_rel, t_change, before):
    """Output edges at 3 GHz * (1 + f_rel) before t_change (if before) or after it."""
    out = [ref[0]]
    while out[-1] < ref[-1] + T_REF:
        off = (out[-1] < t_change) == before
        out.append(out[-1] + T_OUT / (1 + (f_rel if off else 0.0)))
    return np.array(out)


def test_lock_judges_frequency_over_the_window_only():
    ref, div, _ = locked_set()
    t_win = ref[-11]
    ok, d = m.lock(ref, div, out_with_step(ref, 1e-2, t_win, True), F_OUT, F_REF)
    assert ok, d["reason"]
    ok, d = m.lock(ref, div, out_with_step(ref, 2e-4, t_win, False), F_OUT, F_REF)
    assert not ok and "output frequency" in d["reason"]


# ---- settling
def test_settle_time_of_an_exponential():
    tau, a, band, t_step = 50e-9, 100e-12, 5e-12, 20e-9
    t = np.arange(400) * T_REF
    err = np.where(t >= t_step, 25e-12 + a * np.exp(-(t - t_step) / tau), 0.0)
    want = tau * math.log(a / band)  # 149.8 ns
    for sign in (1, -1):
        got = m.settle_time(t, sign * err, t_step, band)
        assert got == pytest.approx(want, abs=0.2e-9)


def test_settle_time_zero_when_settled_from_the_step():
    t = np.arange(40) * T_REF
    assert m.settle_time(t, np.full(40, 3e-12), t[5]) == 0.0


def test_settle_time_never_settling_raises():
    t = np.arange(100) * T_REF
    err = 20e-12 * np.sin(2 * np.pi * t / (7 * T_REF))
    with pytest.raises(MeasureError, match="never settles"):
        m.settle_time(t, err, 0.0)


def test_settle_time_too_few_samples_raises():
    t = np.arange(30) * T_REF
    with pytest.raises(MeasureError, match="samples after the step"):
        m.settle_time(t, np.zeros(30), t[20])


# ---- reference spur
def pm_edges(tones, n_ref=20, t0=1.3e-9):
    """Rising edges of a 3 GHz clock with timing deviation sum A sin(2 pi m f_ref t + th)
    for (m, A, th) in tones."""
    tk = np.arange(12 * n_ref + 1) * T_OUT
    dev = sum(a * np.sin(2 * np.pi * mh * F_REF * tk + th) for mh, a, th in tones)
    return t0 + tk + dev


BETA_1PS = 2 * math.pi * F_OUT * 1e-12  # 0.01885 rad
DBC_1PS = 20 * math.log10(BETA_1PS / 2)  # -40.51 dBc


@pytest.mark.parametrize("th", [0.0, math.pi / 2, 2.0])
def test_spur_of_1ps_pm_at_250mhz(th):
    dbc, h = m.spur_dbc(pm_edges([(1, 1e-12, th)]), F_REF)
    assert h == 1
    assert dbc == pytest.approx(DBC_1PS, abs=0.2)
    assert DBC_1PS == pytest.approx(-40.51, abs=0.01)


def test_spur_over_two_cycles_with_a_sine_phase():
    # a straight line fitted alone would take 6/(pi M)^2 = 15 % of this sideband (1.4 dB)
    dbc, h = m.spur_dbc(pm_edges([(1, 1e-12, 0.0)], n_ref=2), F_REF)
    assert h == 1 and dbc == pytest.approx(DBC_1PS, abs=0.2)


def test_spur_at_the_second_harmonic():
    dbc, h = m.spur_dbc(pm_edges([(2, 1e-12, 0.7)]), F_REF)
    assert h == 2 and dbc == pytest.approx(DBC_1PS, abs=0.2)


@pytest.mark.parametrize("tones,h_want,a_want", [
    ([(1, 0.3e-12, 0.0), (2, 1e-12, 0.3)], 2, 1e-12),
    ([(1, 1e-12, 0.0), (2, 0.3e-12, 0.3)], 1, 1e-12),
])
def test_spur_picks_the_larger_of_two_tones(tones, h_want, a_want):
    dbc, h = m.spur_dbc(pm_edges(tones), F_REF)
    assert h == h_want
    assert dbc == pytest.approx(20 * math.log10(2 * math.pi * F_OUT * a_want / 2), abs=0.2)


def test_spur_of_a_clean_clock_is_far_down():
    dbc, _ = m.spur_dbc(pm_edges([]), F_REF)
    assert dbc < -150


def test_spur_ignores_a_partial_cycle_and_edges_beyond():
    e = pm_edges([(1, 1e-12, 1.0)], n_ref=7)
    dbc, h = m.spur_dbc(e[: 12 * 6 + 7], F_REF)  # 6 cycles and 7 edges of the next
    assert h == 1 and dbc == pytest.approx(DBC_1PS, abs=0.2)


def test_spur_uses_whole_reference_cycles_only():
    # a tone between the harmonics makes the answer depend on the window: 8 whole cycles
    # must be used whether the edges stop at the 8th cycle's end or 0.5 cycle later
    tk = np.arange(12 * 9) * T_OUT
    e = 1e-9 + tk + 0.1e-12 * np.sin(2 * np.pi * F_REF * tk + 0.5) \
        + 2e-12 * np.sin(2 * np.pi * 1.5 * F_REF * tk + 1.0)
    whole = m.spur_dbc(e[: 12 * 8 + 1], F_REF)
    assert m.spur_dbc(e[: 12 * 8 + 6], F_REF) == pytest.approx(whole, abs=1e-9)


def test_spur_needs_two_whole_cycles():
    with pytest.raises(MeasureError, match="2 whole"):
        m.spur_dbc(pm_edges([], n_ref=1)[:20], F_REF)


def test_spur_rejects_a_harmonic_above_half_the_output():
    with pytest.raises(MeasureError, match="harmonic 7"):
        m.spur_dbc(pm_edges([]), F_REF, harmonics=[1, 7])


# ---- power
def test_power_of_a_linear_current_on_a_non_uniform_grid():
    rng = np.random.default_rng(3)
    t = np.sort(np.concatenate([[0.0, 60e-9], rng.uniform(0, 60e-9, 3000)]))
    i = 2e-3 + 1e5 * t  # 2 mA + 0.1 mA/ns
    t0, t1 = 3.3e-9, 51e-9  # 11 whole periods: [3.3, 47.3] ns
    p = m.power(t, i, 0.7, t0, t1, F_REF)
    assert p == pytest.approx(0.7 * (2e-3 + 1e5 * (t0 + 11 * T_REF / 2)), rel=1e-12)


def test_power_cuts_a_partial_period():
    t = np.linspace(0, 40e-9, 40001)
    i = 1e-3 + 1e-3 * np.sin(2 * np.pi * F_REF * (t - 2e-9))
    # [2, 12] ns is 2.5 periods: the last half period (+0.127 mA mean) is left out
    p = m.power(t, i, 0.7, 2e-9, 12e-9, F_REF)
    assert p == pytest.approx(0.7e-3, rel=1e-6)


def test_power_with_a_supply_waveform():
    t = np.linspace(0, 8e-9, 801)
    v = 0.7 + 0.01 * np.sin(2 * np.pi * F_REF * t)
    i = 1e-3 * (1 + np.sin(2 * np.pi * F_REF * t))
    # mean of v i = 0.7 mA V + 0.01 * 1 mA / 2
    assert m.power(t, i, v, 0.0, 8e-9, F_REF) == pytest.approx(0.705e-3, rel=1e-5)


def test_power_without_a_whole_period_raises():
    t = np.linspace(0, 40e-9, 401)
    with pytest.raises(MeasureError, match="no whole reference period"):
        m.power(t, np.ones_like(t), 0.7, 1e-9, 4.9e-9, F_REF)


def test_power_outside_the_data_raises():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError, match="outside the data"):
        m.power(t, np.ones_like(t), 0.7, 5e-9, 20e-9, F_REF)


# ---- worst
@pytest.mark.parametrize("vals", [[1, 3], [3, 1], (3.0, 1.0), np.array([1.0, 3.0])])
def test_worst_in_both_orders(vals):
    assert m.worst(vals, "max") == 3
    assert m.worst(vals, "min") == 1
    assert m.worst(vals) == 3


def test_argworst_in_both_orders():
    assert m.argworst([1, 3], "max") == 1 and m.argworst([3, 1], "max") == 0
    assert m.argworst([1, 3], "min") == 0 and m.argworst([3, 1], "min") == 1


@pytest.mark.parametrize("d", [{"tt": -40.0, "ss_hot": -35.0}, {"ss_hot": -35.0, "tt": -40.0}])
def test_worst_of_figures_by_corner(d):
    assert m.worst(d, "max") == -35.0 and m.argworst(d, "max") == "ss_hot"
    assert m.worst(d, "min") == -40.0 and m.argworst(d, "min") == "tt"


@pytest.mark.parametrize("vals,kind", [([], "max"), ([1.0, float("nan")], "max"),
                                       ([1.0, 2.0], "worst"), ([1.0, 2.0], "Max")])
def test_worst_refuses_bad_input(vals, kind):
    with pytest.raises(MeasureError):
        m.worst(vals, kind)
