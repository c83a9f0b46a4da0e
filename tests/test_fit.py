"""The fit of the loop model (mirquad.fit): each reading against a signal with a known answer,
the parts' order and errors with stand-ins for the other modules, and the comparison of a fresh
fit with a committed one. No ngspice here."""
import copy
import importlib.machinery
import json
import math
import os
import sys
import types

import numpy as np
import pytest

from mirquad import cptable, fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXAMPLE = os.path.join(ROOT, "tests", "cases", "fit_example.json")


# ------------------------------------------------------------------ values and cell text
def test_value_reads_si_suffixes_and_parameters():
    p = {"rscale": 1.2, "cscale": 0.9}
    assert fit.value("{856*rscale}", p) == pytest.approx(1027.2)
    assert fit.value("{200p*cscale}", p) == pytest.approx(180e-12)
    assert fit.value("1.5meg", p) == pytest.approx(1.5e6)
    assert fit.value("5.9p", p) == pytest.approx(5.9e-12)
    assert fit.value("{1.47p*cscale/2}", p) == pytest.approx(0.6615e-12)


@pytest.mark.parametrize("bad", ["{856*kscale}", "{856**2}", "{__import__('os')}", "{1k +}"])
def test_value_refuses_what_it_cannot_read(bad):
    with pytest.raises(fit.FitError):
        fit.value(bad, {"rscale": 1.0})


LF = """* lf test copy
.subckt lf vf vc vss
R2  vf  vz  {1000*rscale}    $ comment
C2  vz  vss {100p*cscale}
C1  vf  vss {3p*cscale}
+
C3  vc  vss {1p*cscale}  ; another comment
.ends lf
"""


def _corner(monkeypatch, rscale=1.2, cscale=0.9, vdd=0.7):
    monkeypatch.setattr(fit.spice, "corner_values",
                        lambda name: {"vdd": vdd, "temp": 25, "process": "tt",
                                      "rscale": rscale, "cscale": cscale})


def test_filter_values_follow_rscale_and_cscale(monkeypatch):
    _corner(monkeypatch)
    monkeypatch.setattr(fit, "cell_text", lambda name: LF)
    v = fit.filter_values("x")
    assert v["r2"] == pytest.approx(1200.0)
    assert v["c2"] == pytest.approx(90e-12)
    assert v["c1"] == pytest.approx(2.7e-12)
    assert v["c3"] == pytest.approx(0.9e-12)


def test_filter_values_raise_on_a_missing_part(monkeypatch):
    _corner(monkeypatch)
    monkeypatch.setattr(fit, "cell_text", lambda name: LF.replace("C3  vc", "C4  vc"))
    with pytest.raises(fit.FitError, match="C3"):
        fit.filter_values("x")


def test_the_real_filter_cell_is_read():
    v = fit.filter_values("tt")
    assert set(v) == {"r2", "c1", "c2", "c3"}
    assert all(x > 0 for x in v.values())


STAGE = """.subckt inv a y vdd vss
Np  y a vdd vdd pmos_rvt l=20n nfin=2
Nn1 y a m vss nmos_rvt l=20n nfin=2
Nn2 m b vss vss nmos_rvt l=20n nfin=2
Nk  z y vss vss nmos_rvt l=20n nfin=1
Nb  b z vdd vdd pmos_rvt l=20n nfin=1
.ends inv
"""


def test_stage_takes_the_drivers_and_their_stacks():
    sub = fit.subckts(STAGE)["inv"]
    devs, free, held = fit.stage(sub, "y")
    assert sorted(d[0] for d in devs) == ["nn1", "nn2", "np"]      # not Nk: gate only
    assert free == ["m"]                                           # the stack node
    assert held == ["a", "b", "vdd", "vss"]
    with pytest.raises(fit.FitError):
        fit.stage(sub, "a")                                        # a port nobody drives


def test_top_name_walks_ports_up():
    path = [("xdiv", {"ck": "ph45", "out": "div_clk", "vdd": "vdd"}),
            ("x2", {"ck": "o1", "out": "out", "vdd": "vdd"})]
    assert fit.top_name(path, "y1") == "xdiv.x2.y1"
    assert fit.top_name(path, "out") == "div_clk"
    assert fit.top_name(path, "ck") == "xdiv.o1"
    assert fit.top_name(path, "vdd") == "vdd"


# ------------------------------------------------------------------ readings
def test_dc_currents_sign_and_size():
    vf = np.arange(0.15, 0.551, 0.05)
    i = np.full(vf.size, 25e-6)
    assert fit.dc_currents(vf, i, "up") == pytest.approx(np.full(vf.size, 25e-6), rel=1e-12)
    assert fit.dc_currents(vf, -i, "dn") == pytest.approx(np.full(vf.size, 25e-6), rel=1e-12)
    with pytest.raises(fit.FitError):
        fit.dc_currents(vf, -i, "up")           # UP that flows out of the filter
    with pytest.raises(fit.FitError):
        fit.dc_currents(vf, i, "dn")
    with pytest.raises(fit.FitError):
        fit.dc_currents(vf[::-1], i, "up")      # a sweep that does not rise
    with pytest.raises(ValueError):
        fit.dc_currents(vf, np.r_[i[:-1], np.nan], "up")
    with pytest.raises(fit.FitError):
        fit.dc_currents(vf, i[:-1], "up")


def _pulse(t, t_on, width, tr=10e-12, high=0.7):
    up = np.clip((t - t_on) / tr + 0.5, 0, 1)
    dn = np.clip((t - t_on - width) / tr + 0.5, 0, 1)
    return high * (up - dn)


