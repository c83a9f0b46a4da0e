"""The wires bench's figures (benches/wires.py) from stand-in results of its runs: the two range
points taken in the right order and at the doubled wires, the pole figures at the doubled gate
wire, and a dead point, a point missing, a garbled quadrature result or an empty Ron run, which
must fail. No ngspice run."""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import cbtg as cbtg_bench  # noqa: E402
import wires  # noqa: E402
from mirquad import gate, spice  # noqa: E402


def fake_run(results, seen):
    def run(corner, points, workdir, f_first, **kw):
        seen.update(points=points, wires=kw.get("wires"), bounds=kw.get("bounds"),
                    settle=kw.get("settle_vc"), f_first=f_first)
        return results, {"sim_ns": 57.0}
    return run


def test_range_points_reads_fmin_and_fmax_from_their_own_points(monkeypatch, tmp_path):
    seen = {}
    # fmax 5.4 GHz, fmin 0.99 GHz: swapped points would read fmin 5.4
    res = [(0.20, 0, 0.99e9, 0.325), (0.50, 7, 5.4e9, 0.474)]
    monkeypatch.setattr(wires.tuning, "run", fake_run(res, seen))
    fig, info = wires.range_points("tt", str(tmp_path))
    assert fig["fmin_ghz"] == pytest.approx(0.99) and fig["fmax_ghz"] == pytest.approx(5.4)
    assert fig["vreg_fmin_v"] == 0.325 and fig["vreg_fmax_v"] == 0.474
    assert seen["points"] == [(0.20, 0), (0.50, 7)]
    assert seen["wires"] == {"wring": "2", "wtap": "2", "wgate": "2"}
    assert seen["settle"] == wires.SETTLE_NS
    # the second segment's bound sits just over the corner's single-load fmax
    assert seen["bounds"] == {1: pytest.approx(1.01 * 5.48e9)}


@pytest.mark.parametrize("res, match", [
    ([(0.20, 0, 0.99e9, 0.3), (0.50, 7, 0.0, 0.47)], "no frequency"),
    ([(0.20, 0, 0.99e9, 0.3)], "measured"),
    ([(0.20, 0, 0.99e9, 0.3), (0.50, 6, 5.0e9, 0.47)], "measured"),
])
def test_range_points_fails_on_a_dead_or_missing_point(monkeypatch, tmp_path, res, match):
    monkeypatch.setattr(wires.tuning, "run", fake_run(res, {}))
    with pytest.raises(wires.WiresError, match=match):
        wires.range_points("tt", str(tmp_path))


def ron_result():
    lv = [{"vf": v, "min": 60.0, "max": 62.0, "mean": 61.0} for v in gate.LEVELS_BENCH]
    lv[2] = {"vf": lv[2]["vf"], "min": 58.0, "max": 66.0, "mean": 61.5}
    return {"levels": lv, "c3": 1.47e-12, "c_ldo": 3.7e-14}


def test_poles_take_the_extreme_instants_and_the_doubled_gate_wire():
    cv = dict(spice.corner_values("tt"), name="tt")
    one = cbtg_bench.poles(ron_result(), cv, {})
    two = cbtg_bench.poles(ron_result(), cv, wires.WIRES)
    c1 = 1.47e-12 + 3.7e-14 + 0.15e-15
    assert one["c_vc_ff"] == pytest.approx(c1 * 1e15)
    assert two["c_vc_ff"] - one["c_vc_ff"] == pytest.approx(0.15)   # one more wire on vc
    # the lowest pole from the highest instant's Ron (66 ohm), the highest from the lowest (58)
    assert one["pole_min_mhz"] == pytest.approx(1e-6 / (2 * math.pi * 66.0 * c1))
    assert one["pole_max_mhz"] == pytest.approx(1e-6 / (2 * math.pi * 58.0 * c1))
    with pytest.raises(gate.GateError):
        cbtg_bench.poles({"levels": [], "c3": 1e-12, "c_ldo": 1e-14}, cv, {})


def test_quad_figures_fail_on_a_result_short_of_a_figure(monkeypatch, tmp_path):
    from mirquad import quad
    full = {"err_deg": 1.3, "sys_err_deg": 0.1, "sigma_deg": 0.6, "worst_seed": 3,
            "f_ghz": 3.001, "band": 3, "vreg_v": 0.39, "corrected": 1, "sim_ns": 40.0}
    seen = {}

    def fake(corner, workdir, wires=None, log=None, **kw):
        seen["wires"] = wires
        return dict(result)
    monkeypatch.setattr(quad, "quadrature", fake)
    result = full
    fig, ns = wires.quad_figures("tt", str(tmp_path))
    assert fig["quad_err_deg"] == 1.3 and fig["quad_sys_err_deg"] == 0.1 and ns == 40.0
    assert seen["wires"] == wires.WIRES
    result = {k: v for k, v in full.items() if k != "err_deg"}
    with pytest.raises(wires.WiresError, match="err_deg"):
        wires.quad_figures("tt", str(tmp_path))

    def failing(*a, **k):
        raise quad.QuadError("seed 4: ph90 has 2 rising edges")
    monkeypatch.setattr(quad, "quadrature", failing)
    with pytest.raises(wires.WiresError, match="seed 4"):
        wires.quad_figures("tt", str(tmp_path))
