"""Tests of the ring group's tuning run: its sequence, its one walk of the levels (staircase,
band bits and windows together), its frequency measure and the ring bench's plan."""
import importlib.util
import os
import re

import numpy as np
import pytest

from mirquad import measure, tuning

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def ring_bench():
    spec = importlib.util.spec_from_file_location("ring_bench",
                                                  os.path.join(ROOT, "benches", "ring.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def value_at(pts, t):
    """Value of a PWL [(t, v)] at time t (linear between points, held after the last)."""
    ts = [p[0] for p in pts]
    return float(np.interp(t, ts, [p[1] for p in pts]))


def bit_value(pts, t):
    """Level of a band bit [(t, 0/1)] at t: the last point at or before t."""
    return [b for a, b in pts if a <= t + 1e-12][-1]


# ---- sequence ------------------------------------------------------------------------------

def test_sequence_rises_and_moves_one_band_bit_at_a_time():
    need = [(0.35, range(8)), (0.20, range(8)), (0.217, [0]), (0.70, [7])]
    seq = tuning.sequence(need, start_band=0)
    assert len(seq) == 18
    assert [v for v, _ in seq] == sorted(v for v, _ in seq)
    assert seq[0] == (0.20, 0)
    assert seq[-1] == (0.70, 7)
    # inside a level every switch changes one bit; a level starts on the band in use
    for (v0, b0), (v1, b1) in zip(seq, seq[1:]):
        if v0 == v1:
            assert bin(b0 ^ b1).count("1") == 1
    assert seq[8] == (0.217, 0)
    assert seq[9] == (0.35, 0)
    # every band at the full levels, once
    assert sorted(b for v, b in seq if v == 0.35) == list(range(8))


def test_sequence_starts_on_the_band_in_use_either_way_round():
    assert tuning.sequence([(0.3, [0, 7])], start_band=7)[0] == (0.3, 7)
    assert tuning.sequence([(0.3, [0, 7])], start_band=0)[0] == (0.3, 0)
    # a band not in the level: the first of the level's bands along the Gray cycle from it
    assert tuning.sequence([(0.3, [7, 2])], start_band=3) == [(0.3, 2), (0.3, 7)]


def test_sequence_refuses_empty_or_unknown_bands():
    with pytest.raises(ValueError):
        tuning.sequence([])
    with pytest.raises(ValueError):
        tuning.sequence([(0.3, [])])
    with pytest.raises(ValueError):
        tuning.sequence([(0.3, [8])])


# ---- walk ----------------------------------------------------------------------------------

POINTS = [(0.20, 0), (0.20, 1), (0.20, 3), (0.217, 3), (0.35, 3), (0.35, 2), (0.70, 7)]


def test_each_window_sits_on_its_own_level_and_band_after_its_settling():
    vc, bits, wins, t_end = tuning.walk(POINTS, start=20.0, settle_vc=4.0, settle_band=1.0,
                                        window=0.8)
    assert len(wins) == len(POINTS)
    assert wins[0][2] == pytest.approx(20.0)
    assert wins[-1][3] == pytest.approx(t_end)
    assert value_at(vc, tuning.VC_AT_NS) == pytest.approx(0.20)
    for (v, b), (wv, wb, a, z) in zip(POINTS, wins):
        assert (wv, wb) == (v, b)
        assert z - a == pytest.approx(0.8)
        for tt in np.linspace(a, z, 7):
            assert value_at(vc, tt) == pytest.approx(v, abs=1e-12)
            assert [bit_value(bits[k], tt) for k in range(3)] == [(b >> k) & 1 for k in range(3)]
    # a vc step opens its window settle_vc after the step; a band switch, settle_band after it
    gaps = [w1[2] - w0[3] for w0, w1 in zip(wins, wins[1:])]
    steps = [p1[0] != p0[0] for p0, p1 in zip(POINTS, POINTS[1:])]
    assert gaps == [pytest.approx(4.0 if s else 1.0) for s in steps]
    assert all(w1[2] > w0[3] for w0, w1 in zip(wins, wins[1:]))


def test_walk_changes_vc_and_bits_only_between_windows():
    vc, bits, wins, _ = tuning.walk(POINTS)
    changes = [a for a, _ in vc[3:]] + [a for k in range(3) for a, _ in bits[k][1:]]
    for c in changes:
        assert not any(a < c < z for _, _, a, z in wins)


def test_walk_refuses_a_falling_vc_a_repeat_or_nothing():
    with pytest.raises(ValueError):
        tuning.walk([(0.30, 0), (0.25, 0)])
    with pytest.raises(ValueError):
        tuning.walk([(0.30, 0), (0.30, 0)])
    with pytest.raises(ValueError):
        tuning.walk([])
    with pytest.raises(ValueError):
        tuning.walk([(0.30, 0)], start=2.0)


def test_pwl_texts():
    assert tuning.pwl_bit([(0.0, 1), (10.0, 1), (10.02, 0)]) == \
        "pwl(0 0 1.0000n {vdd} 10.0000n {vdd} 10.0200n 0)"
    assert tuning.pwl_bit([(0.0, 0)]) == "pwl(0 0)"
    # a continued segment holds its level from time zero, with no ramp
    assert tuning.pwl_bit([(0.0, 1), (2.0, 0)], ramp=False) == "pwl(0 {vdd} 2.0000n 0)"
    pts = [(float(a), float(b)) for a, b in
           re.findall(r"([0-9.]+)n ([0-9.]+)", tuning.pwl_volts([(0.0, 0.0), (3.0, 0.2)]))]
    assert pts == [(0.0, 0.0), (3.0, 0.2)]


def test_from_time_shifts_a_waveform_and_keeps_its_value_at_the_cut():
    vc = [(0.0, 0.0), (2.0, 0.0), (3.0, 0.2), (10.0, 0.2), (10.02, 0.35), (20.0, 0.35)]
    assert tuning.from_time(vc, 0.0) == vc
    assert tuning.from_time(vc, 10.0) == [(0.0, 0.2), (pytest.approx(0.02), 0.35),
                                          (pytest.approx(10.0), 0.35)]
    # between points a voltage is interpolated, a bit's level held
    assert tuning.from_time(vc, 2.5)[0] == (0.0, pytest.approx(0.1))
    bits = [(0.0, 0), (10.0, 0), (10.02, 1)]
    assert tuning.from_time(bits, 10.01, hold=True) == [(0.0, 0), (pytest.approx(0.01), 1)]


def test_segments_cut_after_the_first_point_and_at_each_vc_step():
    pts = [(0.20, 0), (0.20, 1), (0.20, 3), (0.217, 3), (0.35, 3), (0.35, 2), (0.70, 7)]
    assert [list(s) for s in tuning.segments(pts)] == [[0], [1, 2], [3], [4, 5], [6]]
    assert [list(s) for s in tuning.segments([(0.3, 0)])] == [[0]]
    assert [list(s) for s in tuning.segments([(0.3, 0), (0.4, 0)])] == [[0], [1]]
    with pytest.raises(ValueError):
        tuning.segments([])


def test_guess_bounds_a_segment_from_what_was_measured():
    pts = [(0.20, 0), (0.20, 7), (0.30, 0), (0.30, 7)]
    # band 7 not yet measured: BAND_SPREAD times the fastest band measured
    assert tuning.guess(pts, [1], {0: (0.20, 1e9)}) == pytest.approx(tuning.BAND_SPREAD * 1e9)
    # measured bands grow by GROWTH_PER_V a volt: the faster band sets the bound, whichever
    # of the two is listed first
    m = {0: (0.25, 1e9), 7: (0.25, 3e9)}
    g = 3e9 * (1 + tuning.GROWTH_PER_V * 0.05)
    assert tuning.guess(pts, [2, 3], m) == pytest.approx(g)
    assert tuning.guess(list(reversed(pts)), [0, 1], m) == pytest.approx(g)
    # a long step in vc grows a band by GROWTH_MAX at most
    far = [(0.20, 7), (0.70, 7)]
    assert tuning.guess(far, [1], {7: (0.20, 3e9)}) == pytest.approx(3e9 * tuning.GROWTH_MAX)
    with pytest.raises(ValueError):
        tuning.guess(pts, [0], {})


def test_checkpoint_ic_takes_every_node_at_the_last_point(rc_raw, tmp_path):
    lines = tuning.checkpoint_ic(str(rc_raw / "rc_bin.raw"))
    assert lines[0].startswith(".ic v(a)=") and lines[1].startswith("+ v(b)=")
    assert len(lines) == 2        # the branch currents are no node voltages
    # v(a) = 0.5 sin(2 pi 1 GHz t) at t = 3.2 ns
    va = float(lines[0].split("=")[1])
    assert va == pytest.approx(0.5 * np.sin(2 * np.pi * 3.2), abs=2e-3)
    bad = tmp_path / "bad.raw"
    bad.write_text("garbled")
    with pytest.raises(Exception):
        tuning.checkpoint_ic(str(bad))


def test_first_segment_has_no_kit_driver_no_ic_and_a_resistor_on_every_bit():
    vc, bits, wins, t_end = tuning.walk(POINTS)
    body = tuning.segment_body(vc, bits, t_end, 3.5, "x")
    assert "INVx1" not in body and ".ic" not in body
    for net in ["en", "nsel0", "band0", "band1", "band2", "ring_rst"] + \
            [f"trim{k}" for k in range(7)]:
        assert re.search(rf"^R_{net} {net}_s {net} \{{1k\*rscale\}}$", body, re.M), net
    assert re.search(r"^\.tran 3\.5p \S+n 0 3\.5p uic$", body, re.M)
    assert re.search(r"^Vvdd vdd 0 pwl\(0 0 1\.0n \{vdd\}\)$", body, re.M)
    # the 45-degree phase drives one 2/3 cell, not the divider chain
    assert "div23" in body and not re.search(r" div$", body, re.M)
    # the ring draws its supply through an ammeter from vreg
    assert "Vring vreg vring dc 0" in body and re.search(r" vring 0 ring$", body, re.M)
    assert "_end.raw" not in body


def test_continued_segment_starts_from_the_checkpoint_at_final_levels():
    t0 = 30.0
    vc, bits, wins, t_end = tuning.walk(POINTS)
    body = tuning.segment_body(tuning.from_time(vc, t0),
                               [tuning.from_time(b, t0, hold=True) for b in bits], 5.0, 4.0,
                               "y", ic=[".ic v(a)=0.1"], checkpoint=True)
    assert ".ic v(a)=0.1" in body
    assert re.search(r"^\.tran 4p 5\.0000n 0 4p$", body, re.M)
    assert re.search(r"^Vvdd vdd 0 \{vdd\}$", body, re.M)
    assert re.search(r"^V_ring_rst ring_rst_s 0 0$", body, re.M)
    assert "write y_end.raw all" in body


# ---- step, frequency and means -------------------------------------------------------------

def test_step_rule():
    assert tuning.step_for(4e9) == pytest.approx(5.0)
    assert tuning.step_for(4e9, points=200) == pytest.approx(1.25)
    with pytest.raises(ValueError):
        tuning.step_for(0.0)


def quad(f, t, lag=0.25, order=(0, 1, 2, 3), vdd=0.7):
    """Four outputs at f, output k lagging output 0 by order[k]*lag of a period."""
    return [0.5 * vdd * (1 + np.tanh(8 * np.sin(2 * np.pi * (f * t - k * lag)))) for k in order]


T = np.linspace(0, 4e-9, 40001)


def test_ring_frequency_known_answer_from_a_part_of_a_period():
    ph = quad(3.0e9, T)
    # 0.25 ns is three quarters of a 0.333 ns period: three or four merged edges
    for a in (1.0e-9, 1.07e-9, 1.9e-9):
        f = tuning.ring_frequency(T, ph, 0.35, a, a + 0.3e-9)
        assert f == pytest.approx(3.0e9, rel=2e-4)
    # a single output needs two of its own edges, and then gives the same answer
    assert tuning.ring_frequency(T, ph[:1], 0.35, 1e-9, 2e-9) == pytest.approx(3.0e9, rel=2e-4)
    # a slower ring is told apart by a factor of 2
    f = tuning.ring_frequency(T, quad(1.5e9, T), 0.35, 1e-9, 2e-9)
    assert f == pytest.approx(1.5e9, rel=2e-4)


def test_ring_frequency_of_a_stopped_ring_is_zero():
    flat = [np.zeros_like(T) for _ in range(4)]
    assert tuning.ring_frequency(T, flat, 0.35, 1e-9, 2e-9) == 0.0
    # two merged edges are too few
    assert tuning.ring_frequency(T, quad(3.0e9, T), 0.35, 1.0e-9, 1.0e-9 + 0.1e-9) == 0.0


def test_ring_frequency_refuses_a_broken_phase_order():
    # outputs given in the wrong order (90 and 270 swapped), or a ring running backwards
    with pytest.raises(measure.MeasureError):
        tuning.ring_frequency(T, quad(3.0e9, T, order=(0, 3, 2, 1)), 0.35, 1e-9, 2e-9)
    with pytest.raises(measure.MeasureError):
        tuning.ring_frequency(T, quad(3.0e9, T, lag=-0.25), 0.35, 1e-9, 2e-9)


def test_ring_frequency_refuses_garbled_input():
    ph = quad(3.0e9, T)
    with pytest.raises(measure.MeasureError):
        tuning.ring_frequency(T, ph, 0.35, 2e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        tuning.ring_frequency(T, [], 0.35, 1e-9, 2e-9)
    with pytest.raises(measure.MeasureError):
        tuning.ring_frequency(T[:-1], ph, 0.35, 1e-9, 2e-9)
    bad = [p.copy() for p in ph]
    bad[2][100] = np.nan
    with pytest.raises(measure.MeasureError):
        tuning.ring_frequency(T, bad, 0.35, 1e-9, 2e-9)


def test_mean_over_a_ramp_and_a_short_window():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 3.0, 4.0])
    assert tuning.mean_over(t, v, 0.0, 4.0) == pytest.approx(2.0)
    assert tuning.mean_over(t, v, 1.0, 3.0) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        tuning.mean_over(t, v, 1.5, 2.5)


def test_curves_of_groups_by_band_with_vc_rising():
    res = [(0.35, 1, 3e9, 0.35), (0.20, 1, 2e9, 0.2), (0.20, 0, 1e9, 0.2)]
    c = tuning.curves_of(res)
    assert list(c) == [0, 1]
    assert c[1] == [(0.20, 2e9, 0.2), (0.35, 3e9, 0.35)]


# ---- the ring bench's plan -----------------------------------------------------------------

@pytest.mark.parametrize("vdd", [0.665, 0.70, 0.735])
def test_ring_plan_holds_what_the_figures_need(vdd):
    pts = ring_bench().plan(vdd)
    by = {}
    for v, b in pts:
        by.setdefault(b, set()).add(v)
    hold = round(vdd / 2, 4)
    for b in range(8):
        assert {0.20, hold, 0.50} <= by[b]
        assert len([v for v in by[b] if 0.20 < v < hold]) >= 1
        assert len([v for v in by[b] if hold < v < 0.50]) >= 1
    assert round(vdd, 4) in by[7] and round(vdd, 4) not in by[0]
    # a reach tap is run unless a level lies within 5 mV of it (0.68 * 0.735 = 0.4998)
    for tap, b in ((round(0.31 * vdd, 4), 0), (round(0.68 * vdd, 4), 7)):
        assert tap in by[b] or min(abs(tap - v) for v in by[b]) <= 0.005
    assert pts[0] == (0.20, 0)
    assert len(pts) == len(set(pts))


def test_run_counts_reads_ngspice_report_and_skips_what_is_missing():
    log = ("Total iterations = 9\nTransient iterations = 1234\nTransient timepoints = 400\n"
           "Transient analysis time = 12.5\nTransient iterations for the last time point = 0\n")
    assert tuning.run_counts(log) == {"iterations": 1234.0, "timepoints": 400.0,
                                      "analysis_s": 12.5}
    assert tuning.run_counts("no report") == {}
    assert tuning.run_counts("Transient timepoints = many") == {}


def test_stalled_reads_a_log(tmp_path):
    log = tmp_path / "a.log"
    log.write_text('doAnalyses: TRAN:  Timestep too small; time = 2.5e-10: trouble with node "vc"\n')
    assert tuning.stalled(str(log))
    log.write_text("Error: incomplete or empty netlist\n")
    assert not tuning.stalled(str(log))
    assert not tuning.stalled(str(tmp_path / "missing.log"))


def fake_parts(monkeypatch, vregs, ring_from=0, current=lambda v: v / 300.0,
               preset_vreg=0.3245):
    """run_part stand-in: each call returns a 4 ns record whose vreg sits at the next value and
    whose quadrature outputs run at 1 GHz from call ring_from on (flat before); the ring draws
    current(vreg). regulator_preset stand-in: vreg and one regulator node at preset_vreg, its
    load recorded in the calls."""
    calls, parts = [], []

    def part(corner, workdir, name, vc, bits, t0, t1, step, ic, checkpoint, info, *a):
        n = len(parts)
        v = vregs[min(n, len(vregs) - 1)]
        parts.append(name)
        calls.append((name, t0, t1, step, ic))
        t = np.linspace(0, (t1 - t0) * 1e-9, 4001)
        ph = quad(1e9, t) if n >= ring_from else [np.zeros_like(t)] * 4
        data = {"time": t, "v(vreg)": np.full_like(t, v), "i(vring)": np.full_like(t, current(v))}
        data.update({f"v({q})": x for q, x in zip(tuning.QUAD, ph)})
        return data, step, [f".ic v(xldo.vb)={n}", f"+ v(vreg)={v}", "+ v(a0)=0.1"]

    def preset(corner, workdir, name, v0, r_load, *a):
        calls.append((name, v0, r_load))
        return {"vreg": preset_vreg, "xldo.vb": 0.45}

    monkeypatch.setattr(tuning, "run_part", part)
    monkeypatch.setattr(tuning, "regulator_preset", preset)
    return calls


def test_start_up_runs_from_zero_presets_the_regulator_and_waits_for_vreg(monkeypatch):
    # the ring runs at the split (0.30 V, 1 mA: a 300 ohm load, as later); after the preset
    # vreg reads 0.3260, 1.5 mV off the preset's 0.3245, then 0.3262: settled after two chunks
    calls = fake_parts(monkeypatch, [0.300, 0.3260, 0.3262, 0.3262])
    info = {}
    t, ic = tuning.start_up("tt", "w", "x", (0.20, 0), 20.0, info)
    assert t == pytest.approx(tuning.START_SPLIT_NS + 2 * tuning.SETTLE_CHUNK_NS)
    assert info["run_ns"] == pytest.approx(tuning.START_SPLIT_NS)
    assert info["r_load"] == pytest.approx(300.0)
    names = [c[0] for c in calls]
    assert names == ["x_start", "x_preset0", "x_settle0", "x_settle1"]
    assert info["presets"] == 1
    # the start-up part runs from no .ic at START_STEP_PS at most, the chunks at the step given
    assert calls[0][4] is None and calls[0][3] == tuning.START_STEP_PS
    assert calls[1][1:] == (0.20, pytest.approx(300.0))
    # the first chunk after the preset continues from the start-up's end, the regulator's
    # nodes set to the preset's levels and every other node kept
    assert calls[2][4] == [".ic v(xldo.vb)=0.45", "+ v(vreg)=0.3245", "+ v(a0)=0.1"]
    assert [c[3] for c in calls[2:]] == [20.0, 20.0]
    assert ic[1] == "+ v(vreg)=0.3262"


def test_start_up_waits_for_the_ring_before_the_preset(monkeypatch):
    # the ring runs from the third part on: two CHUNK_NS chunks before the preset; vreg then
    # within SETTLED_V of the preset's after one chunk
    calls = fake_parts(monkeypatch, [0.10, 0.20, 0.28, 0.3247], ring_from=2,
                       current=lambda v: v / 400.0)
    info = {}
    t, _ = tuning.start_up("ss_cold", "w", "x", (0.20, 0), 8.0, info)
    assert [c[0] for c in calls] == ["x_start", "x_wait0", "x_wait1", "x_preset0", "x_settle0"]
    assert info["run_ns"] == pytest.approx(tuning.START_SPLIT_NS + 2 * tuning.CHUNK_NS)
    assert info["r_load"] == pytest.approx(400.0)
    assert t == pytest.approx(info["run_ns"] + tuning.SETTLE_CHUNK_NS)


def test_start_up_of_a_ring_that_never_runs_fails(monkeypatch):
    from mirquad import spice
    calls = fake_parts(monkeypatch, [0.30], ring_from=10 ** 6)
    with pytest.raises(spice.SimError):
        tuning.start_up("tt", "w", "x", (0.20, 0), 5.0, {})
    assert not any(c[0].startswith("x_preset") for c in calls)


def test_start_up_that_never_settles_fails(monkeypatch):
    fake_parts(monkeypatch, [0.30] + [0.32 + 0.001 * n for n in range(tuning.MAX_CHUNKS + 2)])
    from mirquad import spice
    with pytest.raises(spice.SimError):
        tuning.start_up("tt", "w", "x", (0.20, 0), 5.0, {})


def test_start_up_sets_the_preset_again_at_the_load_that_a_chunk_measures(monkeypatch):
    # the ring draws 1 mA throughout: 300 ohm at the start's 0.30 V, 326 ohm at 0.326 V after
    # the preset, 8 % off: a second preset at 326 ohm, within LOAD_TOL from then on
    calls = fake_parts(monkeypatch, [0.300, 0.3260, 0.3253, 0.3254], current=lambda v: 1e-3)
    info = {}
    t, _ = tuning.start_up("tt", "w", "x", (0.20, 0), 8.0, info)
    presets = [c for c in calls if c[0].startswith("x_preset")]
    assert [c[0] for c in presets] == ["x_preset0", "x_preset1"]
    assert [c[2] for c in presets] == [pytest.approx(300.0), pytest.approx(326.0)]
    assert info["presets"] == 2 and info["r_load"] == pytest.approx(326.0)
    assert presets[1][1] == 0.20
    # vreg then 0.3253, 0.8 mV off the second preset's 0.3245, then 0.3254: settled
    assert t == pytest.approx(tuning.START_SPLIT_NS + 3 * tuning.SETTLE_CHUNK_NS)
    # with a ring whose current never matches, the presets stop at MAX_PRESETS
    calls = fake_parts(monkeypatch, [0.30, 0.33, 0.36, 0.3601, 0.3601, 0.3601],
                       current=lambda v: 1e-3)
    tuning.start_up("tt", "w", "x", (0.20, 0), 8.0, info)
    assert info["presets"] == tuning.MAX_PRESETS


def test_start_up_refuses_a_ring_that_draws_no_current(monkeypatch):
    fake_parts(monkeypatch, [0.30], current=lambda v: -1e-4)
    from mirquad import spice
    with pytest.raises(spice.SimError):
        tuning.start_up("tt", "w", "x", (0.20, 0), 5.0, {})


# ---- the regulator's preset -----------------------------------------------------------------

def test_running_tells_a_running_ring_from_a_stopped_one():
    t = np.linspace(0, 10e-9, 20001)
    data = {"time": t}
    data.update({f"v({q})": x for q, x in zip(tuning.QUAD, quad(1e9, t))})
    assert tuning.running(data, 0.7)
    # stopped before the last RUN_CHECK_NS: no edge there
    late = {k: (np.where(t < 10e-9 - tuning.RUN_CHECK_NS * 1e-9 - 0.1e-9, v, v[0])
                if k != "time" else v) for k, v in data.items()}
    assert not tuning.running(late, 0.7)
    # a ring three times too slow for the span shows too few edges
    slow = {"time": t}
    slow.update({f"v({q})": x for q, x in zip(tuning.QUAD, quad(0.2e9, t))})
    assert not tuning.running(slow, 0.7)
    with pytest.raises(KeyError):
        tuning.running({"time": t}, 0.7)


def test_preset_ic_sets_the_preset_nodes_and_keeps_the_others():
    ic = [".ic v(a0)=0.1", "+ v(vreg)=0.31", "+ v(xldo.vb)=0.44", "+ v(vring)=0.31"]
    out = tuning.preset_ic(ic, {"vreg": 0.3245, "vring": 0.3245, "xldo.vb": 0.4525})
    assert out == [".ic v(a0)=0.1", "+ v(vreg)=0.3245", "+ v(xldo.vb)=0.4525",
                   "+ v(vring)=0.3245"]
    # a preset node that the checkpoint lacks, a garbled line or nothing at all must fail
    with pytest.raises(ValueError):
        tuning.preset_ic(ic, {"vreg": 0.3245, "xldo.nosuch": 0.1})
    with pytest.raises(ValueError):
        tuning.preset_ic([".ic v(a0)=0.1", "v(vreg)=0.31"], {"vreg": 0.3})
    with pytest.raises(ValueError):
        tuning.preset_ic([".ic v(a0)=zero"], {"a0": 0.3})
    with pytest.raises(ValueError):
        tuning.preset_ic([], {"vreg": 0.3})


def preset_record(vdd=0.7, pulse=True, drift=0.0):
    t = np.linspace(0, 200e-9, 2001)
    high = np.full_like(t, vdd if pulse else 0.0)
    return {"time": t, "v(vreg)": 0.3248 + drift * t / 200e-9,
            "v(xldo.vb)": np.full_like(t, 0.4525), "v(xldo.pcb1)": high,
            "v(xldo.pcb2)": high, "v(iref_ldo)": np.full_like(t, 0.24),
            "v(vc)": np.full_like(t, 0.2), "v(xldo.#inner)": np.zeros_like(t),
            "i(vvdd)": np.full_like(t, -1e-3)}


def test_preset_levels_known_answer():
    lv = tuning.preset_levels(preset_record(), 0.7)
    assert lv == {"vreg": pytest.approx(0.3248), "vring": pytest.approx(0.3248),
                  "xldo.vb": 0.4525, "xldo.pcb1": 0.7, "xldo.pcb2": 0.7, "iref_ldo": 0.24}


def test_preset_levels_refuses_a_start_up_not_over():
    with pytest.raises(ValueError):          # a pulse still on
        tuning.preset_levels(preset_record(pulse=False), 0.7)
    with pytest.raises(ValueError):          # vreg still moving: 0.5 mV in 200 ns
        tuning.preset_levels(preset_record(drift=0.5e-3), 0.7)
    rec = preset_record()
    del rec["v(vreg)"]
    with pytest.raises(ValueError):
        tuning.preset_levels(rec, 0.7)
    with pytest.raises(ValueError):          # a record too short to tell
        tuning.preset_levels({k: v[:100] for k, v in preset_record().items()}, 0.7)


def test_preset_body_is_the_regulator_alone_from_a_ramp():
    body = tuning.preset_body(0.20, 320.0, "p")
    assert re.search(r"^Rload vreg 0 320$", body, re.M)
    assert "Xldo vc en iref_ldo vreg vdd 0 ldo" in body and not re.search(r" ring$", body, re.M)
    assert re.search(r"^\.tran \S+p 200\.0000n 0 100p uic$", body, re.M)
    assert re.search(r"^R_en en_s en \{1k\*rscale\}$", body, re.M)
    assert ".ic" not in body and "write p.raw all" in body
    for bad in ((0.0, 320.0), (0.2, 0.0), (0.2, float("nan"))):
        with pytest.raises(ValueError):
            tuning.preset_body(*bad, "p")


def _fake_runs(monkeypatch, tmp_path, outcomes, seen):
    """spice.run stand-in: each call takes the next outcome ("ok", "stall" or "fail"); a stall
    writes the log line that ngspice writes when the step collapses."""
    from mirquad import spice

    def run(deck, workdir, name, timeout):
        seen.append(deck)
        what = outcomes.pop(0)
        if what == "ok":
            return "log"
        (tmp_path / (name + ".log")).write_text(
            "doAnalyses: TRAN:  Timestep too small\n" if what == "stall" else "error\n")
        raise spice.SimError(what)
    monkeypatch.setattr(spice, "run", run)


def test_run_halving_halves_the_step_on_a_stall(monkeypatch, tmp_path):
    seen, info = [], {"reruns": 0}
    _fake_runs(monkeypatch, tmp_path, ["stall", "stall", "ok"], seen)
    log, step = tuning.run_halving(lambda s: f"step {s}", 4.0, str(tmp_path), "x", 10, info)
    assert (log, step) == ("log", 1.0)
    assert seen == ["step 4.0", "step 2.0", "step 1.0"]
    assert info["reruns"] == 2


def test_run_halving_gives_up_after_two_halvings(monkeypatch, tmp_path):
    from mirquad import spice
    _fake_runs(monkeypatch, tmp_path, ["stall", "stall", "stall"], [])
    with pytest.raises(spice.SimError):
        tuning.run_halving(lambda s: "d", 4.0, str(tmp_path), "x", 10)


def test_run_halving_raises_other_failures_at_once(monkeypatch, tmp_path):
    from mirquad import spice
    seen = []
    _fake_runs(monkeypatch, tmp_path, ["fail", "ok"], seen)
    with pytest.raises(spice.SimError):
        tuning.run_halving(lambda s: "d", 4.0, str(tmp_path), "x", 10)
    assert len(seen) == 1
