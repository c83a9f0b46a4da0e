"""mirquad.plant against known answers: a free-running ring's divider edges at N/f, the hold's
settling (vc's exact exponential, vf and C2's node against the committed fits), a closed loop
that locks on the tt fit, the stuck ring's drift at delta in both signs, the dead ring and its
revival, the pump's code scaling and compliance, the duty detector's two passes, the judged
figures (phase errors, the count difference's excursion, the search's outcomes), and garbled
input, which must fail."""
import copy
import math
import os

import numpy as np
import pytest

from mirquad import cptable, model, plant
from mirquad.plant import PlantError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FITS = {c: model.load_fit(os.path.join(ROOT, "fits", f"{c}.json")) for c in CORNERS}
TT = FITS["tt"]
T = 4000


def ctl(**kw):
    c = dict(en=0, band=0, icp=0, nsel=4, hold=0, hsel=0, close=0, cp_en=0, ring_rst=0,
             trim=64, dcd_clk=0, dcd_chop=0, gate_en=1)
    c.update(kw)
    return c


class Drive:
    """Runs a plant one reference period at a time, keeping its pin events."""

    def __init__(self, p, t=0):
        self.p, self.t, self.ev = p, t, []

    def run(self, n, c, ref=True):
        for _ in range(n):
            self.ev += self.p.step(self.t, self.t + T, dict(c), ref)
            self.t += T

    def rises(self, since=0):
        return [t for t, name, v in self.ev if name == "div_clk" and v == 1 and t >= since]


# ---- the ring and the divider
@pytest.mark.parametrize("band,n,scale", [(5, 10, 1.0), (3, 12, 1.0), (5, 10, 1.3), (0, 8, 2.0)])
def test_free_running_ring_gives_edges_at_n_over_f(band, n, scale):
    p = plant.Plant(TT)
    p.scale = scale
    d = Drive(p)
    c = ctl(en=1, band=band, nsel=n - 8, hold=1)
    d.run(150, c)                        # 600 ns on the hold: vc settled (13 ns), alone on it
    t0 = d.t
    d.run(100, c)
    r = np.array(d.rises(t0), float)
    vreg = p.p.vreg_of(TT["hold"]["v_hold"])
    f = model.ring_f(TT, band, vreg) * scale
    want = n / f / plant.PS                 # ps
    gaps = np.diff(r)
    assert np.all(np.abs(gaps - want) <= 1.0)          # each edge rounded to 1 ps
    assert (r[-1] - r[0]) / (r.size - 1) == pytest.approx(want, rel=1e-5)


def test_divider_ratio_follows_nsel_from_the_next_edge():
    p = plant.Plant(TT)
    d = Drive(p)
    d.run(150, ctl(en=1, band=3, nsel=0, hold=1))
    t0 = d.t
    d.run(50, ctl(en=1, band=3, nsel=5, hold=1))
    gaps = np.diff(np.array(d.rises(t0), float))
    f = model.ring_f(TT, 3, p.p.vreg_of(TT["hold"]["v_hold"]))
    assert gaps[2:] == pytest.approx(13 / f / plant.PS, abs=1.0)
    assert gaps[2:].mean() == pytest.approx(13 / 8 * (8 / f / plant.PS), rel=1e-4)


def test_band_ring_is_model_ring_f():
    r = plant.BandRing(TT)
    for b in range(8):
        for v in (0.34, 0.40, 0.45):
            assert r(b, v)[0] == pytest.approx(model.ring_f(TT, b, v), rel=1e-12)
    lo, hi = r.v_lo, r.v_hi
    assert r(2, lo - 0.05) == (r(2, lo)[0], 0.0)      # held at the measured span's ends
    assert r(2, hi + 0.05) == (r(2, hi)[0], 0.0)