def test_pulse_width_of_a_known_pulse():
    t = np.arange(0, 3e-9, 1e-12)
    v = _pulse(t, 0.5e-9, 40e-12) + _pulse(t, 2.5e-9, 73e-12)
    w, t_on = fit.pulse_width(t, v, 0.35, 2.4e-9)
    assert w == pytest.approx(73e-12, abs=0.05e-12)
    assert t_on == pytest.approx(2.5e-9, abs=0.05e-12)
    w0, _ = fit.pulse_width(t, v, 0.35, 0.0)
    assert w0 == pytest.approx(40e-12, abs=0.05e-12)


def test_pulse_width_raises_without_a_whole_pulse():
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(fit.FitError):
        fit.pulse_width(t, np.zeros_like(t), 0.35, 0.0)
    v = 0.7 * (t > 2.9e-9)
    with pytest.raises(fit.FitError, match="never falls"):
        fit.pulse_width(t, v, 0.35, 0.0)


def test_time_average_on_an_uneven_grid():
    t = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    y = 2.0 * t
    assert fit.time_average(t, y, 0.5, 3.5) == pytest.approx(4.0)
    assert fit.integral(t, y, 0.0, 2.0) == pytest.approx(4.0)
    with pytest.raises(fit.FitError):
        fit.time_average(t, y, 3.0, 5.0)


def test_net_charge_of_a_known_kick():
    t = np.arange(0, 12e-9, 1e-12)
    leak = 2e-9
    q = -7e-15
    i = np.full(t.size, leak)
    kick = (t >= 2.05e-9) & (t < 2.25e-9)
    i[kick] += q / 0.2e-9
    got, i0, i_end = fit.net_charge(t, i, 2.0e-9)
    assert got == pytest.approx(q, rel=0.01)
    assert i0 == pytest.approx(leak)
    assert i_end == pytest.approx(leak)
    with pytest.raises(fit.FitError):
        fit.net_charge(t, i, 5.0e-9)            # its window runs past the data


def test_level_frequency_uses_every_edge_in_its_window():
    T = 1 / 3.0e9
    e = 1e-9 + T * np.arange(30)
    f, a, b = fit.level_frequency(e, 2e-9, 4e-9)
    assert f == pytest.approx(3.0e9, rel=1e-9)
    assert 2e-9 <= a < b <= 4e-9
    with pytest.raises(fit.FitError):
        fit.level_frequency(e, 2e-9, 2.3e-9, need=3)
    # the first period after a switch is left out: a long one there does not count
    e2 = np.r_[2.0e-9 + 0.4e-9, 2.0e-9 + 0.4e-9 + 0.5e-9 + T * np.arange(4)]
    f2, a2, _ = fit.level_frequency(e2, 2.0e-9, 9e-9, need=3, skip=1)
    assert f2 == pytest.approx(3.0e9, rel=1e-9) and a2 == pytest.approx(2.9e-9)
    with pytest.raises(fit.FitError):
        fit.level_frequency(e2[:2], 2.0e-9, 9e-9, need=2, skip=1)


def test_pick_band_counts_and_takes_the_nearer_of_b_and_b_plus_1():
    # counts at N = 12, W = 32: floor(32 f / 3 GHz)
    f = [2.40e9, 2.55e9, 2.70e9, 2.85e9, 2.99e9, 3.13e9, 3.30e9, 3.45e9]
    # MSB: band 4 counts 31 <= 32 keep; band 6 counts 35 drop; band 5 counts 33 drop;
    # then 4 (31, off by 1) against 5 (33, off by 1): not nearer, keep 4
    assert fit.pick_band(f) == 4
    g = list(f)
    g[5] = 3.02e9                               # band 5 counts 32: nearer, so 5
    assert fit.pick_band(g) == 5
    g = list(f)
    g[4] = 2.90e9                               # band 4 counts 30, band 5 33: 5 is nearer
    assert fit.pick_band(g) == 5
    with pytest.raises(fit.FitError):
        fit.pick_band(f[:7])


def _rule(f, n=12, w=32):
    """The search's rule written out on its own (the architecture, Controller; R6)."""
    c = [math.floor(w * x / (n * 250e6) + 1e-9) for x in f]
    code = 0
    for bit in (2, 1, 0):
        if c[code | (1 << bit)] <= w:
            code |= 1 << bit
    if code < 7 and abs(c[code + 1] - w) < abs(c[code] - w):
        code += 1
    return code


def test_pick_band_follows_the_rule_on_random_bands():
    rng = np.random.default_rng(7)
    for _ in range(200):
        f = np.sort(rng.uniform(2.0e9, 4.0e9, 8))
        assert fit.pick_band(f) == _rule(f)
        assert fit.pick_band({b: f[b] for b in range(8)}) == _rule(f)


def test_slope_at_an_exponential_curve():
    k, v0 = 6.0, 0.35
    vs = np.linspace(0.20, 0.50, 6)
    pts = [(v, 3e9 * math.exp(k * (v - v0))) for v in vs] + [(v0, 3e9)]
    assert fit.slope_at(pts, 3e9) == pytest.approx(k * 3e9, rel=0.01)
    # a factor 2 in the slope is caught
    pts2 = [(v, 3e9 * math.exp(2 * k * (v - v0))) for v in vs] + [(v0, 3e9)]
    assert fit.slope_at(pts2, 3e9) == pytest.approx(2 * k * 3e9, rel=0.05)
    assert fit.slope_at([(0.3, 2e9), (0.4, 4e9)], 3e9) == pytest.approx(20e9)
    with pytest.raises(fit.FitError):
        fit.slope_at(pts, 10e9)
    with pytest.raises(fit.FitError):
        fit.slope_at([(0.3, 4e9), (0.4, 2e9)], 3e9)


