"""Tests of the divider bench's measurement (mirquad.divrange): each output period against the
input's period from crossings, the output's duty, the taps' rise time, and the decks' make-up.
The waveforms are made here with known answers; no simulator runs."""
import math
import re

import numpy as np
import pytest

from mirquad import divrange, measure, spice, tuning

F_IN = 3.0e9
DT = 1e-12
EDGE = 15e-12      # 10-90 % of a synthetic edge, about
DELAY = 37e-12     # the chain's delay from an input edge to its output edge


def smooth_step(t, t0, width=EDGE):
    """0 before t0, 1 after, a tanh edge of about `width` 10-90 % centred on t0."""
    return 0.5 * (1 + np.tanh((t - t0) * 2.2 / width))


def clock(t, edges, high):
    """A 0..1 clock that rises at each of `edges` and stays high `high` s."""
    v = np.zeros_like(t)
    for e in edges:
        v += smooth_step(t, e) - smooth_step(t, e + high)
    return v


def input_wave(t, f=F_IN, skip=()):
    """The tap pair's difference: +-0.2 V square wave at f, rising through 0 at k/f (k = 1,
    2, ...); the pulses whose index is in skip are left out (a dropped input edge)."""
    edges = [k / f for k in range(1, int(t[-1] * f)) if k not in skip]
    return 0.4 * clock(t, edges, 0.5 / f) - 0.2, edges


def divided(t, counts, f=F_IN, high_periods=4, vdd=0.7):
    """div_clk at VDD level: its rising edges DELAY after input edges k_1, k_1 + counts[0],
    ..., high for high_periods input periods."""
    k, edges = 2, []
    for c in [0] + list(counts):
        k += c
        edges.append(k / f + DELAY)
    return vdd * clock(t, edges, high_periods / f)


def record(n_periods):
    return np.arange(0, n_periods / F_IN, DT)


@pytest.mark.parametrize("n", [8, 13])
def test_known_ratio_duty_and_period(n):
    t = record(6 * n)
    v_in, _ = input_wave(t)
    v_out = divided(t, [n] * 5)
    res = divrange.ratios(t, v_in, v_out, n, 0.0, 0.35)
    assert len(res["ratios"]) == 3
    assert all(abs(r - n) < 1e-3 for r in res["ratios"])
    assert res["right"] == 1
    assert abs(res["t_in"] * F_IN - 1) < 1e-4
    # the output is high four input periods: duty 4/N (50.0 % at 8, 30.8 % at 13), not 1 - 4/N
    # as a falling edge taken for the rising one would give
    assert abs(divrange.duty(t, v_out, res["edges"], 0.35) - 4 / n) < 0.005
    assert abs(divrange.duty(t, 0.7 - v_out, divrange.ratios(t, v_in, 0.7 - v_out, n)["edges"],
                             0.35) - (1 - 4 / n)) < 0.005


def test_the_first_edges_are_left_out():
    # a start with a short first period: right only once it is skipped
    t = record(80)
    v_in, _ = input_wave(t)
    v_out = divided(t, [5, 13, 13, 13, 13])
    assert divrange.ratios(t, v_in, v_out, 13, skip=1)["right"] == 1
    res = divrange.ratios(t, v_in, v_out, 13, skip=0)
    assert res["right"] == 0 and abs(res["worst"] - 5) < 1e-3


def test_a_divider_at_twice_the_modulus_fails():
    t = record(6 * 16 + 4)
    v_in, _ = input_wave(t)
    res = divrange.ratios(t, v_in, divided(t, [16] * 5), 8)
    assert res["right"] == 0
    assert abs(res["worst"] - 16) < 1e-3


@pytest.mark.parametrize("counts, worst", [([13, 14, 13, 13], 14), ([13, 13, 13, 14], 14),
                                           ([12, 15, 13, 13], 15), ([13, 15, 12, 13], 15)])
def test_a_dropped_or_extra_edge_is_caught_and_the_worst_is_the_farthest(counts, worst):
    # the chain missed an input edge (14) or took one too many (12), in either order
    t = record(80)
    v_in, _ = input_wave(t)
    res = divrange.ratios(t, v_in, divided(t, counts), 13)
    assert res["right"] == 0
    assert abs(res["worst"] - worst) < 1e-3


def test_a_quarter_period_is_the_tolerance():
    t = record(60)
    v_in, _ = input_wave(t)
    v_out = divided(t, [8, 8.2, 8, 8])
    assert divrange.ratios(t, v_in, v_out, 8)["right"] == 1
    v_out = divided(t, [8, 8.3, 8, 8])
    assert divrange.ratios(t, v_in, v_out, 8)["right"] == 0


def test_an_input_with_a_dropped_edge_is_garbled():
    t = record(60)
    v_in, _ = input_wave(t, skip={30})
    with pytest.raises(measure.MeasureError, match="uneven"):
        divrange.ratios(t, v_in, divided(t, [8] * 5), 8)