def test_ring_stops_without_en_and_during_ring_rst():
    p = plant.Plant(TT)
    d = Drive(p)
    d.run(100, ctl(en=0, band=3, hold=1))
    assert d.rises() == []
    d.run(100, ctl(en=1, band=3, hold=1, ring_rst=1))
    assert d.rises() == []
    t0 = d.t
    d.run(20, ctl(en=1, band=3, hold=1))
    assert len(d.rises(t0)) >= 18


@pytest.mark.parametrize("pulses,revived_after", [(1, 2), (0, 1), (math.inf, None)])
def test_dead_ring_survives_its_ring_rst_pulses(pulses, revived_after):
    p = plant.Plant(TT)
    p.dead_pulses = pulses
    d = Drive(p)
    for k in (1, 2, 3):
        d.run(8, ctl(en=1, band=3, hold=1, ring_rst=1))
        t0 = d.t
        d.run(40, ctl(en=1, band=3, hold=1))
        alive = len(d.rises(t0)) > 0
        assert alive == (revived_after is not None and k >= revived_after)


# ---- the hold
def test_hold_settles_vc_with_its_divider_and_c3():
    p = plant.Plant(TT)
    d = Drive(p)
    vh = TT["hold"]["v_hold"]
    tau = 7.5e3 * TT["rscale"] * p.p.c3
    assert 10e-9 < tau < 14e-9                          # about 13 ns (the vhold cell)
    for k in range(1, 13):
        d.run(1, ctl(hold=1))
        assert p.x[2] == pytest.approx(vh * (1 - math.exp(-k * T * plant.PS / tau)), abs=2e-5)


@pytest.mark.parametrize("hsel,share", [(1, 0.31), (2, 0.68), (3, None), (0, None)])
def test_hold_taps(hsel, share):
    p = plant.Plant(TT)
    Drive(p).run(700, ctl(hold=1, hsel=hsel))
    want = TT["hold"]["v_hold"] if share is None else share * TT["vdd"]
    assert p.x[:3] == pytest.approx([want] * 3, abs=1e-5)


@pytest.mark.parametrize("corner", CORNERS)
def test_hold_from_power_up_against_the_fits_hold_run(corner):
    """vf at the first count (160 ns) and C2's node at the close (768 ns) behind R2 C2: within
    1 mV of the fit's hold run at tt, within the taps' own offsets elsewhere (up to 8.5 mV,
    the vhold cell's header)."""
    fit = FITS[corner]
    p = plant.Plant(fit)
    d = Drive(p)
    d.run(40, ctl(hold=1))
    vf_first = p.x[1] - fit["hold"]["v_hold"]
    d.run(152, ctl(hold=1))
    vz_close = p.x[0] - fit["hold"]["v_hold"]
    tol = 1e-3 if corner == "tt" else 8.5e-3
    assert vf_first == pytest.approx(fit["hold"]["vf_err_first"], abs=tol)
    assert vz_close == pytest.approx(fit["hold"]["vz_err_close"], abs=tol)
    assert vf_first < -0.01                              # C2 still well short at 160 ns


# ---- the closed loop
def closed_start(fit, n=12, stuck=None, kick=0.0, cycles=1200):
    band = model.band_search(dict(fit, n=n))["band"]
    p = plant.Plant(fit)
    d = Drive(p)
    c = ctl(en=1, band=band, icp=cptable.TABLE[band], nsel=n - 8, hold=1)
    d.run(200, c)
    c.update(hold=0)
    d.run(1, c)
    c.update(close=1)
    d.run(1, c)
    p.stuck = stuck
    p.kick(kick)
    c.update(cp_en=1)
    t_en = d.t
    d.run(cycles, c)
    return p, d, t_en