def test_trace_back_takes_the_latest_crossing_before_each_stage():
    chain = [("tap", [0.9e-9, 1.0e-9, 1.1e-9]),
             ("a", [0.95e-9, 1.03e-9, 1.2e-9]),
             ("b", [1.06e-9, 1.3e-9])]
    w = fit.trace_back(1.1e-9, chain, 0.2e-9)
    assert w == [("tap", 1.0e-9), ("a", 1.03e-9), ("b", 1.06e-9)]
    with pytest.raises(fit.FitError):
        fit.trace_back(1.1e-9, chain, 0.02e-9)  # a hop longer than the limit
    with pytest.raises(fit.FitError):
        fit.trace_back(1.0e-9, [("x", [1.5e-9])], 1e-9)


def test_noise_current_and_edge_jitter():
    assert fit.noise_current(1e-11) == pytest.approx([1e-22])
    assert fit.noise_current(1e-11, 2.0) == pytest.approx([0.25e-22])
    # sqrt(4e-23 * 20e-12 / 2) / 20e-6 = 1.0e-3 ps
    assert fit.edge_jitter(4e-23, 20e-12, 20e-6) == pytest.approx(
        math.sqrt(4e-23 * 20e-12 / 2) / 20e-6)
    assert fit.edge_jitter(4e-23, 20e-12, -20e-6) == fit.edge_jitter(4e-23, 20e-12, 20e-6)
    with pytest.raises(fit.FitError):
        fit.edge_jitter(4e-23, 20e-12, 0.0)
    with pytest.raises(fit.FitError):
        fit.noise_current(-1.0)


# ------------------------------------------------------------------ the ring run's readings
def _square(t, edges_rise, period_fn, vdd=0.7):
    """A square wave high for half of each period after each rising edge."""
    v = np.zeros_like(t)
    for e in edges_rise:
        v[(t >= e) & (t < e + period_fn(e) / 2)] = vdd
    return v


def _ring_case(f_level, order, vreg_level, tmax=1 / (50 * 6e9), pick=None, f_c=3.0e9,
               v3=0.37):
    """A synthetic ring run: levels as the control block would run them."""
    labels = [f"A{b}" for b in order] + ["B0", "B2", "C"]
    durs = [fit.START_NS * 1e-9 + 2e-9] + [3e-9] * (len(labels) - 2) + [6e-9]
    tsw, t = [0.0], 0.0
    for d in durs[:-1]:
        t += d
        tsw.append(t)
    t_end = tsw[-1] + durs[-1]
    dt = 1e-12
    tt = np.arange(0, t_end, dt)
    freqs = [f_level[l] for l in labels]
    edges, fe = [], []
    for i, l in enumerate(labels):
        a, b = tsw[i], tsw[i + 1] if i + 1 < len(tsw) else t_end
        e = np.arange(a + 0.05e-9, b - 1e-12, 1 / freqs[i])
        edges += list(e)
        fe += [freqs[i]] * e.size

    def per(e):
        return 1 / fe[int(np.searchsorted(edges, e, side="right") - 1)]
    ph0 = _square(tt, edges, per)
    vreg = np.zeros_like(tt)
    for i, l in enumerate(labels):
        a = tsw[i]
        vreg[tt >= a] = vreg_level[l]
    # divider path in the C level: tap crossing at tc, node n1 at tc + 30 ps, div_clk at + 80 ps
    tc = tsw[-1] + fit.DIV_AFTER_NS * 1e-9 + 1.0e-9
    a1 = 0.2 + 0.1 * np.tanh((tt - tc) / 5e-12) - 0.1 * (tt > tc + 0.15e-9)
    a1b = np.full_like(tt, 0.2)
    n1 = 0.7 * ((tt > tc + 30e-12) & (tt < tc + 0.2e-9))
    div = 0.7 * ((tt > tc + 80e-12) & (tt < tc + 1e-9))
    d = {"time": tt, "v(ph0)": ph0, "v(vreg)": vreg, "i(vvr2)": np.full_like(tt, -1.2e-3),
         "v(div_clk)": div, "v(a1)": a1, "v(a1b)": a1b, "v(n1)": n1}
    out = "\n".join([f"MQR level {l} {tsw[i]:.10e}" for i, l in enumerate(labels)] +
                    [f"MQR pick {pick}", f"MQR v3g {v3}"])
    return d, out


def _case_levels(band_f=None):
    order = fit.GRAY
    fa = band_f or [2.40e9, 2.55e9, 2.70e9, 2.85e9, 2.99e9, 3.13e9, 3.30e9, 3.45e9]
    f = {f"A{b}": fa[b] for b in range(8)}
    f.update({"B0": 2.2e9, "B2": 3.9e9, "C": 3.0e9})
    v = {f"A{b}": 0.35 for b in range(8)}
    v.update({"B0": 0.30, "B2": 0.42, "C": 0.352})
    return order, f, v


def test_ring_readings_of_a_known_run():
    order, f, v = _case_levels()
    d, out = _ring_case(f, order, v, pick=4)
    names = [("n1", "v(n1)"), ("div", "v(div_clk)")]
    res, div, det = fit.ring_readings(d, out, 0.7, names, 1 / (50 * 6e9))
    assert res["band"] == 4
    assert res["curves"]["0"][0][1] == pytest.approx(2.40e9, rel=1e-3)
    assert res["curves"]["0"][0][0] == pytest.approx(0.35, abs=1e-6)
    b4 = res["curves"]["4"]
    assert [p[0] for p in b4] == pytest.approx([0.30, 0.35, 0.352, 0.42], abs=1e-6)
    assert [p[1] for p in b4] == pytest.approx([2.2e9, 2.99e9, 3.0e9, 3.9e9], rel=1e-3)
    assert res["kvreg"] > 0
    assert div["delay"] == pytest.approx(80e-12, abs=1e-12)
    assert det["i_supply"] == pytest.approx(1.2e-3)
    assert det["f_c"] == pytest.approx(3.0e9, rel=1e-3)