def test_too_few_output_edges_is_no_output():
    t = record(60)
    v_in, _ = input_wave(t)
    with pytest.raises(divrange.NoOutput):
        divrange.ratios(t, v_in, divided(t, [8, 8]), 8)
    with pytest.raises(divrange.NoOutput):
        divrange.ratios(t, v_in, np.zeros_like(t), 8)        # a stopped chain


def test_garbled_records_fail():
    t = record(60)
    v_in, _ = input_wave(t)
    v_out = divided(t, [8] * 5)
    bad = v_in.copy()
    bad[1000] = np.nan
    with pytest.raises(measure.MeasureError):
        divrange.ratios(t, bad, v_out, 8)
    with pytest.raises(measure.MeasureError):
        divrange.ratios(t[::-1], v_in, v_out, 8)             # time going backwards
    with pytest.raises(measure.MeasureError):
        divrange.ratios(t, v_in[:-5], v_out, 8)              # unequal lengths
    for n in (8.0, 1, 65, True):
        with pytest.raises(measure.MeasureError):
            divrange.ratios(t, v_in, v_out, n)
    with pytest.raises(measure.MeasureError):
        divrange.ratios(t, v_in, v_out, 8, count=0)
    with pytest.raises(measure.MeasureError):
        divrange.duty(t, v_out, [1e-9])


def test_all_right_needs_every_result():
    assert divrange.all_right([{"right": 1}, {"right": 1}]) == 1
    assert divrange.all_right([{"right": 1}, {"right": 0}]) == 0
    assert divrange.all_right([{"right": 0}, {"right": 1}]) == 0
    assert divrange.all_right([]) == 0


def test_rise_time_known_answer():
    # linear edges of 40 ps from 0 to 1 V: 20-80 % takes 24 ps
    t = np.arange(0, 2e-9, 0.5e-12)
    v = np.clip(((t % 500e-12) - 100e-12) / 40e-12, 0, 1) * (((t % 500e-12) < 300e-12))
    assert abs(divrange.rise_time(t, v, 0.2, 0.8, 0, 2e-9) - 24e-12) < 0.5e-12
    with pytest.raises(measure.MeasureError):
        divrange.rise_time(t, v, 0.8, 0.2, 0, 2e-9)
    with pytest.raises(measure.MeasureError):
        divrange.rise_time(t, v * 0.5, 0.2, 0.8, 0, 2e-9)    # never reaches 0.8


def test_program_bits():
    assert divrange.program_bits(8) == (0, 0, 0)
    assert divrange.program_bits(13) == (1, 0, 1)
    assert divrange.program_bits(11) == (1, 1, 0)
    for n in (7, 14, 15, 12.0):
        with pytest.raises(ValueError):
            divrange.program_bits(n)


def test_chain_deck_holds_the_top_levels_loads_and_starts_from_zero():
    body = divrange.chain_body(5.5e9, 13, 0.57, 0.7, 3.6, 14.9, "c")
    assert "Xdiv ph45 nsel0 nsel1 nsel2 vdd div_clk vdd 0 div" in body
    assert "Xb045 a1 a1b en ibuf ph45 vdd 0 phbuf" in body
    assert "Xb225 a1b a1 en ibuf ph225 vddb 0 phbuf" in body
    assert "Vibuf ibuf 0 dc {ibuf_op}" in body
    assert "Xpfd ref div_clk pfd_rst up upb dn dnb vddb 0 pfd" in body
    # N = 13: n0 = 1, n1 = 0, n2 = 1
    assert re.search(r"^V_nsel0 nsel0_s 0 \{vdd\}$", body, re.M)
    assert re.search(r"^V_nsel1 nsel1_s 0 0$", body, re.M)
    assert re.search(r"^V_nsel2 nsel2_s 0 \{vdd\}$", body, re.M)
    # the two trapezoids in opposite phase, 0 to vtap, edges a fifth of the period, high half
    # of it at mid-level, through 100 ohm onto the taps, each with the ring's tap capacitor
    per = 1 / 5.5e9
    tr, pw = 0.2 * per, 0.3 * per
    assert f"Vsp sp 0 pulse(0 0.57 0 {tr:.6e} {tr:.6e} {pw:.6e} {per:.6e})" in body
    assert f"Vsn sn 0 pulse(0.57 0 0 {tr:.6e} {tr:.6e} {pw:.6e} {per:.6e})" in body
    assert re.search(r"^Rsp sp a1 \{100\*rscale\}$", body, re.M)
    assert re.search(r"^Ct_a1b a1b 0 \{65f\*cscale\}$", body, re.M)
    # from zero, stopped at the fifth rising output edge (skip 1, count 3) or at the end
    assert re.search(r"^tran 0\.36p 14\.9000n 0 3\.6p uic$", body, re.M)
    assert "stop when v(div_clk) > 0.35" in body and "while qk lt 5" in body
    assert body.rstrip().endswith(".endc") and "echo MIRQUAD_DECK_DONE" in body
    for bad in ((0, 13, 0.57), (5.5e9, 14, 0.57), (5.5e9, 13, 0.0), (5.5e9, 13, math.nan),
                (5.5e9, 13, 0.75)):
        with pytest.raises(ValueError):
            divrange.chain_body(*bad, 0.7, 3.6, 14.9, "c")


