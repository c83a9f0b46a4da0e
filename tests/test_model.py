"""mirquad.model against closed forms: the filter's step response, the textbook type-2 loop and
the margin each added pole takes, the phase step of a second-order loop, jitter of sources with
known densities, a free-running ring, the fit's checks, and the agreement figure."""
import copy
import json
import math
import os

import numpy as np
import pytest

from mirquad import model as m
from mirquad.model import FitError, ModelError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
with open(os.path.join(CASES, "fit_example.json")) as _f:
    EXAMPLE = json.load(_f)
KV = 15e9          # the example's Kvreg
ICP = 25e-6


def fit_of(**changes):
    """A deep copy of the example fit with sections updated: fit_of(filter={"c1": 0})."""
    f = copy.deepcopy(EXAMPLE)
    for sec, upd in changes.items():
        if isinstance(upd, dict):
            f[sec].update(upd)
        else:
            f[sec] = upd
    return f


def linear_ring(f):
    """Band 4 made a straight line of slope KV through 3.0 GHz at vreg 0.405 V."""
    f["ring"]["curves"]["4"] = [[0.25, 3e9 + KV * (0.25 - 0.405)],
                                [0.60, 3e9 + KV * (0.60 - 0.405)]]
    return f


FLAT_PUMP = {"vctrl": [0.0, 1.0], "i_up": [ICP, ICP], "i_dn": [ICP, ICP], "q_enable": 0.0}


# ---- the example fit
def test_example_fit_is_accepted_with_its_comment():
    assert EXAMPLE["comment"].startswith("Test input typed in")
    assert m.check_fit(EXAMPLE) is EXAMPLE


# ---- numerics
def test_expm_against_eigenvectors_and_a_stiff_scalar():
    rng = np.random.default_rng(1)
    q = rng.normal(size=(5, 5))
    lam = np.array([-1.0, -3.0, -0.2, 0.0, -40.0])
    a = q @ np.diag(lam) @ np.linalg.inv(q)
    for h in (0.01, 1.0, 30.0):
        want = q @ np.diag(np.exp(lam * h)) @ np.linalg.inv(q)
        assert np.allclose(m.expm(a * h), want, rtol=1e-9, atol=1e-9)
    assert m.expm(np.array([[-2e4]]))[0, 0] == pytest.approx(math.exp(-2e4), abs=1e-300)
    assert m.expm(np.array([[3.0]]))[0, 0] == pytest.approx(math.exp(3.0), rel=1e-13)


def test_curve_through_its_points_monotone_and_inverse():
    pts = EXAMPLE["ring"]["curves"]["4"]
    c = m.Curve(pts)
    for v, f in pts:
        assert c(v)[0] == pytest.approx(f, rel=1e-12)
    vs = np.linspace(pts[0][0], pts[-1][0], 401)
    fs = [c(v)[0] for v in vs]
    assert np.all(np.diff(fs) > 0)
    # the example is f = 3 GHz exp(5/V (v - 0.405 V)): slope 15 GHz/V at 3.0 GHz within 1 %
    v3 = c.inverse(3.0e9)
    assert c(v3)[0] == pytest.approx(3.0e9, rel=1e-12)
    assert v3 == pytest.approx(0.405, abs=2e-4)
    assert c(v3)[1] == pytest.approx(15e9, rel=0.01)
    line = m.Curve([[0.3, 2e9], [0.5, 4e9]])
    assert line(0.35) == pytest.approx((2.5e9, 10e9), rel=1e-12)
    with pytest.raises(ModelError, match="outside"):
        line(0.51)
    with pytest.raises(ModelError, match="outside"):
        line.inverse(1.9e9)


def test_ring_f_of_a_band_measured_at_one_point_takes_the_fits_band_shape():
    f = fit_of()
    f["ring"]["curves"]["6"] = [[0.40, 3.5e9]]
    c4 = m.Curve(f["ring"]["curves"]["4"])
    want = 3.5e9 * c4(0.41)[0] / c4(0.40)[0]
    assert m.ring_f(f, 6, 0.41) == pytest.approx(want, rel=1e-12)
    assert m.ring_f(f, 6, 0.40) == pytest.approx(3.5e9, rel=1e-12)