def test_ring_readings_raise_when_the_run_picked_another_band():
    order, f, v = _case_levels()
    d, out = _ring_case(f, order, v, pick=5)
    with pytest.raises(fit.FitError, match="picked band 5"):
        fit.ring_readings(d, out, 0.7, [("n1", "v(n1)"), ("div", "v(div_clk)")],
                          1 / (50 * 6e9))


def test_ring_readings_raise_above_the_step_rules_frequency():
    order, f, v = _case_levels()
    d, out = _ring_case(f, order, v, pick=4)
    with pytest.raises(fit.StepError, match="fewer than 50 points"):
        fit.ring_readings(d, out, 0.7, [("n1", "v(n1)"), ("div", "v(div_clk)")],
                          1 / (50 * 3.5e9))


def test_ring_readings_raise_when_3_ghz_was_missed():
    order, f, v = _case_levels()
    f["C"] = 3.2e9
    d, out = _ring_case(f, order, v, pick=4)
    with pytest.raises(fit.FitError, match="3.0 GHz level"):
        fit.ring_readings(d, out, 0.7, [("n1", "v(n1)"), ("div", "v(div_clk)")],
                          1 / (50 * 6e9))


def test_parse_marks_raise_without_marks():
    with pytest.raises(fit.FitError):
        fit.parse_marks("MQR level A0 0\nMQR pick 3\n")
    levels, pick, v3 = fit.parse_marks("MQR level A0 0\nMQR level A1 1.5e-9\nMQR pick 3\n"
                                       "MQR v3g 0.371\n")
    assert levels == [("A0", 0.0), ("A1", 1.5e-9)] and pick == 3 and v3 == 0.371


# ------------------------------------------------------------------ rawfiles
def test_a_missing_or_garbled_rawfile_raises(tmp_path):
    with pytest.raises(fit.FitError):
        fit._read(str(tmp_path / "none.raw"))
    p = tmp_path / "bad.raw"
    p.write_bytes(b"Title: x\nPlotname: y\nFlags: real\nNo. Variables: 2\n")
    with pytest.raises(fit.FitError):
        fit._read(str(p))


# ------------------------------------------------------------------ the corner's fit
def _module(name, **funcs):
    m = types.ModuleType(name)
    m.__spec__ = importlib.machinery.ModuleSpec(name, None)
    for k, v in funcs.items():
        setattr(m, k, v)
    return m


class Calls:
    def __init__(self):
        self.log = []


def _stand_ins(monkeypatch, i_supply=None, offset_refit=None):
    """Synthetic stand-ins for the other workers' modules and for the simulating parts."""
    calls = Calls()
    ex = json.load(open(EXAMPLE))
    if i_supply is None:
        i_supply = fit.LDO_LOAD_FIRST_A

    def ldo_fit(corner, load_a, workdir, wires=None):
        calls.log.append(("ldo", load_a))
        d = dict(ex["ldo"])
        if offset_refit is not None and load_a != fit.LDO_LOAD_FIRST_A:
            d["offset"] = offset_refit
        return d

    def gate_fit(corner, workdir, wires=None):
        calls.log.append(("gate",))
        return {"r3": 657.0, "r3_min": 643.0, "r3_max": 666.0, "c3": 1.474e-12}

    def gate_hold(corner, workdir, wires=None):
        calls.log.append(("hold",))
        return dict(ex["hold"])

    def pn(corner, band, vreg, workdir, wires=None, scale_to=None):
        calls.log.append(("ring_pn", band, vreg))
        return {"pn_f": ex["ring"]["pn_f"], "pn_sphi": ex["ring"]["pn_sphi"], "f0": 3e9}

    def ring(corner, hold, workdir, window, wires=None):
        calls.log.append(("ring", hold, window))
        r = {k: copy.deepcopy(ex["ring"][k]) for k in ("band", "curves", "kvreg")}
        return r, {"delay": 55e-12, "jitter": 0.15e-12}, {"i_supply": i_supply,
                                                            "vreg_c": 0.405}

    def cp(corner, code, workdir, noise=True, wires=None):
        calls.log.append(("cp", code, noise))
        r = {k: copy.deepcopy(ex["cp"][k]) for k in ("vctrl", "i_up", "i_dn", "q_enable")}
        r["code"] = code
        if noise:
            r["i_noise"] = 2e-23
        return r, {}

    def pfd(corner, workdir, code=4, wires=None):
        calls.log.append(("pfd", code))
        return {"t_reset": 42.8e-12}, {}

    monkeypatch.setitem(sys.modules, "mirquad.ldonoise", _module("mirquad.ldonoise", fit=ldo_fit))
    monkeypatch.setitem(sys.modules, "mirquad.gate", _module("mirquad.gate", fit=gate_fit,
                                                             hold_fit=gate_hold))
    monkeypatch.setitem(sys.modules, "mirquad.ringnoise",
                        _module("mirquad.ringnoise", phase_noise=pn))
    monkeypatch.setattr(fit, "ring", ring)
    monkeypatch.setattr(fit, "cp", cp)
    monkeypatch.setattr(fit, "pfd", pfd)
    return calls, ex


