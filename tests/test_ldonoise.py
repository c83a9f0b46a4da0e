"""mirquad.ldonoise: the law fit, the pole, the density reader and the jitter integral against
known answers; garbled or missing input refused; one short run of the regulator's deck."""
import math
import os

import numpy as np
import pytest

from mirquad import ldonoise as L
from mirquad import spice
from mirquad.ldonoise import LdoNoiseError


def write(path, rows):
    with open(path, "w") as f:
        for r in rows:
            f.write(" ".join(f"{x:.10e}" for x in r) + "\n")
    return str(path)


# ---- readers
def test_read_columns_gives_the_columns(tmp_path):
    p = write(tmp_path / "a.txt", [(1, 2), (2, 4), (3, 6)])
    x, y = L.read_columns(p, 2)
    assert list(x) == [1, 2, 3] and list(y) == [2, 4, 6]


@pytest.mark.parametrize("text, what", [
    ("", "too few"),
    ("1.0 2.0\n", "too few"),
    ("1.0 2.0\n2.0 abc\n", "not a number"),
    ("1.0 2.0 3.0\n2.0 2.0 3.0\n", "columns"),
    ("1.0 2.0\n2.0 nan\n", "non-finite"),
    ("2.0 2.0\n1.0 3.0\n", "rise"),
])
def test_read_columns_refuses_garbled_files(tmp_path, text, what):
    p = tmp_path / "g.txt"
    p.write_text(text)
    with pytest.raises(LdoNoiseError, match=what):
        L.read_columns(str(p), 2)


def test_read_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(LdoNoiseError, match="missing"):
        L.read_columns(str(tmp_path / "none.txt"), 2)


def test_read_density_refuses_a_zero_density(tmp_path):
    p = write(tmp_path / "n.txt", [(1e4, 3e-9), (1e5, 0.0)])
    with pytest.raises(LdoNoiseError, match="positive"):
        L.read_density(p)


def test_read_op_reads_the_tag_and_refuses_its_absence():
    assert L.read_op("x\nLDONOISE_OP vreg=0.4 iload=0.001\n") == {"vreg": 0.4, "iload": 0.001}
    with pytest.raises(LdoNoiseError, match="no operating point"):
        L.read_op("no tag here\n")
    with pytest.raises(LdoNoiseError, match="not a number"):
        L.read_op("LDONOISE_OP vreg=abc\n")


# ---- the law
def test_law_fit_recovers_alpha_and_offset():
    vc = np.arange(0.10, 0.60001, 0.01)
    vreg = 0.5 * vc + 0.2275
    a, b, r = L.law_fit(vc, vreg)
    assert a == pytest.approx(0.5, abs=1e-9)
    assert b == pytest.approx(0.2275, abs=1e-9)
    assert r < 1e-9
    # the arguments swapped give the inverse law, not the same one
    a2, _, _ = L.law_fit(vreg, vc, window=(0.30, 0.45))
    assert a2 == pytest.approx(2.0, rel=1e-6)


def test_law_fit_uses_only_the_window_and_reports_the_residual():
    vc = np.arange(0.10, 0.60001, 0.01)
    vreg = 0.5 * vc + 0.2275 + np.where(vc < 0.195, 0.05, 0.0)   # a kink below the window
    a, b, r = L.law_fit(vc, vreg)
    assert a == pytest.approx(0.5, abs=1e-9) and r < 1e-9
    bump = vreg + np.where(np.isclose(vc, 0.35), 0.004, 0.0)
    assert L.law_fit(vc, bump)[2] > 0.003


def test_law_fit_refuses_a_window_without_points():
    with pytest.raises(LdoNoiseError, match="too few"):
        L.law_fit([0.1, 0.11, 0.12], [0.3, 0.31, 0.32])


# ---- the pole
def lowpass(f, fp, gain=0.5, order=1):
    return gain / np.abs(1 + 1j * f / fp) ** order


def test_pole_of_a_first_order_response():
    f = np.geomspace(1e5, 1e10, 101)
    assert L.pole(f, lowpass(f, 200e6)) == pytest.approx(200e6, rel=0.01)
    assert L.pole(f, lowpass(f, 100e6)) == pytest.approx(100e6, rel=0.01)


def test_pole_after_a_peak_is_the_last_crossing():
    f = np.geomspace(1e5, 1e10, 201)
    s = 1j * f / 300e6
    h = 0.5 * np.abs(1 / (1 + s / 0.4 + s * s))      # Q 0.4: no peak, -3 dB below wn
    h2 = 0.5 * np.abs(1 / (1 + s / 2.5 + s * s))     # Q 2.5: peaks at wn, -3 dB above it
    wn = 300e6
    assert L.pole(f, h) < wn
    p2 = L.pole(f, h2)
    assert p2 > wn and h2[np.argmin(np.abs(f - wn))] > 0.5   # the peak is passed over


