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