def test_measure_runs_the_parts_in_order_and_passes_the_models_check(monkeypatch, tmp_path):
    calls, ex = _stand_ins(monkeypatch)
    det = {}
    f = fit.measure("tt", str(tmp_path), details=det)
    # the PFD, gate and hold parts run beside the ring part, in any order among them; the
    # main line is ldo, ring, cp, and the ring's phase noise comes after the ring
    main = [c for c in calls.log if c[0] in ("ldo", "ring", "cp")]
    order = [c[0] for c in calls.log]
    assert [c[0] for c in main] == ["ldo", "ring", "cp"]
    assert order.index("ring_pn") > order.index("ring")
    hold = main[1][1]
    assert hold == pytest.approx(ex["ldo"]["alpha"] * 0.35 + ex["ldo"]["offset"])
    assert main[1][2] == pytest.approx((ex["ldo"]["alpha"] * 0.20 + ex["ldo"]["offset"],
                                        ex["ldo"]["alpha"] * 0.50 + ex["ldo"]["offset"]))
    assert main[2] == ("cp", cptable.TABLE[ex["ring"]["band"]], True)
    assert ("ring_pn", ex["ring"]["band"], 0.405) in calls.log
    assert f["filter"]["c3"] == 1.474e-12
    assert f["filter"]["r2"] == pytest.approx(1712.0)   # cells/lf.sp at tt
    from mirquad import model
    model.check_fit(f)


def test_measure_for_the_loop_bench_leaves_out_the_noise(monkeypatch, tmp_path):
    calls, _ = _stand_ins(monkeypatch)
    f = fit.measure("tt", str(tmp_path), parts=fit.LOOP_PARTS)
    assert "i_noise" not in f["cp"] and "pn_f" not in f["ring"]
    from mirquad import model
    model.check_fit(f, noise=False)
    assert ("cp", cptable.TABLE[f["ring"]["band"]], False) in calls.log
    assert not any(c[0] == "ring_pn" for c in calls.log)


def test_measure_fits_the_regulator_again_at_the_rings_load(monkeypatch, tmp_path):
    calls, _ = _stand_ins(monkeypatch, i_supply=2.0e-3)
    fit.measure("tt", str(tmp_path), parts=("ring",))
    assert [c for c in calls.log if c[0] == "ldo"] == [("ldo", fit.LDO_LOAD_FIRST_A),
                                                      ("ldo", 2.0e-3)]


def test_measure_raises_when_the_refit_moves_the_hold(monkeypatch, tmp_path):
    _stand_ins(monkeypatch, i_supply=2.0e-3, offset_refit=0.2275 + 0.005)
    with pytest.raises(fit.FitError, match="hold's vreg"):
        fit.measure("tt", str(tmp_path), parts=("ring",))


def test_measure_adds_the_parts_a_part_needs(monkeypatch, tmp_path):
    calls, _ = _stand_ins(monkeypatch)
    f = fit.measure("tt", str(tmp_path), parts=("cp",))
    assert [c[0] for c in calls.log] == ["ldo", "ring", "cp"]
    assert set(f) >= {"ldo", "ring", "div", "cp"}


def test_a_module_not_built_raises_and_names_it(monkeypatch, tmp_path):
    _stand_ins(monkeypatch)
    monkeypatch.delitem(sys.modules, "mirquad.ldonoise")
    real = fit.importlib.util.find_spec
    monkeypatch.setattr(fit.importlib.util, "find_spec",
                        lambda n: None if n == "mirquad.ldonoise" else real(n))
    with pytest.raises(fit.FitError, match="mirquad.ldonoise is not built"):
        fit.measure("tt", str(tmp_path), parts=("ring",))


def test_a_part_that_returns_a_nan_raises(monkeypatch, tmp_path):
    _stand_ins(monkeypatch)
    m = sys.modules["mirquad.gate"]
    monkeypatch.setattr(m, "fit", lambda c, w, wires=None: {"r3": float("nan"), "r3_min": 1,
                                                            "r3_max": 2, "c3": 1e-12})
    with pytest.raises(fit.FitError, match="r3"):
        fit.measure("tt", str(tmp_path), parts=("gate",))


def test_a_gate_c3_below_the_cells_c3_raises(monkeypatch, tmp_path):
    _stand_ins(monkeypatch)
    m = sys.modules["mirquad.gate"]
    monkeypatch.setattr(m, "fit", lambda c, w, wires=None: {"r3": 650.0, "r3_min": 640.0,
                                                            "r3_max": 660.0, "c3": 1.0e-12})
    with pytest.raises(fit.FitError, match="c3"):
        fit.measure("tt", str(tmp_path), parts=("filter",))


def test_an_unknown_part_raises(tmp_path):
    with pytest.raises(fit.FitError, match="unknown part"):
        fit.measure("tt", str(tmp_path), parts=("rng",))


@pytest.mark.parametrize("mutate", [
    lambda f: f["cp"].__setitem__("i_up", []),
    lambda f: f["ring"].__setitem__("kvreg", float("nan")),
    lambda f: f["ring"]["curves"]["4"].reverse(),
    lambda f: f["pfd"].__setitem__("t_reset", None),
])
def test_check_partial_refuses_a_garbled_fit(mutate):
    f = json.load(open(EXAMPLE))
    fit.check_partial(f)
    mutate(f)
    with pytest.raises((fit.FitError, ValueError)):
        fit.check_partial(f)


# ------------------------------------------------------------------ fresh against committed
def _example():
    return json.load(open(EXAMPLE))


def test_compare_finds_nothing_in_the_same_fit():
    f = _example()
    assert fit.compare(f, copy.deepcopy(f)) == []


@pytest.mark.parametrize("factor,moved", [(1.06, True), (0.94, True), (1.04, False),
                                          (0.96, False)])
def test_compare_a_current_each_way(factor, moved):
    old = _example()
    new = copy.deepcopy(old)
    new["cp"]["i_up"][3] *= factor
    out = fit.compare(new, old)
    assert bool(out) == moved
    if moved:
        assert len(out) == 1 and out[0].startswith("cp.i_up[3]")


@pytest.mark.parametrize("factor,moved", [(1.11, True), (0.89, True), (1.09, False),
                                          (0.91, False)])