# ---- the filter's step response
def test_filter_step_response_against_partial_fractions():
    """Current step I into vf from rest: Vc(s) = I (1 + s t2) / (s^2 D(s)) and
    Vf(s) = I (1 + s t2)(1 + s t3) / (s^2 D(s)), t2 = R2 C2, t3 = R3 C3,
    D(s) = C1 t2 t3 s^2 + (C1 (t2 + t3) + C2 t3 + C3 t2) s + C1 + C2 + C3 (R2-C2 and C1 on vf,
    R3-C3 behind it). With D's roots p1, p2: f(t) = a t + b + sum N(p)/(p^2 D'(p)) e^(p t),
    a = N(0)/D(0), b = (N'(0) D(0) - N(0) D'(0)) / D(0)^2."""
    f = fit_of()
    r2, c1, c2, c3 = (f["filter"][k] for k in ("r2", "c1", "c2", "c3"))
    r3 = f["gate"]["r3"]
    t2, t3 = r2 * c2, r3 * c3
    d2, d1, d0 = c1 * t2 * t3, c1 * (t2 + t3) + c2 * t3 + c3 * t2, c1 + c2 + c3
    disc = math.sqrt(d1 * d1 - 4 * d2 * d0)
    roots = [(-d1 + disc) / (2 * d2), (-d1 - disc) / (2 * d2)]

    def closed(nc, t):
        n = np.polynomial.Polynomial(nc)
        d = np.polynomial.Polynomial([d0, d1, d2])
        y = n(0) / d(0) * t + (n.deriv()(0) * d(0) - n(0) * d.deriv()(0)) / d(0) ** 2
        for p in roots:
            y += n(p) / (p * p * d.deriv()(p)) * math.exp(p * t)
        return ICP * y

    times = [0.3e-9, 20e-9]
    vf, vc = m.filter_step(f, ICP, times)
    for k, t in enumerate(times):
        assert vc[k] == pytest.approx(closed([1, t2], t), rel=1e-6)
        assert vf[k] == pytest.approx(closed([1, t2 + t3, t2 * t3], t), rel=1e-6)
    # and the 20 ns figure is not the lumped one: charge on all three capacitors
    assert vc[1] != pytest.approx(ICP * times[1] / d0, rel=0.05)


# ---- the linearised loop
def type2(**extra):
    """No C1, no third pole (C3 = 0), no regulator pole (1e15 Hz), a flat pump."""
    f = fit_of(filter={"c1": 0.0, "c3": 0.0}, ldo={"pole_hz": 1e15}, cp=FLAT_PUMP)
    for sec, upd in extra.items():
        f[sec].update(upd)
    return f


def textbook():
    """G = K (1 + s tau)/s^2, K = Icp alpha Kv / (N C2), tau = R2 C2."""
    f = EXAMPLE
    k = ICP * f["ldo"]["alpha"] * KV / (f["n"] * f["filter"]["c2"])
    return k, f["filter"]["r2"] * f["filter"]["c2"]


def test_type2_loop_against_its_closed_form():
    k, tau = textbook()
    lin = m.linear(type2(), sampling=False)
    wc = math.sqrt((k * k * tau * tau + math.sqrt(k ** 4 * tau ** 4 + 4 * k * k)) / 2)
    assert lin["fc_mhz"] * 1e6 == pytest.approx(wc / (2 * math.pi), rel=1e-6)
    assert lin["pm_deg"] == pytest.approx(math.degrees(math.atan(wc * tau)), abs=1e-5)
    wn = math.sqrt(k)
    z = tau * wn / 2
    w3 = wn * math.sqrt(1 + 2 * z * z + math.sqrt((1 + 2 * z * z) ** 2 + 1))
    assert lin["bw_mhz"] * 1e6 == pytest.approx(w3 / (2 * math.pi), rel=1e-6)
    assert lin["icp_ua"] == pytest.approx(25.0, rel=1e-12)


