"""Tests of the tuning-curve figures and the band search (mirquad.search)."""
import math

import pytest

from mirquad import search

LEVELS = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]


def linear(f0, k):
    """A band that gives f0 at 0.20 V and rises k Hz/V."""
    return [(v, f0 + k * (v - 0.20), v) for v in LEVELS]


def bands(f0s, k=6e9):
    return {b: linear(f0, k) for b, f0 in enumerate(f0s)}


# eight bands 0.25 GHz apart, 1.8 GHz per 0.3 V: each band spans 1.8 GHz
BANDS = bands([1.5e9 + 0.25e9 * b for b in range(8)])


def test_f_at_and_vc_for_are_inverse():
    c = linear(2.0e9, 6e9)
    assert search.f_at(c, 0.325) == pytest.approx(2.75e9, rel=1e-12)
    assert search.vc_for(c, 2.75e9) == pytest.approx(0.325, abs=1e-12)
    assert search.vc_for(c, 4.0e9) is None
    with pytest.raises(search.CurveError):
        search.f_at(c, 0.6)


def test_count_floors_and_scales_with_n():
    assert search.count(3.0e9, 12) == 32
    assert search.count(3.0e9 * 33 / 32, 12) == 33
    assert search.count(3.0e9 * 0.999, 12) == 31
    assert search.count(3.0e9, 6) == 64          # a factor of 2 in N shows
    with pytest.raises(ValueError):
        search.count(3.0e9, 0)


def at(curves, v):
    return search.at_hold(curves, v)


def test_pick_band_keeps_highest_band_at_or_below_target_then_nearer():
    # at 0.35 V band b gives 2.4 + 0.25 b GHz; N = 12 wants 3.0 GHz. The bits keep band 2
    # (2.9 GHz counts 30); band 3 (3.15 GHz) counts 33, one from 32 against two: band 3
    assert search.pick_band(at(BANDS, 0.35), 12) == 3
    # the same bands 0.1 GHz higher: band 2 counts 32 exactly and is kept
    assert search.pick_band(at(bands([1.6e9 + 0.25e9 * b for b in range(8)]), 0.35), 12) == 2
    # N = 8 wants 2.0 GHz, below every band at 0.35 V: band 0
    assert search.pick_band(at(BANDS, 0.35), 8) == 0
    # N = 13 wants 3.25 GHz: 3.15 (band 3, count 31) and 3.40 (band 4, count 33): equal
    # distance keeps b; below that band 3 is the search's own pick
    assert search.pick_band(at(BANDS, 0.35), 13) == 3


def test_pick_band_takes_a_frequency_function_and_asks_each_band_once():
    asked = []

    def f(b):
        asked.append(b)
        return 2.4e9 + 0.25e9 * b

    assert search.pick_band(f, 12) == 3
    # the search visits 4, 2, 3 by its bits, then b + 1 = 4 again: asked once each
    assert asked == [4, 2, 3]
    # a failing run of a band stops the search: no figure from a band never measured
    def dead(b):
        raise search.CurveError(f"band {b} not measured")

    with pytest.raises(search.CurveError):
        search.pick_band(dead, 12)


def test_pick_band_needs_all_bands():
    partial = {b: BANDS[b] for b in range(7)}
    with pytest.raises(search.CurveError):
        search.pick_band(search.at_hold(partial, 0.35), 12)


def test_overlap_known_value_and_worst_in_both_orders():
    # spans 1.8 GHz, adjacent bands 0.25 GHz apart: overlap (1.8 - 0.25) / 1.8 = 86.1 %
    assert search.overlap_pct(BANDS, (0.20, 0.50)) == pytest.approx(100 * 1.55 / 1.8)
    # one pair 1.0 GHz apart: overlap 0.8 / 1.8; the worst must be found wherever it sits
    for gap_at in (0, 6):
        f0s = [1.5e9 + 0.25e9 * b for b in range(8)]
        for b in range(gap_at + 1, 8):
            f0s[b] += 0.75e9
        got = search.overlap_pct(bands(f0s), (0.20, 0.50))
        assert got == pytest.approx(100 * 0.8 / 1.8)


def test_overlap_negative_when_bands_leave_a_gap():
    f0s = [1.0e9, 3.5e9, 3.6e9, 3.7e9, 3.8e9, 3.9e9, 4.0e9, 4.1e9]
    assert search.overlap_pct(bands(f0s), (0.20, 0.50)) < 0


def test_monotonic_catches_a_fold_in_vc_and_in_band():
    assert search.monotonic(BANDS, (0.20, 0.50)) == 1
    folded = dict(BANDS)
    folded[5] = [(v, f if v != 0.40 else f - 0.5e9, r) for v, f, r in BANDS[5]]
    assert search.monotonic(folded, (0.20, 0.50)) == 0
    swapped = dict(BANDS)
    swapped[3], swapped[4] = BANDS[4], BANDS[3]
    assert search.monotonic(swapped, (0.20, 0.50)) == 0


def test_reach_margin_known_answer():
    ok, margin = search.reach(BANDS, 0.70, (0.20, 0.50))
    # N = 8 -> band 0 at 2.0 GHz: vc = 0.20 + 0.5/6 = 0.2833 V, margin 83 mV; N = 13 -> band 3
    # at 3.25 GHz: vc = 0.20 + (3.25 - 2.25)/6 = 0.3667 V; least margin is N = 8's? check all
    assert ok == 1
    assert margin == pytest.approx(min(
        min(search.vc_for(BANDS[search.pick_band(at(BANDS, 0.35), n)], n * 250e6) - 0.20,
            0.50 - search.vc_for(BANDS[search.pick_band(at(BANDS, 0.35), n)], n * 250e6))
        for n in range(8, 14)))
    # a ring too slow for 3.25 GHz anywhere: reach fails with a negative margin
    slow = bands([1.0e9 + 0.1e9 * b for b in range(8)], k=3e9)
    ok2, m2 = search.reach(slow, 0.70, (0.20, 0.50))
    assert ok2 == 0 and m2 < 0


def test_figures_of_a_known_set():
    fig = search.figures(BANDS, 0.70, (0.20, 0.50))
    assert fig["fmin_ghz"] == pytest.approx(1.5)
    assert fig["fmax_ghz"] == pytest.approx(1.5 + 1.75 + 1.8)
    assert fig["f_tap_lo_ghz"] == pytest.approx((1.5e9 + 6e9 * (0.217 - 0.20)) / 1e9)
    assert fig["f_tap_hi_ghz"] == pytest.approx((3.25e9 + 6e9 * (0.476 - 0.20)) / 1e9)
    assert fig["kvco_ghz_per_v"] == pytest.approx(6.0)
    assert fig["started"] == 1
    dead = dict(BANDS)
    dead[7] = [(v, 0.0 if v == 0.20 else f, r) for v, f, r in BANDS[7]]
    assert search.figures(dead, 0.70, (0.20, 0.50))["started"] == 0


def test_short_or_empty_curve_fails():
    with pytest.raises(search.CurveError):
        search.f_at([(0.3, 3e9, 0.3)], 0.3)
    with pytest.raises(search.CurveError):
        search.overlap_pct({0: BANDS[0]}, (0.20, 0.50))
    assert math.isfinite(search.f_at(BANDS[0], 0.2))
