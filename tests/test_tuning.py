"""Tests of the ring group's staircase and measurement windows (mirquad.tuning)."""
import re

import pytest

from mirquad import tuning


def pwl_points(pwl):
    vals = re.findall(r"([0-9.]+)n ([0-9.]+)", pwl)
    return [(float(t), float(v)) for t, v in vals]


def test_each_window_sits_inside_its_level_and_after_its_step():
    levels = [0.20, 0.217, 0.30, 0.35, 0.40, 0.476, 0.50]
    pwl, t_end = tuning.staircase(levels, 3.0)
    pts = pwl_points(pwl)
    wins = tuning.windows(levels, 3.0)
    assert len(wins) == len(levels)
    assert wins[-1][1] == pytest.approx(t_end)
    for v, (a, b) in zip(levels, wins):
        assert b > a
        # vc holds the level over the whole window
        inside = [p for p in pts if a - 1e-9 <= p[0] <= b + 1e-9]
        assert inside and all(abs(p[1] - v) < 1e-9 for p in inside)
        # and the level was reached at least 40 % of its hold time before the window opens
        reached = min(p[0] for p in pts if abs(p[1] - v) < 1e-9)
        assert a - reached >= min(0.4 * tuning.hold_for(v, 3.0), tuning.START_NS / 2) - 0.03


def test_slow_levels_are_held_longer_and_windows_do_not_overlap():
    assert tuning.hold_for(0.20, 3.0) == 18.0
    assert tuning.hold_for(0.30, 3.0) == 8.0
    assert tuning.hold_for(0.45, 3.0) == 3.5
    wins = tuning.windows([0.20, 0.35, 0.50], 3.0)
    assert all(w1[0] >= w0[1] for w0, w1 in zip(wins, wins[1:]))
    # the first level carries the start-up time, and its window its second half
    assert wins[0][0] >= tuning.FIRST_NS + 0.5 * tuning.START_NS
    assert wins[0][1] - wins[0][0] >= 10.0


def test_driver_polarity():
    # a high bit comes from a low source through the kit inverter, and the other way round
    assert tuning.drive("b0", "b0", 1)[0].endswith(" 0")
    assert tuning.drive("b0", "b0", 0)[0].endswith("{vdd}")