def test_each_added_pole_lowers_the_margin_by_its_arctangent():
    k, tau = textbook()
    c2 = EXAMPLE["filter"]["c2"]
    c1 = c2 / 34
    r2 = EXAMPLE["filter"]["r2"]
    f_c1 = (c1 + c2) / (2 * math.pi * r2 * c1 * c2)

    def base(fc):                      # type 2 with C1, at a crossover fc
        return math.degrees(math.atan(2 * math.pi * fc * tau) - math.atan(fc / f_c1))

    lin = m.linear(type2(filter={"c1": c1}), sampling=False)
    fc = lin["fc_mhz"] * 1e6
    assert lin["pm_deg"] == pytest.approx(base(fc), abs=1e-5)
    # the crossover is where the closed form's |G| is 1
    w = 2 * math.pi * fc
    kp = k * c2 / (c1 + c2)
    assert kp * math.hypot(1, w * tau) / (w * w * math.hypot(1, fc / f_c1)) == \
        pytest.approx(1.0, rel=1e-6)
    # the regulator's pole: -atan(fc/f_p) at the new crossover
    lin = m.linear(type2(filter={"c1": c1}, ldo={"pole_hz": 40e6}), sampling=False)
    fc = lin["fc_mhz"] * 1e6
    assert lin["pm_deg"] == pytest.approx(base(fc) - math.degrees(math.atan(fc / 40e6)),
                                          abs=1e-5)
    # a third pole of 1 fF behind R3 (C1's load negligible): -atan(fc/f3), f3 = 1/(2 pi R3 C3)
    r3 = 1 / (2 * math.pi * 60e6 * 1e-15)
    lin = m.linear(type2(filter={"c1": c1, "c3": 1e-15},
                         gate={"r3": r3, "r3_min": r3, "r3_max": r3}), sampling=False)
    fc = lin["fc_mhz"] * 1e6
    assert lin["pm_deg"] == pytest.approx(base(fc) - math.degrees(math.atan(fc / 60e6)),
                                          abs=0.01)
    # the sampling delay (T/2 plus the divider's delay) leaves fc and takes 360 fc delay
    f = type2(filter={"c1": c1})
    off, on = m.linear(f, sampling=False), m.linear(f)
    delay = 0.5 / f["f_ref"] + f["div"]["delay"]
    assert on["fc_mhz"] == pytest.approx(off["fc_mhz"], rel=1e-9)
    assert on["pm_deg"] == pytest.approx(off["pm_deg"] - 360 * off["fc_mhz"] * 1e6 * delay,
                                         abs=1e-6)


def test_extremes_follow_the_passive_factors():
    """Icp R2 stays put (the V/R reference), so fc hardly moves with R; C1's pole moves
    with 1/C and the margin's worst lies at R 0.8, C 0.9 for the example."""
    e = m.extremes(fit_of())
    each = e["extremes"]
    assert set(each) == {"r0.8_c0.9", "r0.8_c1.1", "r1.2_c0.9", "r1.2_c1.1"}
    assert e["pm_min_deg"] == pytest.approx(min(x["pm_deg"] for x in each.values()))
    assert e["bw_min_mhz"] < e["bw_max_mhz"]
    assert e["pm_min_deg"] == pytest.approx(each["r0.8_c0.9"]["pm_deg"])
    # the fit at rscale 1.2 is the same loop as the example asked for R x 1.2
    f = fit_of(rscale=1.2, filter={"r2": 856.0 * 1.2},
               cp={"i_up": [i / 1.2 for i in EXAMPLE["cp"]["i_up"]],
                   "i_dn": [i / 1.2 for i in EXAMPLE["cp"]["i_dn"]]})
    assert m.linear(f)["pm_deg"] == pytest.approx(m.linear(EXAMPLE, 1.2, 1.0)["pm_deg"],
                                                  rel=1e-9)