def test_closed_loop_locks_on_the_tt_fit():
    p, d, t_en = closed_start(TT)
    ref, err = p.phase_errors()
    k = model.settled_index(err, model.LOCK_BAND, model.LOCK_CYCLES)
    assert k is not None and k < 400
    assert np.max(np.abs(err[-100:])) <= 2e-12
    assert p.enables == [t_en]
    assert plant.count_excursion(p.ref_edges, p.div_edges, ref[k], ref[-1], T) == 0
    vlock = p.p.vc_for(p.p.f_out)
    assert p.x[2] == pytest.approx(vlock, abs=2e-3)


@pytest.mark.parametrize("delta", [-0.003, 0.001])
def test_stuck_ring_drifts_at_delta(delta):
    p, d, t_en = closed_start(TT, stuck=delta, cycles=2000)
    div = np.array(p.div_edges[2:], float)        # the first may hold time before the enable
    period = (div[-1] - div[0]) / (div.size - 1)
    assert period == pytest.approx(T / (1 + delta), rel=2e-6)
    ex = plant.count_excursion(p.ref_edges, p.div_edges, t_en, d.t, T)
    assert abs(ex - abs(delta) * 2000) <= 1


def test_a_start_off_the_hold_slips_then_settles():
    p, d, t_en = closed_start(TT, kick=-0.08, cycles=1200)
    assert plant.count_excursion(p.ref_edges, p.div_edges, t_en, d.t, T) >= 4
    _, err = p.phase_errors()
    assert model.settled_index(err, model.LOCK_BAND, model.LOCK_CYCLES) is not None


def test_lost_reference_pumps_down():
    p, d, t_en = closed_start(TT, cycles=400)
    vf0 = p.x[1]
    d.run(100, ctl(en=1, band=3, icp=7, close=1, cp_en=1), ref=False)
    assert p.x[1] < vf0 - 0.1                      # DN alone for 400 ns: tens of uA on C2


# ---- the pump
def test_pump_scales_with_its_code_and_stops_at_the_rails():
    p = plant.Plant(TT)
    code = TT["cp"]["code"]
    p.ctl["icp"] = code
    i_up = float(np.interp(0.35, TT["cp"]["vctrl"], TT["cp"]["i_up"]))
    i_dn = float(np.interp(0.35, TT["cp"]["vctrl"], TT["cp"]["i_dn"]))
    assert p.icp(0.35, True, False) == pytest.approx(i_up, rel=1e-12)
    assert p.icp(0.35, False, True) == pytest.approx(-i_dn, rel=1e-12)
    p.ctl["icp"] = 2 * code
    assert p.icp(0.35, True, True) == pytest.approx(2 * (i_up - i_dn), rel=1e-12)
    p.ctl["icp"] = 0
    assert p.icp(0.35, True, False) == 0.0
    p.ctl["icp"] = code
    top, bot = TT["cp"]["vctrl"][-1], TT["cp"]["vctrl"][0]
    assert p.icp(TT["vdd"], True, False) == 0.0
    assert p.icp((TT["vdd"] + top) / 2, True, False) == pytest.approx(
        TT["cp"]["i_up"][-1] / 2, rel=1e-9)
    assert p.icp(0.0, False, True) == 0.0
    assert p.icp(bot / 2, False, True) == pytest.approx(-TT["cp"]["i_dn"][0] / 2, rel=1e-9)
    assert p.icp(bot / 2, True, False) == pytest.approx(TT["cp"]["i_up"][0], rel=1e-9)


# ---- the duty detector
@pytest.mark.parametrize("offset", [0.012, -0.012])
def test_duty_detector_passes_straddle_the_true_code(offset):
    """d_in 53.1 %, 0.3 %/LSB: the true code is 53.67; the de-chopped decision turns at
    true - offset/slope in pass 0 and at true + offset/slope in pass 1."""
    def decide(code, chop):
        p = plant.Plant(TT, d_in=0.531, slope=0.003, offset=offset)
        d = Drive(p)
        for k in range(120):                        # 480 ns: over 11 averager time constants
            d.run(1, ctl(trim=code, dcd_chop=chop, dcd_clk=int(k % 4 < 2)))
        outs = [v for t, name, v in d.ev if name == "dcd_out"]
        assert len(outs) == 30
        return outs[-1] ^ chop
    k = offset / 0.003
    true = 64 + (0.5 - 0.531) / 0.003
    for chop, turn in ((0, true - k), (1, true + k)):
        lo, hi = math.floor(turn), math.floor(turn) + 1
        assert decide(lo, chop) == 0 and decide(hi, chop) == 1