def test_ring_point_start_and_preset_decks():
    ic = divrange.ring_ic({"vreg": 0.2256, "vring": 0.2256, "xldo.g": 0.31}, 0.0, 0.7)
    assert ic[0].startswith(".ic ") and all(x.startswith("+ ") for x in ic[1:])
    text = "\n".join(ic)
    assert "v(a0)=0" in text and "v(a0b)=0.2256" in text and "v(vc)=0" in text
    assert "v(vdd)=0.7" in text and "v(vddb)=0.7" in text
    body = divrange.ring_start_body(0.0, 0, 6.0, 8.0, "r", ic)
    assert re.search(r"^\.tran 8p 6\.0000n 0 8p uic$", body, re.M)
    assert "V_band0 band0_s 0 0" in body and "write r_end.raw all" in body
    body = divrange.ring_start_body(0.7, 7, 2.0, 8.0, "r", ic)
    assert "V_band2 band2_s 0 {vdd}" in body
    # the preset: the ring bench's regulator-alone deck, run longer, vc above 0
    pre = divrange.preset_body(0.0, 2500.0, "p", 500.0)
    assert re.search(r"^\.tran 10p 500\.0000n 0 100p uic$", pre, re.M)
    assert f"{tuning.PRESET_NS:.4f}n" not in pre
    assert "0.00001)" in pre


# ---- the bench's exit ----------------------------------------------------------------------

def divider_bench():
    import importlib.util
    import os
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    spec = importlib.util.spec_from_file_location("divider_bench",
                                                  os.path.join(root, "benches", "divider.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def fake_ring(corner, workdir, which, wires=None):
    info = {"sim_ns": 5.0, "presets": 1, "step_ps": 8.0, "timepoints": 10, "analysis_s": 1,
            "i_ring_ma": 1.0, "r_ring": 300.0}
    return (0.4e9, 0.22, info) if which == "lo" else (6.0e9, 0.54, info)


def fake_chain(right_at_top=True):
    def run(corner, workdir, f, n, vtap, name, wires=None):
        if not right_at_top and f > 1e9 and n == 13:
            raise divrange.NoOutput("2 rising output edges, 5 needed")
        return {"ratios": [float(n)] * 3, "t_in": 1 / f, "edges": [0, 1], "worst": float(n),
                "right": 1, "duty": 4 / n, "chain_uw": 200.0, "tap_rise_ps": 20.0,
                "ph45_min": 0.0, "ph45_max": 0.7, "sim_ns": 10.0, "step_ps": 3.0}
    return run


def run_bench(monkeypatch, tmp_path, capsys):
    mod = divider_bench()
    monkeypatch.setattr("sys.argv", ["divider.py", "--corner", "tt", "--dir", str(tmp_path)])
    rc = mod.main()
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return rc, out


def test_bench_prints_div_ok_and_the_top_frequency(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(divrange, "ring_point", fake_ring)
    monkeypatch.setattr(divrange, "run_chain", fake_chain())
    rc, out = run_bench(monkeypatch, tmp_path, capsys)
    assert rc == 0 and out["div_ok"] == "1"
    assert float(out["f_top_ghz"]) == pytest.approx(6.6)
    assert float(out["ratio_lo_n13"]) == 13 and "wall_s" in out


def test_bench_a_chain_without_output_does_not_divide(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(divrange, "ring_point", fake_ring)
    monkeypatch.setattr(divrange, "run_chain", fake_chain(right_at_top=False))
    rc, out = run_bench(monkeypatch, tmp_path, capsys)
    assert rc == 0 and out["div_ok"] == "0" and "ratio_top_n13" not in out


def test_bench_fails_on_a_failed_run(monkeypatch, tmp_path, capsys):
    def failed(*a, **k):
        raise spice.SimError("ngspice stopped before the end of its deck (no sentinel)")
    monkeypatch.setattr(divrange, "ring_point", failed)
    mod = divider_bench()
    monkeypatch.setattr("sys.argv", ["divider.py", "--corner", "tt", "--dir", str(tmp_path)])
    assert mod.main() == 1
    assert "div_ok" not in capsys.readouterr().out


def test_bench_fails_on_a_garbled_record(monkeypatch, tmp_path, capsys):
    def garbled(*a, **k):
        raise measure.MeasureError("uneven input: a period of 2e-10 s against a median of 1e-10 s")
    monkeypatch.setattr(divrange, "ring_point", fake_ring)
    monkeypatch.setattr(divrange, "run_chain", garbled)
    rc, _ = run_bench(monkeypatch, tmp_path, capsys)
    assert rc == 1