# ---- edge by edge
def second_order():
    """C1 and the third pole negligible (C1 = C2/1e4, R3 C3 = 10 fs), the regulator's pole
    at 1 THz, a flat pump, a straight ring: the type-2 loop."""
    f = fit_of(filter={"c1": 20e-15, "c3": 1e-15}, gate={"r3": 10.0, "r3_min": 10.0,
               "r3_max": 10.0}, ldo={"pole_hz": 1e12}, cp=FLAT_PUMP)
    return linear_ring(f)


def test_phase_step_of_a_second_order_loop_against_its_closed_form():
    """e(s) = step s / (s^2 + 2 z wn s + wn^2): e(t) = step exp(-z wn t) (cos wd t
    - z/sqrt(1 - z^2) sin wd t), wn^2 = Icp alpha Kv / (N C), z = R2 C2 wn / 2."""
    f = second_order()
    step = 50e-12
    r = m.simulate(f, step=step, cycles=220)
    c = sum(f["filter"][k] for k in ("c1", "c2", "c3"))
    wn = math.sqrt(ICP * f["ldo"]["alpha"] * KV / (f["n"] * c))
    z = f["filter"]["r2"] * f["filter"]["c2"] * wn / 2
    wd = wn * math.sqrt(1 - z * z)
    t = r["t"]
    e = step * np.exp(-z * wn * t) * (np.cos(wd * t) - z / math.sqrt(1 - z * z) * np.sin(wd * t))
    assert r["err"][0] == pytest.approx(step, abs=0.01e-12)
    assert np.max(np.abs(r["err"] - e)) < 0.03 * step
    # the undershoot is there, with the right sign and size
    assert np.min(r["err"]) == pytest.approx(np.min(e), abs=0.02 * step)
    assert np.min(r["err"]) < -0.15 * step
    # enabled at the first reference edge, the divider's first edge (55 ps earlier) is seen
    r0 = m.simulate(f, step=step, cycles=4, t_enable=0.0)
    assert r0["err"][0] == pytest.approx(step, abs=0.01e-12)
    with pytest.raises(ModelError, match="t_enable"):
        m.simulate(f, step=0.0, cycles=4, t_enable=0.0)
    # a step of the other sign mirrors it
    r2 = m.simulate(f, step=-step, cycles=40)
    assert np.allclose(r2["err"], -r["err"][:40], atol=0.01 * step)


def test_free_running_ring_keeps_its_frequency_error_and_never_reads_settled():
    f = fit_of()
    for df in (3e6, -3e6):
        r = m.simulate(f, df_start=df, cycles=64, pump=False)
        f0 = 3.0e9 + df
        assert r["f0"] == pytest.approx(f0, rel=1e-12)
        assert np.allclose(r["f_ring"], f0, rtol=1e-12)
        k = np.arange(r["t"].size)
        want = k * (12 / f0 - 4e-9)            # the divider's period against the reference's
        assert np.max(np.abs(r["err"] - want)) < 0.01e-12
        assert m.settled_index(r["err"]) is None
    # the same start with the pump on pulls in and settles
    r = m.simulate(f, df_start=3e6, cycles=260)
    k = m.settled_index(r["err"])
    assert k is not None and r["f_ring"][-1] == pytest.approx(3.0e9, rel=1e-5)


def test_divider_edges_good_to_0p1_ps_against_a_finer_integration(monkeypatch):
    """A 60 MHz start error (vreg slews by about 4 mV): the default sub-steps against
    10 ps sub-steps and a 100 times tighter curvature limit."""
    f = fit_of()
    coarse = m.simulate(f, df_start=60e6, cycles=24)
    monkeypatch.setattr(m.EdgeLoop, "H_MAX", 10e-12)
    monkeypatch.setattr(m.EdgeLoop, "EPS_T", 0.0001e-12)
    fine = m.simulate(f, df_start=60e6, cycles=24)
    assert np.ptp(coarse["vreg"]) > 2e-3
    assert np.max(np.abs(coarse["err"] - fine["err"])) < 0.01e-12


