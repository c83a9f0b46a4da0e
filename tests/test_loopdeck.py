"""Tests of the loop decks' text (mirquad.loopdeck): the preset's hold and the reference."""
import math

import pytest

from mirquad import loopdeck


def test_hold_lines_hold_each_net_at_its_level_until_release():
    lines = loopdeck.hold_lines([("vf", 0.36), ("xcore.xldo.vb", 0.457443)], 12e-9)
    assert len(lines) == 2
    assert lines[0].startswith("Bhold0 vf 0 I = (v(vf) - 0.360000) * 0.1 * ")
    assert "(v(xcore.xldo.vb) - 0.457443)" in lines[1]
    # released at 12 ns over RELEASE_NS, and zero after its last point (pwl() extrapolates)
    assert "pwl(time, 0, 1, 12.000000n, 1, 12.500000n, 0, 1, 0)" in lines[0]
    assert "max(0, pwl(" in lines[0]


def test_hold_lines_refuse_a_garbled_level_or_release():
    with pytest.raises(loopdeck.DeckError):
        loopdeck.hold_lines([("vf", math.nan)], 12e-9)
    with pytest.raises(loopdeck.DeckError):
        loopdeck.hold_lines([("vf", 0.3)], 0.0)
    with pytest.raises(loopdeck.DeckError):
        loopdeck.hold_lines([("vf", 0.3)], math.inf)


def test_preset_levels_name_the_nodes_under_their_instance():
    ops = {"xldo.vb": 0.45, "vreg": 0.41}
    got = loopdeck.preset_levels(ops, "xdut.xcore.", "xdut.vreg")
    assert got == [("xdut.vreg", 0.41), ("xdut.xcore.xldo.vb", 0.45)]


def test_ref_points_rise_at_each_edge_and_refuse_disorder():
    pts = loopdeck.ref_points([4e-9, 8e-9], 12e-9, 0.7)
    rises = [t for (t, v), (t2, v2) in zip(pts, pts[1:]) if v == 0.0 and v2 == 0.7]
    assert rises == pytest.approx([4e-9 - 7.5e-12, 8e-9 - 7.5e-12], abs=1e-15)
    with pytest.raises(loopdeck.DeckError):
        loopdeck.ref_points([8e-9, 4e-9], 12e-9, 0.7)


def test_options_take_the_defaults_an_addition_or_the_gate_pairs():
    assert loopdeck.options(None) == loopdeck.DEFAULT_OPTIONS
    assert loopdeck.options("chgtol=1e-16") == loopdeck.DEFAULT_OPTIONS + " chgtol=1e-16"
    assert loopdeck.options(("1e-17", "20")) == ".options method=gear chgtol=1e-17 trtol=20"


def test_ref_points_end_high_keeps_the_last_edge_up():
    pts = loopdeck.ref_points([4e-9, 8e-9], 12e-9, 0.7, end_high=True)
    assert pts[-1] == (12e-9, 0.7)
    falls = [t for (t, v), (t2, v2) in zip(pts, pts[1:]) if v == 0.7 and v2 == 0.0]
    assert len(falls) == 1 and falls[0] == pytest.approx(6e-9 - 7.5e-12, abs=1e-15)


def test_ref_points_start_high_falls_half_a_period_before_the_first_edge():
    pts = loopdeck.ref_points([4e-9, 8e-9], 12e-9, 0.7, t0=1e-9, start_high=True)
    assert pts[0] == (1e-9, 0.7)
    falls = [t for (t, v), (t2, v2) in zip(pts, pts[1:]) if v == 0.7 and v2 == 0.0]
    assert falls[0] == pytest.approx(2e-9 - 7.5e-12, abs=1e-15)
    rises = [t for (t, v), (t2, v2) in zip(pts, pts[1:]) if v == 0.0 and v2 == 0.7]
    assert rises == pytest.approx([4e-9 - 7.5e-12, 8e-9 - 7.5e-12], abs=1e-15)
    with pytest.raises(loopdeck.DeckError):
        loopdeck.ref_points([2e-9], 12e-9, 0.7, t0=1e-9, start_high=True)


def test_whole_deck_holds_the_reference_high_and_reads_four_periods():
    ops = {"vreg": 0.41, "xldo.vb": 0.45}
    text = loopdeck.whole("tt", 3, 7, 0.36, 100e-12, 12e-9, 20e-9, 6.667e-12, ops)
    vref = [l for l in text.splitlines() if l.startswith("Vref ")][0]
    # the last old edge rises at 9 ns and the source stays high to the end of the PWL
    assert vref.rstrip(")").split()[-1] == "0.7"
    assert "9.007500n 0.7" in vref and "10.992500n" not in vref
    n = loopdeck.ALIGN_PERIODS
    assert f"let qtp = (qtd{n + 1} - qtd1) / {n}" in text
    assert f"echo MQL align $&qtd1 $&qtd{n + 1} " in text


def test_whole_deck_steps_one_divider_period_after_the_last_edge_read():
    ops = {"vreg": 0.41, "xldo.vb": 0.45}
    text = loopdeck.whole("tt", 3, 7, 0.36, 100e-12, 12e-9, 20e-9, 6.667e-12, ops)
    n = loopdeck.ALIGN_PERIODS
    # the reference edge of the model's time 0 one period after the last edge read, less the
    # step; the pump's enable 2 ns before the divider's next edge
    assert f"let qtr1 = qtd{n + 1} + qtp - 1.000000e-10" in text
    assert f"let qten = qtd{n + 1} + qtp - 2e-9" in text
    # a period too short for the enable to follow the last edge read fails the run
    assert f"if qtp lt {loopdeck.MIN_PERIOD:.6e}" in text
    assert 2e-9 < loopdeck.MIN_PERIOD < loopdeck.T_REF