def test_compare_a_noise_density_each_way(factor, moved):
    old = _example()
    new = copy.deepcopy(old)
    new["cp"]["i_noise"] *= factor
    new["ring"]["pn_sphi"][2] *= factor
    out = fit.compare(new, old)
    assert len(out) == (2 if moved else 0)


@pytest.mark.parametrize("factor,moved", [(1.06, True), (0.94, True), (1.04, False)])
def test_compare_a_tuning_curve_each_way(factor, moved):
    old = _example()
    new = copy.deepcopy(old)
    new["ring"]["curves"]["4"] = [[v, f * factor] for v, f in old["ring"]["curves"]["4"]]
    out = fit.compare(new, old)
    assert bool(out) == moved
    assert all(o.startswith("ring.curves.4") for o in out)


def test_compare_names_a_new_band_code_and_missing_keys():
    old = _example()
    new = copy.deepcopy(old)
    new["ring"]["band"] = 5
    new["cp"]["code"] = 6
    del new["div"]["jitter"]
    out = "\n".join(fit.compare(new, old))
    assert "ring.band" in out and "cp.code" in out and "div.jitter" in out
    assert fit.compare(new, old, skip=("ring.band", "cp.code", "div.jitter")) == []


def test_compare_a_small_charge_by_its_absolute_tolerance():
    old = _example()
    old["cp"]["q_enable"] = 0.2e-15
    new = copy.deepcopy(old)
    new["cp"]["q_enable"] = -0.5e-15          # -350 %, but within 1 fC
    assert fit.compare(new, old) == []
    new["cp"]["q_enable"] = -1.0e-15
    assert fit.compare(new, old)[0].startswith("cp.q_enable")


def test_every_tolerance_states_a_reason():
    for pat, rel, ab, why in fit.TOLERANCES:
        assert why and isinstance(why, str)
    assert fit.tolerance("cp.i_up[3]")[0] == 0.05
    assert fit.tolerance("ring.pn_sphi[0]")[0] == 0.10
    assert fit.tolerance("hold.vf_err_first")[1] == 0.5e-3


# ------------------------------------------------------------------ committed files
def _tools_fits():
    import importlib.util as u
    spec = u.spec_from_file_location("tools_fits", os.path.join(ROOT, "tools", "fits.py"))
    m = u.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


def test_a_written_fit_says_it_is_generated_and_reads_back(tmp_path):
    tf = _tools_fits()
    f = _example()
    f.pop("comment")
    p = tmp_path / "tt.json"
    tf.write(f, str(p))
    d = json.load(open(p))
    assert "generated" in d["comment"].lower() and "make fits" in d["comment"]
    assert "tt" in d["comment"] and "schematic" in d["comment"]
    back = fit.load_committed(str(p))
    assert fit.compare(f, back) == []


def test_a_committed_fit_missing_or_without_its_comment_raises(tmp_path):
    with pytest.raises(fit.FitError):
        fit.load_committed(str(tmp_path / "none.json"))
    p = tmp_path / "x.json"
    p.write_text(json.dumps({"corner": "tt", "comment": "typed in"}))
    with pytest.raises(fit.FitError, match="generated"):
        fit.load_committed(str(p))
    p.write_text("{not json")
    with pytest.raises(fit.FitError):
        fit.load_committed(str(p))


def test_check_mode_names_what_moved(monkeypatch, tmp_path, capsys):
    tf = _tools_fits()
    f = _example()
    f.pop("comment")
    tf.write(f, str(tmp_path / "tt.json"))
    moved = copy.deepcopy(f)
    moved["pfd"]["t_reset"] *= 1.2
    monkeypatch.setattr(tf.fit, "measure", lambda c, w, parts=None: copy.deepcopy(moved))
    rc = tf.main(["--corners", "tt", "--out", str(tmp_path), "--work", str(tmp_path / "w"),
                  "--check"])
    assert rc == 1
    assert "pfd.t_reset" in capsys.readouterr().out
    monkeypatch.setattr(tf.fit, "measure", lambda c, w, parts=None: copy.deepcopy(f))
    assert tf.main(["--corners", "tt", "--out", str(tmp_path), "--work",
                    str(tmp_path / "w"), "--check"]) == 0


def test_a_failure_inside_another_module_comes_back_as_a_fit_error(monkeypatch, tmp_path):
    _stand_ins(monkeypatch)

    def broken(corner, load_a, workdir, wires=None):
        raise ValueError("the regulator is not up")
    monkeypatch.setattr(sys.modules["mirquad.ldonoise"], "fit", broken)
    with pytest.raises(fit.FitError, match="ldonoise.fit failed.*not up"):
        fit.measure("tt", str(tmp_path), parts=("ldo",))


def test_a_module_without_its_function_raises(monkeypatch, tmp_path):
    _stand_ins(monkeypatch)
    monkeypatch.delattr(sys.modules["mirquad.gate"], "hold_fit")
    with pytest.raises(fit.FitError, match="has no hold_fit"):
        fit.measure("tt", str(tmp_path), parts=("hold",))


def test_compare_leaves_out_the_top_level_offset_of_make_fits():
    # ring.top_ratio is measured by make fits alone: a fresh fit without it has not moved
    old = _example()
    old["ring"]["top_ratio"] = 0.997
    new = _example()
    assert fit.compare(new, old) == []
    new["ring"]["top_ratio"] = 0.9
    assert fit.compare(new, old) == []


# ------------------------------------------------------------------ the early runs
FRESH_V3 = 0.405     # the stand-in ring part's vreg of 3.0 GHz (its band: the example's, 4)


def _committed(band=4, v3=FRESH_V3, f3=3.0012e9):
    """A committed fit whose picked band carries its 3.0 GHz point (v3, f3) among others, one
    of them 2.5 % off 3.0 GHz, the nearest B level of a real run."""
    f = _example()
    f["ring"]["band"] = band
    pts = [[0.30, 1.8e9], [v3 - 0.006, 2.925e9], [v3, f3], [v3 + 0.030, 3.5e9]]
    f["ring"]["curves"][str(band)] = pts
    return f