def test_settled_index_rule():
    e = np.zeros(50)
    e[5] = 11e-12
    assert m.settled_index(e) == 6
    e[20] = -10.5e-12
    assert m.settled_index(e) is None      # 29 edges after it: fewer than 32
    assert m.settled_index(e, cycles=29) == 21
    e[20] = np.nan
    assert m.settled_index(e, cycles=29) == 21
    assert m.settled_index(np.zeros(31)) is None
    assert m.settled_index(np.zeros(32)) == 0
    with pytest.raises(ModelError):
        m.settled_index(np.zeros((4, 8)))


def test_cold_start_search_and_lock():
    f = fit_of()
    srch = m.band_search(f)
    # band 4 counts 31 at the hold, band 6 counts 36, band 5 counts 34: band 4
    assert [(c[1], c[4]) for c in srch["counts"]] == [(4, 31), (6, 36), (5, 34), (4, 31), (5, 34)]
    assert srch["band"] == 4 and srch["cal_fail"] == 0
    assert srch["t_close"] == pytest.approx(768e-9, rel=1e-12)
    c = m.cold_start(f, phases=(0.625,))
    assert c["t_enable_ns"] == pytest.approx(772.0)
    tr = c["trajectory"]
    k = np.searchsorted(tr["t"], c["lock_us"] * 1e-6)
    assert np.all(np.abs(tr["err"][k:]) <= 10e-12) and abs(tr["err"][k - 1]) > 10e-12
    assert tr["t"].size - k >= 64
    assert 0.772 < c["lock_us"] < 3.0


def test_cold_start_refuses_a_band_the_fit_has_no_pump_code_for_and_reports_cal_fail():
    f = fit_of()
    f["ring"]["band"] = 5
    with pytest.raises(ModelError, match="band 4"):
        m.cold_start(f, phases=(0.5,))
    # every band at half speed: the search climbs to band 7, whose count at 0.68 VDD is
    # still below 32: cal_fail, no lock
    f = fit_of()
    for b, pts in f["ring"]["curves"].items():
        f["ring"]["curves"][b] = [[v, x / 2] for v, x in pts]
    c = m.cold_start(f, phases=(0.5,))
    assert c["band"] == 7 and c["cal_fail"] == 1 and c["lock_us"] == math.inf


# ---- jitter
def first_order():
    """C2 of 1 F (zero at 0.2 mHz), no C1, C3 = 0, pole at 1e15 Hz, no sampling delay:
    G = Icp R2 alpha Kv / (N s), fc = Icp R2 alpha Kv / (2 pi N), |1/(1+G)|^2 = f^2/(f^2+fc^2)."""
    f = fit_of(filter={"c1": 0.0, "c2": 1.0, "c3": 0.0}, ldo={"pole_hz": 1e15}, cp=FLAT_PUMP)
    fd = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9]
    f["ring"]["pn_f"] = fd
    f["ring"]["pn_sphi"] = [1e3 / x ** 2 for x in fd]     # a / f^2, a = 1e3 rad^2 Hz
    f["ldo"]["noise_f"] = fd
    f["ldo"]["noise_v"] = [3e-9] * 7
    f["cp"]["duty"] = 0.02
    f["cp"]["i_noise"] = 4e-23
    f["div"]["jitter"] = 0.5e-12
    return f