def test_pole_refuses_a_response_that_never_falls():
    f = np.geomspace(1e5, 1e10, 51)
    with pytest.raises(LdoNoiseError, match="never falls"):
        L.pole(f, np.full_like(f, 0.5))
    with pytest.raises(LdoNoiseError, match="not flat"):
        L.pole(f, lowpass(f, 1e5))


# ---- the jitter integral
def test_jitter_without_loop_matches_the_white_noise_integral():
    f = np.geomspace(1e4, 1e8, 21)
    v = np.full_like(f, 3e-9)
    k, f0 = 15e9, 3e9
    want = math.sqrt((k * 3e-9) ** 2 * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * f0)
    assert L.jitter(f, v, k, f0, loop=None) == pytest.approx(want, rel=1e-3)
    # twice the gain is twice the jitter; twice the frequency is half
    assert L.jitter(f, v, 2 * k, f0, loop=None) == pytest.approx(2 * want, rel=1e-3)
    assert L.jitter(f, v, k, 2 * f0, loop=None) == pytest.approx(want / 2, rel=1e-3)


def test_jitter_behind_the_loop_matches_a_first_order_estimate():
    # white noise behind the loop: about (k v)^2 pi / (2 fc) for a first-order high-pass; the
    # type-2 loop with its zero 6 times below the crossover lies within 40 % of that
    f = np.geomspace(1e4, 1e8, 21)
    v = np.full_like(f, 3e-9)
    k, f0 = 15e9, 3e9
    est = math.sqrt((k * 3e-9) ** 2 * math.pi / (2 * 5.5e6)) / (2 * math.pi * f0)
    got = L.jitter(f, v, k, f0)
    assert 0.6 * est < got < 1.4 * est
    assert got < L.jitter(f, v, k, f0, loop=None) / 10


def test_highpass_of_the_loop():
    hp = L.loop_highpass(np.array([5.5e4, 5.5e6, 5.5e8]))
    assert hp[0] < 1e-3            # two integrators: (f/fc)^2 far below the crossover
    assert 0.5 < hp[1] < 2.5       # near the crossover
    assert hp[2] == pytest.approx(1, abs=0.01)
    with pytest.raises(LdoNoiseError, match="fz < fc < fp"):
        L.loop_highpass([1e6], {"fc": 1e6, "fz": 2e6, "fp": 3e7})


@pytest.mark.parametrize("f, v, what", [
    ([1e4, 1e8], [3e-9], "length"),
    ([1e5, 1e8], [3e-9, 3e-9], "covers"),
    ([1e4, 1e8], [3e-9, -1e-9], "positive"),
    ([1e8, 1e4], [3e-9, 3e-9], "positive"),
    ([1e4, 1e8], [3e-9, float("nan")], "non-finite"),
])
def test_jitter_refuses_bad_densities(f, v, what):
    with pytest.raises(LdoNoiseError, match=what):
        L.jitter(f, v, 15e9)


# ---- the run
def test_fit_refuses_a_bad_load_and_an_unknown_corner(tmp_path):
    with pytest.raises(LdoNoiseError, match="positive current"):
        L.fit("tt", 0.0, str(tmp_path))
    with pytest.raises(spice.SimError, match="unknown corner"):
        L.fit("nocorner", 1e-3, str(tmp_path))


def test_fit_fails_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "PDK", "/nokit")
    with pytest.raises(spice.SimError):
        L.fit("tt", 1e-3, str(tmp_path))


def test_fit_runs_the_regulator_at_tt(tmp_path):
    r = L.fit("tt", 1e-3, str(tmp_path))
    assert 0.2 < r["alpha"] < 1.2
    vdd = spice.corner_values("tt")["vdd"]
    assert r["vreg_op"] == pytest.approx(r["alpha"] * vdd / 2 + r["offset"], abs=0.01)
    assert 1e6 < r["pole_hz"] < 1e10
    assert r["noise_f"][0] == pytest.approx(1e4) and r["noise_f"][-1] == pytest.approx(1e8)
    assert len(r["noise_f"]) == 21 == len(r["noise_v"])
    assert all(1e-10 < x < 1e-6 for x in r["noise_v"])
    assert os.path.isfile(tmp_path / "noise.txt")
