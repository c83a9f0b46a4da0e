"""benches/pll.py's presets for the top level: the model's vc that runs the top-level ring at a
frequency, given the fit's top-level offset ring.top_ratio."""
import copy
import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pll  # noqa: E402
from mirquad import model  # noqa: E402

with open(os.path.join(ROOT, "tests", "cases", "fit_example.json")) as _f:
    EXAMPLE = json.load(_f)


def _fit(ratio):
    f = copy.deepcopy(EXAMPLE)
    if ratio is not None:
        f["ring"]["top_ratio"] = ratio
    return f


@pytest.mark.parametrize("ratio", [0.997, 1.003])
def test_top_vc_puts_the_top_level_ring_on_its_frequency(ratio):
    f = _fit(ratio)
    p = model.Params(f)
    for f_top in (pll.F_OUT, pll.F_OUT * (1 + pll.START_PPM * 1e-6)):
        v = pll.top_vc(f, f_top)
        f_model = model.ring_f(f, f["ring"]["band"], p.vreg_of(v))
        assert f_model * ratio == pytest.approx(f_top, rel=1e-6)
    # a slower top level needs a higher vc than the model's own lock voltage, a faster a lower
    v_lock = p.operating_point()[0]
    assert (pll.top_vc(f, pll.F_OUT) > v_lock) == (ratio < 1)


def test_top_vc_without_the_offset_fails():
    with pytest.raises(pll.BenchError, match="top_ratio"):
        pll.top_vc(_fit(None), pll.F_OUT)


@pytest.mark.parametrize("ppm", [-2000.0, 1500.0])
def test_measure_top_ratio_reads_the_divider_period(monkeypatch, ppm):
    # a top-level ring ppm off 3.0 GHz at the model's lock voltage: its divider period is
    # N / (F_OUT (1 + ppm)), and the ratio is 1 + ppm (the fitted ring is on 3.0 GHz there)
    tdp = pll.N / (pll.F_OUT * (1 + ppm * 1e-6))

    def fake(corner, fit, workdir, name, v_model, step, run_after):
        assert v_model == pytest.approx(model.Params(fit).operating_point()[0])
        return None, {"tdp": tdp}
    monkeypatch.setattr(pll, "aligned_run", fake)
    r = pll.measure_top_ratio("tt", _fit(None), "/nonexistent")
    assert r == pytest.approx(1 + ppm * 1e-6, rel=1e-9)


def test_measure_top_ratio_refuses_a_different_circuit(monkeypatch):
    monkeypatch.setattr(pll, "aligned_run",
                        lambda *a, **k: (None, {"tdp": pll.N / (pll.F_OUT * 0.8)}))
    with pytest.raises(pll.BenchError, match="different circuit"):
        pll.measure_top_ratio("tt", _fit(None), "/nonexistent")


def test_run_deck_starts_at_the_finer_numerics_once_a_corner_stopped(monkeypatch, tmp_path):
    tried = []

    def fake_run(text, workdir, name, timeout):
        tried.append((name, text))
        if text == "deck None":
            raise pll.spice.SimError("timestep too small")
        return "ok"
    monkeypatch.setattr(pll.spice, "run", fake_run)
    monkeypatch.setattr(pll.tuning, "stalled", lambda path: True)
    monkeypatch.setattr(pll.kit, "write", lambda cells, wd: None)
    monkeypatch.setattr(pll, "_FIRST_TRY", {})
    build = lambda num: f"deck {num}"  # noqa: E731
    assert pll.run_deck(build, str(tmp_path), "a", 10, "corner_a") == "ok"
    assert [t for _, t in tried] == ["deck None", "deck chgtol=1e-16"]
    tried.clear()
    assert pll.run_deck(build, str(tmp_path), "b", 10, "corner_a") == "ok"
    assert [t for _, t in tried] == ["deck chgtol=1e-16"]
    # another corner still starts at the defaults, and a stop that is not a time step raises
    tried.clear()
    monkeypatch.setattr(pll.tuning, "stalled", lambda path: False)
    with pytest.raises(pll.spice.SimError):
        pll.run_deck(build, str(tmp_path), "c", 10, "other_corner")
    assert [t for _, t in tried] == ["deck None"]


def test_run_deck_starts_past_the_defaults_where_the_corner_needs_it(monkeypatch, tmp_path):
    tried = []

    def fake_run(text, workdir, name, timeout):
        tried.append(text)
        return "ok"
    monkeypatch.setattr(pll.spice, "run", fake_run)
    monkeypatch.setattr(pll.kit, "write", lambda cells, wd: None)
    monkeypatch.setattr(pll, "_FIRST_TRY", dict(pll.START_TRY))
    build = lambda num: f"deck {num}"  # noqa: E731
    assert pll.run_deck(build, str(tmp_path), "a", 10, "ff_cold") == "ok"
    assert pll.run_deck(build, str(tmp_path), "b", 10, "tt") == "ok"
    assert tried == ["deck chgtol=1e-16", "deck None"]
    assert pll.NUMERICS_TRIED[0] is None