def test_jitter_of_known_densities_through_a_first_order_loop():
    f = first_order()
    got = m.jitter(f, sampling=False)
    kt4 = 4 * m.K_BOLTZMANN * (f["temp"] + 273.15)
    r2, r3, alpha, n, fref = (f["filter"]["r2"], f["gate"]["r3"], f["ldo"]["alpha"], f["n"],
                              f["f_ref"])
    fc = ICP * r2 * alpha * KV / (2 * math.pi * n)
    f1, f2 = 1e4, 1e8
    band = math.atan(f2 / fc) - math.atan(f1 / fc)

    def ps(var):
        return math.sqrt(var) / (2 * math.pi * n * fref) * 1e12

    want = {   # integral of a / (f^2 + fc^2) = a/fc band; of S fc^2/(f^2 + fc^2) = S fc band
        "ring_ps": ps(1e3 / fc * band),
        "ldo_ps": ps((3e-9 * KV) ** 2 / fc * band),
        "r2_ps": ps(kt4 * r2 * (alpha * KV) ** 2 / fc * band),
        "r3_ps": ps(kt4 * r3 * (alpha * KV) ** 2 / fc * band),
        "cp_ps": ps(4e-23 * 0.02 * (r2 * alpha * KV) ** 2 / fc * band),
        "div_ps": ps(2 * (2 * math.pi * fref * 0.5e-12) ** 2 / fref * n * n * fc * band),
    }
    for k, v in want.items():
        assert got[k] == pytest.approx(v, rel=1e-4), k
    assert got["total_ps"] == pytest.approx(math.sqrt(sum(v * v for v in want.values())),
                                            rel=1e-4)
    # the pump's duty defaults to t_reset f_ref
    del f["cp"]["duty"]
    d = f["pfd"]["t_reset"] * fref
    assert m.jitter(f, sampling=False)["cp_ps"] == pytest.approx(want["cp_ps"] *
                                                                 math.sqrt(d / 0.02), rel=1e-4)


def test_jitter_needs_densities_over_the_whole_band():
    f = fit_of()
    f["ring"]["pn_f"] = [2e4, 1e5, 1e6, 1e7, 1e8, 1e9, 1e10]
    with pytest.raises(ModelError, match="pn_f"):
        m.jitter(f)


# ---- the fit's checks
@pytest.mark.parametrize("sec,key", [(None, "n"), ("cp", "q_enable"), ("ring", "kvreg"),
                                     ("hold", "vc_err_close"), ("hold", "vz_err_close"),
                                     ("filter", "c3")])
def test_check_fit_missing_key_raises_naming_it(sec, key):
    f = fit_of()
    del (f[sec] if sec else f)[key]
    with pytest.raises(FitError, match=key):
        m.check_fit(f)
    with pytest.raises(FitError, match=key):
        m.linear(f)
    with pytest.raises(FitError, match=key):
        m.simulate(f, cycles=4)


@pytest.mark.parametrize("sec,key", [(s, k) for s, ks in m.NOISE_KEYS.items() for k in ks])
def test_noise_keys_are_needed_by_jitter_alone(sec, key):
    f = fit_of()
    del f[sec][key]
    with pytest.raises(FitError, match=key):
        m.check_fit(f)
    with pytest.raises(FitError, match=key):
        m.jitter(f)
    for k in m.NOISE_KEYS[sec]:              # a pair goes together: half a pair is garbled
        f[sec].pop(k, None)
    assert m.check_fit(f, noise=False) is f
    assert m.linear(f)["pm_deg"] == pytest.approx(m.linear(EXAMPLE)["pm_deg"])
    if len(m.NOISE_KEYS[sec]) == 2:
        f = fit_of()
        del f[sec][key]
        with pytest.raises(FitError, match=key):
            m.check_fit(f, noise=False)
    # a noise key that is there is still checked
    f = fit_of()
    f[sec][key] = float("nan") if not isinstance(f[sec][key], list) else []
    with pytest.raises(FitError, match=key):
        m.check_fit(f, noise=False)


@pytest.mark.parametrize("sec,key,val", [("filter", "r2", float("nan")), (None, "vdd", "0.7"),
                                         ("ldo", "pole_hz", float("inf")), ("cp", "code", 5.0),
                                         ("pfd", "t_reset", True), ("filter", "c2", -1e-12),
                                         ("ldo", "noise_v", [1e-9, float("nan")] + [1e-9] * 5)])
def test_check_fit_nan_or_wrong_type_raises(sec, key, val):
    f = fit_of()
    (f[sec] if sec else f)[key] = val
    with pytest.raises(FitError, match=key):
        m.check_fit(f)


