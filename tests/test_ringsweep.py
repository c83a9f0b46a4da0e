"""tools/sweep.py's band plan of the ring (ring_plan) on curves with known answers: the law,
the range figures, the overlap, the search's pick, its reach and Kvco; bad input raises."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import sweep  # noqa: E402

LAM = 4.5          # d ln f / d vreg
G = 1.2            # band step
F0 = 1.5e9         # band 0 at vreg 0.40 V


def curves(lam=LAM, g=G, f0=F0, grid=np.arange(0.28, 0.60, 0.005)):
    return {b: [(float(v), f0 * g ** b * math.exp(lam * (v - 0.40)), 0.0, 0.0) for v in grid]
            for b in range(8)}


def test_law_and_levels():
    assert sweep.vreg_of(0.20, 0.70) == pytest.approx(0.3275)
    assert sweep.vreg_of(0.35, 0.70) == pytest.approx(0.4025)
    assert sweep.vreg_of(0.70, 0.70) == pytest.approx(0.5775)   # the regulator's top
    lv = sweep.ring_levels(0.665, 7)
    assert lv[-1] == pytest.approx(0.825 * 0.665, abs=1e-4)
    assert round(sweep.vreg_of(0.68 * 0.665, 0.665), 4) in lv
    assert all(b > a for a, b in zip(lv[:-1], lv[1:]))


def test_plan_known_answers():
    p = sweep.ring_plan(curves(), 0.70)
    lo, hi = sweep.vreg_of(0.20, 0.70), sweep.vreg_of(0.50, 0.70)
    assert p["f0_vc020"] == pytest.approx(F0 * math.exp(LAM * (lo - 0.40)), rel=2e-3)
    assert p["f7_vc050"] == pytest.approx(F0 * G ** 7 * math.exp(LAM * (hi - 0.40)), rel=2e-3)
    r = math.exp(LAM * (hi - lo))
    assert p["overlap_min"] == pytest.approx((r - G) / (G * (r - 1)), rel=5e-3)
    assert p["monotonic"] == 1
    assert p["reach_ok"] == 1
    n12 = [x for x in p["reach"] if x[0] == 12][0]
    # Kvco from vc = 0.5 * d f / d vreg = 0.5 * LAM * f at the target
    assert n12[4] == pytest.approx(0.5 * LAM * 3e9, rel=0.01)
    # the pick: at the hold (vreg 0.4025) band b runs F0 * G^b * exp(LAM * 0.0025)
    fh = [F0 * G ** b * math.exp(LAM * 0.0025) for b in range(8)]
    c = [math.floor(32 * f / (12 * 250e6) + 1e-9) for f in fh]
    want = max(b for b in range(8) if c[b] <= 32)
    if want < 7 and abs(c[want + 1] - 32) < abs(c[want] - 32):
        want += 1
    assert n12[1] == want


def test_plan_sees_a_target_out_of_reach_and_a_fold():
    p = sweep.ring_plan(curves(g=1.02), 0.70)     # eight bands too close: N = 13 unreachable
    assert p["reach_ok"] == 0
    bad = curves()
    bad[3] = [(v, f * (1.5 if v > 0.45 else 1.0), a, b) for v, f, a, b in bad[3]]
    q = sweep.ring_plan(bad, 0.70)
    assert q["monotonic"] == 0


def test_plan_refuses_missing_bands_and_points_outside():
    c = curves()
    del c[5]
    with pytest.raises(ValueError):
        sweep.ring_plan(c, 0.70)
    short = curves(grid=np.arange(0.35, 0.45, 0.01))
    with pytest.raises(ValueError):
        sweep.ring_plan(short, 0.70)