def _early_stand_ins(monkeypatch, ring_band=None):
    """The stand-ins, with a ring part that waits for the phase-noise run to start (so an early
    run must start beside it, not after it) and a phase noise that carries its vreg."""
    calls, ex = _stand_ins(monkeypatch)
    import threading
    started = threading.Event()

    def pn(corner, band, vreg, workdir, wires=None, scale_to=None):
        calls.log.append(("ring_pn", band, vreg, os.path.basename(workdir)))
        started.set()
        return {"pn_f": ex["ring"]["pn_f"], "pn_sphi": [s * (1 + vreg) for s in
                                                         ex["ring"]["pn_sphi"]]}
    monkeypatch.setattr(sys.modules["mirquad.ringnoise"], "phase_noise", pn)
    inner = fit.ring

    def ring(corner, hold, workdir, window, wires=None):
        early = started.wait(10)
        calls.log.append(("ring_saw_pn", early))
        r, d, det = inner(corner, hold, workdir, window, wires=wires)
        if ring_band is not None:
            r["band"] = ring_band
            r["curves"][str(ring_band)] = r["curves"].pop(str(ex["ring"]["band"]))
            r["curves"][str(ex["ring"]["band"])] = [[0.40, 2.5e9]]
        return r, d, det
    monkeypatch.setattr(fit, "ring", ring)
    return calls, ex


def _pn_calls(calls):
    return [c for c in calls.log if c[0] == "ring_pn"]


def test_committed_point_is_the_band_and_its_point_nearest_3_ghz():
    assert fit.committed_point(_committed()) == (4, FRESH_V3)
    # the nearest point either way round, whatever the list's order
    f = _committed(f3=3.06e9)          # 2.0 % above: nearer than the 2.5 % below
    assert fit.committed_point(f) == (4, FRESH_V3)
    f["ring"]["curves"]["4"].reverse()
    assert fit.committed_point(f) == (4, FRESH_V3)
    f = _committed(f3=3.09e9)          # 3.0 % above: the 2.5 % below is nearer
    assert fit.committed_point(f) == (4, pytest.approx(FRESH_V3 - 0.006))
    f = _committed(band=2)
    assert fit.committed_point(f) == (2, FRESH_V3)


def test_the_committed_fits_give_their_rings_3_ghz_point():
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        band, v = fit.committed_point(os.path.join(ROOT, "fits", f"{corner}.json"))
        f = json.load(open(os.path.join(ROOT, "fits", f"{corner}.json")))
        assert band == f["ring"]["band"]
        vs = [p[0] for p in f["ring"]["curves"][str(band)]]
        fs = [p[1] for p in f["ring"]["curves"][str(band)]]
        assert v in vs and abs(fs[vs.index(v)] / 3e9 - 1) < 0.005


@pytest.mark.parametrize("mutate", [
    lambda f: f.pop("ring"),
    lambda f: f["ring"].__setitem__("band", 8),
    lambda f: f["ring"].__setitem__("band", "4"),
    lambda f: f["ring"].__setitem__("band", True),
    lambda f: f["ring"]["curves"].pop("4"),
    lambda f: f["ring"]["curves"].__setitem__("4", [[0.4, float("nan")]]),
    lambda f: f["ring"]["curves"].__setitem__("4", [[0.4]]),
    lambda f: f["ring"]["curves"].__setitem__("4", [[0.40, 2.90e9], [0.42, 3.12e9]]),
])
def test_committed_point_refuses_a_garbled_fit(mutate):
    f = _committed()
    mutate(f)
    with pytest.raises(fit.FitError):
        fit.committed_point(f)


def test_early_point_of_a_missing_or_garbled_file_is_none_and_said(tmp_path, capsys):
    assert fit.early_point(str(tmp_path / "none.json")) is None
    assert "no early runs" in capsys.readouterr().err
    p = tmp_path / "tt.json"
    p.write_text("{not json")
    assert fit.early_point(str(p)) is None
    assert "no early runs" in capsys.readouterr().err
    f = _committed()
    f["comment"] = "Generated by make fits"
    f["ring"]["band"] = None
    p.write_text(json.dumps(f))
    assert fit.early_point(str(p)) is None
    assert "ring.band" in capsys.readouterr().err
    f["ring"]["band"] = 4
    p.write_text(json.dumps(f))
    assert fit.early_point(str(p)) == (4, FRESH_V3)
    assert capsys.readouterr().err == ""


def test_pn_moved_by_band_and_by_vreg_each_way():
    tol = fit.PN_VREG_TOL
    assert fit.pn_moved((4, 0.405), 4, 0.405) is None
    assert fit.pn_moved((4, 0.405), 4, 0.405 + 0.9 * tol) is None
    assert fit.pn_moved((4, 0.405), 4, 0.405 - 0.9 * tol) is None
    assert "+" in fit.pn_moved((4, 0.405), 4, 0.405 + 1.1 * tol)
    assert "-" in fit.pn_moved((4, 0.405), 4, 0.405 - 1.1 * tol)
    assert "band 5" in fit.pn_moved((4, 0.405), 5, 0.405)
    assert "band 4" in fit.pn_moved((5, 0.405), 4, 0.405)
    # the tolerance keeps the ring's jitter share within 0.5 % (measure()'s reasoning)
    assert 0 < tol <= 1e-3