def test_check_fit_curves_empty_unsorted_or_incomplete_raise():
    f = fit_of()
    pts = f["ring"]["curves"]["4"]
    pts[2], pts[3] = pts[3], pts[2]
    with pytest.raises(FitError, match="sorted"):
        m.check_fit(f)
    f = fit_of()
    f["ring"]["curves"]["2"] = []
    with pytest.raises(FitError, match="'2'"):
        m.check_fit(f)
    f = fit_of()
    f["ring"]["curves"]["4"] = [[0.40, 3e9]]          # the fit's own band needs two points
    with pytest.raises(FitError, match="'4'"):
        m.check_fit(f)
    f = fit_of()
    del f["ring"]["curves"]["7"]
    with pytest.raises(FitError, match="curves"):
        m.check_fit(f)
    f = fit_of()
    f["cp"]["vctrl"] = list(reversed(f["cp"]["vctrl"]))
    with pytest.raises(FitError, match="vctrl"):
        m.check_fit(f)
    f = fit_of()
    f["cp"]["i_dn"] = f["cp"]["i_dn"][:-1]
    with pytest.raises(FitError, match="i_dn"):
        m.check_fit(f)


def test_check_fit_unknown_key_raises_and_comments_pass():
    f = fit_of()
    f["cp"]["dutty"] = 0.1
    with pytest.raises(FitError, match="dutty"):
        m.check_fit(f)
    f = fit_of()
    f["cp"]["comment"] = "code 5 of the table"
    f["cp"]["duty"] = 0.02
    assert m.check_fit(f) is f


# ---- agreement
T = np.arange(40) * 4e-9
STEP = 50e-12
MODEL = STEP * np.exp(-T / 60e-9)


def test_agreement_largest_gap_wherever_it_sits_and_in_both_orders():
    for at, gap, pct in ((3, 6e-12, 12.0), (35, -9e-12, 18.0)):
        tran = MODEL.copy()
        tran[at] += gap
        tran[10] += 2e-12                   # a smaller gap elsewhere
        assert m.agreement(T, MODEL, T, tran, STEP) == pytest.approx(pct, rel=1e-9)
        assert m.agreement(T, tran, T, MODEL, STEP) == pytest.approx(pct, rel=1e-9)
        assert m.agreement(T, MODEL, T, tran, -STEP) == pytest.approx(pct, rel=1e-9)


def test_agreement_interpolates_onto_the_models_edges_and_skips_before_the_step():
    # transistor edges 1 ns later than the model's, a straight-line error: exact
    tm = T[:20]
    em = 50e-12 - 1e-3 * tm
    tx = np.concatenate(([-4e-9], T[:20] + 1e-9))
    ex = np.concatenate(([1.0], 50e-12 - 1e-3 * tx[1:] + 1e-12))   # 1 ps apart, junk before 0
    assert m.agreement(tm, em, tx, ex, STEP) == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("args", [
    (T, MODEL, T, np.where(T > 1e-8, np.nan, MODEL), STEP),
    (T, MODEL, T[:-1], MODEL, STEP),
    (T, MODEL, T[::-1], MODEL, STEP),
    (T, MODEL, T, MODEL, 0.0),
    (T, MODEL, T + 1.0, MODEL, STEP),
    (T, MODEL, T[:1], MODEL[:1], STEP),
    (T, MODEL.reshape(4, 10), T, MODEL, STEP),
])
def test_agreement_garbled_input_raises(args):
    with pytest.raises(ModelError):
        m.agreement(*args)


def test_a_vreg_off_the_measured_curve_is_an_off_curve_error():
    f = fit_of()
    with pytest.raises(m.OffCurveError):
        m.ring_f(f, f["ring"]["band"], 5.0)
    assert issubclass(m.OffCurveError, m.ModelError)


def test_check_fit_top_ratio_optional_within_ten_percent():
    f = fit_of(ring={"top_ratio": 0.997})
    assert m.check_fit(f) is f
    for bad in (1.2, 0.85, "0.997", float("nan")):
        with pytest.raises(FitError, match="top_ratio"):
            m.check_fit(fit_of(ring={"top_ratio": bad}))