def test_duty_detector_decides_only_at_dcd_clk_rises():
    p = plant.Plant(TT, d_in=0.6)
    d = Drive(p)
    d.run(30, ctl(dcd_clk=0))
    d.run(1, ctl(dcd_clk=1))
    ev = [(t, v) for t, name, v in d.ev if name == "dcd_out"]
    assert ev == [(30 * T + plant.T_DCD_PS, 1)]


# ---- the judged figures
def test_phase_errors_known_answers_both_signs():
    err = plant.phase_errors([0, 4000, 8000], [5, 3990, 8100])
    assert err == pytest.approx([5e-12, -10e-12, 100e-12])
    assert np.all(np.isnan(plant.phase_errors([0, 4000], [])))


def test_count_excursion_known_answers():
    ref = list(range(0, 400000, 4000))
    assert plant.count_excursion(ref, ref, 0, 400000, 4000) == 0
    assert plant.count_excursion(ref, [t - 1 for t in ref], 0, 400000, 4000) == 0
    slipped = sorted(ref + [200100, 200200])
    assert plant.count_excursion(ref, slipped, 0, 400000, 4000) == 2
    fewer = [t for t in ref if t not in (100000, 104000, 108000)]
    assert plant.count_excursion(ref, fewer, 0, 400000, 4000) == 3


def test_cubic_crossing_known_answers():
    assert plant._cubic_crossing(2.0, 2.0, 2.0, 0.5) == pytest.approx(0.25)
    # fa = 0, fb = 2 dphi: p = dphi tau^2
    assert plant._cubic_crossing(1.0, 0.0, 2.0, 0.49) == pytest.approx(0.7, abs=1e-9)


def test_search_outcomes():
    assert plant.search_outcomes(TT, 12) == {(3, 0)}
    assert plant.search_outcomes(TT, 8, 2.2) == {(0, 1)}
    assert plant.search_outcomes(TT, 13, 0.5) == {(7, 1)}
    for c, fit in FITS.items():
        assert (fit["ring"]["band"], 0) in plant.search_outcomes(fit, fit["n"]), c


# ---- garbled input
def test_bad_input_fails():
    p = plant.Plant(TT)
    with pytest.raises(PlantError):
        p.step(0, T, {k: v for k, v in ctl().items() if k != "band"})
    with pytest.raises(PlantError):
        p.step(0, T, ctl(band=8))
    with pytest.raises(PlantError):
        p.step(0, T, ctl(hold=True))
    with pytest.raises(PlantError):
        p.step(0, T, ctl(trim=-1))
    with pytest.raises(PlantError):
        p.step(0, 0, ctl())
    p.step(0, T, ctl())
    with pytest.raises(PlantError):
        p.step(0, T, ctl())                       # time goes back
    with pytest.raises(PlantError):
        p.kick(float("nan"))
    with pytest.raises(PlantError):
        plant.phase_errors([4000, 0], [0])
    with pytest.raises(PlantError):
        plant.phase_errors([0, float("nan")], [0])
    with pytest.raises(PlantError):
        plant.count_excursion([0], [0], 0, 10, 4000)
    with pytest.raises(PlantError):
        plant.count_excursion([0, 4000, 8000], [0], 0, 10000, 0)
    with pytest.raises(PlantError):
        plant.search_outcomes(TT, 7)
    bad = copy.deepcopy(TT)
    del bad["hold"]
    with pytest.raises(model.FitError):
        plant.Plant(bad)