def test_early_runs_at_the_fresh_point_are_not_run_again(monkeypatch, tmp_path, capsys):
    calls, ex = _early_stand_ins(monkeypatch)
    det = {}
    f = fit.measure("tt", str(tmp_path), details=det, early=(4, FRESH_V3))
    assert ("ring_saw_pn", True) in calls.log            # started beside the ring part
    assert _pn_calls(calls) == [("ring_pn", 4, FRESH_V3, "ring_pn")]
    assert [c for c in calls.log if c[0] == "cp"] == [("cp", cptable.TABLE[4], True)]
    assert f["ring"]["pn_sphi"][0] == pytest.approx(ex["ring"]["pn_sphi"][0] * (1 + FRESH_V3))
    assert det["ring_pn_rerun"] == "" and "cp_rerun" not in det
    assert "serves" in capsys.readouterr().err
    from mirquad import model
    model.check_fit(f)


@pytest.mark.parametrize("dv", [+1.1, -1.1])
def test_a_vreg_moved_past_the_tolerance_runs_the_phase_noise_again(monkeypatch, tmp_path,
                                                                    capsys, dv):
    calls, ex = _early_stand_ins(monkeypatch)
    v_old = FRESH_V3 + dv * fit.PN_VREG_TOL
    f = fit.measure("tt", str(tmp_path), early=(4, v_old))
    assert _pn_calls(calls) == [("ring_pn", 4, v_old, "ring_pn"),
                                ("ring_pn", 4, FRESH_V3, "ring_pn_fresh")]
    # the fit takes the fresh point's phase noise, and the pump (same band) is not run again
    assert f["ring"]["pn_sphi"][0] == pytest.approx(ex["ring"]["pn_sphi"][0] * (1 + FRESH_V3))
    assert len([c for c in calls.log if c[0] == "cp"]) == 1
    err = capsys.readouterr().err
    assert "runs again at the fresh point" in err and "mV from the committed" in err


@pytest.mark.parametrize("dv", [+0.9, -0.9])
def test_a_vreg_within_the_tolerance_keeps_the_early_phase_noise(monkeypatch, tmp_path, dv):
    calls, ex = _early_stand_ins(monkeypatch)
    v_old = FRESH_V3 + dv * fit.PN_VREG_TOL
    f = fit.measure("tt", str(tmp_path), early=(4, v_old))
    assert _pn_calls(calls) == [("ring_pn", 4, v_old, "ring_pn")]
    assert f["ring"]["pn_sphi"][0] == pytest.approx(ex["ring"]["pn_sphi"][0] * (1 + v_old))


def test_another_band_runs_the_phase_noise_and_the_pump_again(monkeypatch, tmp_path, capsys):
    # the committed band 4 (code 6), the fresh ring part picks band 3 (code 7)
    assert cptable.TABLE[3] != cptable.TABLE[4]
    calls, ex = _early_stand_ins(monkeypatch, ring_band=3)
    f = fit.measure("tt", str(tmp_path), early=(4, FRESH_V3))
    assert _pn_calls(calls) == [("ring_pn", 4, FRESH_V3, "ring_pn"),
                                ("ring_pn", 3, FRESH_V3, "ring_pn_fresh")]
    # the early pump runs after the parts beside the ring, the fresh one after the ring part:
    # in either order
    assert sorted(c for c in calls.log if c[0] == "cp") == sorted(
        [("cp", cptable.TABLE[4], True), ("cp", cptable.TABLE[3], True)])
    assert f["cp"]["code"] == cptable.TABLE[3] and f["ring"]["band"] == 3
    err = capsys.readouterr().err
    assert "band 3" in err and "pump runs again" in err


def test_another_band_of_the_same_code_keeps_the_early_pump(monkeypatch, tmp_path):
    assert cptable.TABLE[5] == cptable.TABLE[4]
    calls, _ = _early_stand_ins(monkeypatch, ring_band=5)
    f = fit.measure("tt", str(tmp_path), early=(4, FRESH_V3))
    assert [c[1] for c in _pn_calls(calls)] == [4, 5]
    assert [c for c in calls.log if c[0] == "cp"] == [("cp", cptable.TABLE[4], True)]
    assert f["cp"]["code"] == cptable.TABLE[5]


def test_without_a_committed_point_the_noise_runs_after_the_ring(monkeypatch, tmp_path,
                                                                 capsys):
    # a missing committed fit: early_point says so and gives None; measure runs as before
    calls, _ = _stand_ins(monkeypatch)
    early = fit.early_point(str(tmp_path / "none.json"))
    assert early is None and "no early runs" in capsys.readouterr().err
    fit.measure("tt", str(tmp_path), early=early)
    order = [c[0] for c in calls.log]
    assert order.index("ring_pn") > order.index("ring")
    assert order.index("cp") > order.index("ring")


def test_early_runs_need_three_runs_at_once(monkeypatch, tmp_path, capsys):
    calls, _ = _stand_ins(monkeypatch)
    fit.measure("tt", str(tmp_path), early=(4, FRESH_V3), jobs=2)
    order = [c[0] for c in calls.log]
    assert order.index("ring_pn") > order.index("ring")
    assert order.index("cp") > order.index("ring")
    assert "3 needed" in capsys.readouterr().err


@pytest.mark.parametrize("early", [(9, 0.405), (4, -0.1), (4, float("nan"))])
def test_a_garbled_early_point_raises(monkeypatch, tmp_path, early):
    _stand_ins(monkeypatch)
    with pytest.raises(fit.FitError, match="early point"):
        fit.measure("tt", str(tmp_path), early=early)


def test_the_loop_parts_take_no_early_phase_noise(monkeypatch, tmp_path):
    calls, _ = _stand_ins(monkeypatch)
    f = fit.measure("tt", str(tmp_path), parts=fit.LOOP_PARTS, early=(4, FRESH_V3))
    assert not _pn_calls(calls) and "pn_f" not in f["ring"]
    assert [c for c in calls.log if c[0] == "cp"] == [("cp", cptable.TABLE[4], False)]
