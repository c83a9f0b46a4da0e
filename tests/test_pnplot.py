"""The phase noise by source (mirquad.pnplot): its densities integrate to model.jitter's figures
by source on the committed fits; known levels of the example fit far above and far below the
loop's bandwidth (a factor of 2, the single sideband's half, or a high-pass swapped for the
low-pass would miss them); a missing noise table or one that does not cover the band fails; the
plot is small and says that it is an estimate."""
import copy
import json
import math
import os

import numpy as np
import pytest

from mirquad import model, pnplot

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
with open(os.path.join(ROOT, "tests", "cases", "fit_example.json")) as _f:
    EXAMPLE = json.load(_f)


@pytest.mark.parametrize("corner", ["ss_hot", "tt"])
def test_integral_by_source_matches_model_jitter_on_the_committed_fit(corner):
    fit = model.load_fit(os.path.join(ROOT, "fits", f"{corner}.json"))
    want = model.jitter(fit)
    got = pnplot.jitter_ps(fit)
    for k in [f"{s}_ps" for s in pnplot.SOURCES] + ["total_ps"]:
        assert got[k] == pytest.approx(want[k], rel=0.01), k
    # the sum's density integrates to the total, and every source is there
    f = pnplot.grid()
    s = pnplot.densities(fit, f)
    f_out = fit["n"] * fit["f_ref"]
    assert pnplot.rms_ps(f, s["total"], f_out) == pytest.approx(want["total_ps"], rel=0.01)
    assert all(want[f"{k}_ps"] > 0 for k in pnplot.SOURCES)


def test_single_sideband_is_half_the_one_sided_density():
    assert pnplot.l_dbc([2e-10])[0] == pytest.approx(-100.0, abs=1e-9)
    assert pnplot.l_dbc([2e-12])[0] == pytest.approx(-120.0, abs=1e-9)


def test_known_levels_outside_the_loop_bandwidth():
    """Example fit (tests/cases/fit_example.json), crossover about 5 MHz:
    at 100 MHz the loop's high-pass is 1 within 1 %, so the ring's share is the fit's own
    S_ring(1e8) = 6.3e-14, L = 10 log10(3.15e-14) = -135.0 dBc/Hz; at 10 kHz its low-pass
    is 1, so the divider's share is 2 (2 pi 250 MHz 0.15 ps)^2 / 250 MHz * 144 = 6.395e-14,
    L = -134.9 dBc/Hz; and the ring is suppressed there by the loop's gain."""
    f = np.array([1e4, 1e8])
    s = pnplot.densities(copy.deepcopy(EXAMPLE), f)
    assert s["ring"][1] == pytest.approx(6.3e-14, rel=0.02)
    assert pnplot.l_dbc(s["ring"])[1] == pytest.approx(-135.0, abs=0.1)
    div = 2 * (2 * math.pi * 250e6 * 0.15e-12) ** 2 / 250e6 * 144
    assert s["div"][0] == pytest.approx(div, rel=0.01)
    assert pnplot.l_dbc(s["div"])[0] == pytest.approx(-134.9, abs=0.1)
    assert s["ring"][0] < 1e-3 * 6.3e-5          # the fit's S_ring(1e4) is 6.3e-5
    assert s["div"][1] < 1e-3 * div
    assert s["total"] == pytest.approx(sum(s[k] for k in pnplot.SOURCES))


def test_a_missing_or_short_noise_table_fails():
    f = copy.deepcopy(EXAMPLE)
    del f["ldo"]["noise_v"]
    with pytest.raises(model.FitError, match="noise_v"):
        pnplot.densities(f, pnplot.grid(11))
    f = copy.deepcopy(EXAMPLE)
    f["ring"]["pn_f"] = [2e4, 1e5, 1e6, 1e7, 1e8, 1e9, 1e10]
    with pytest.raises(model.ModelError, match="pn_f"):
        pnplot.densities(f, pnplot.grid(11))


def test_plot_is_small_and_named_an_estimate(tmp_path):
    fit = model.load_fit(os.path.join(ROOT, "fits", "tt.json"))
    out = tmp_path / "pn.png"
    jit = pnplot.plot(fit, str(out), "fits/tt.json", points=401)
    assert 5_000 < out.stat().st_size < pnplot.MAX_BYTES
    assert jit["total_ps"] > 0
    title = pnplot.title(fit, "fits/tt.json")
    assert "ESTIMATE" in title and "model" in title and "tt" in title


@pytest.mark.parametrize("corner", ["ss_hot", "tt"])
def test_committed_plots_exist_and_are_small(corner):
    path = os.path.join(ROOT, "docs", "img", f"phase_noise_{corner}.png")
    assert os.path.isfile(path), "make pn-plot writes it"
    assert os.path.getsize(path) < pnplot.MAX_BYTES
