"""The dcc bench's own readings (benches/dcc.py): ck_wr's duty and mean as the bench reads its
chains (mirquad.dcd.wave_mean, with the chain's period) on waveforms with a known answer
(tight enough to catch a factor of 2 and a swapped edge), the worst error picked in both
orders, and the trim loop with a stand-in detector and stand-in chain runs (its decisions and
codes against mirquad.trim's rule); a missing or garbled run, or a detector that cannot decide,
fails. The detector here is a stand-in of the tests only; the bench takes mirquad.dcd's."""
import importlib.util
import os

import numpy as np
import pytest

from mirquad import dcd, trim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("dcc_bench", os.path.join(ROOT, "benches", "dcc.py"))
dcc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dcc)

VDD = 0.7
TP = 1.0 / 3.0e9


def clock(duty, edge=10e-12, periods=6, t_first=50e-12, step=0.5e-12, vdd=VDD):
    """A trapezoid clock: rising edges at t_first + k T (centred on VDD/2 at those instants),
    high for duty*T between the VDD/2 crossings, linear edges of `edge` (0 to 100 %)."""
    t = np.arange(0.0, t_first + (periods + 0.5) * TP, step)
    v = np.zeros_like(t)
    for k in range(periods + 1):
        r = t_first + k * TP
        f = r + duty * TP
        up = np.clip((t - (r - edge / 2)) / edge, 0, 1)
        down = np.clip((t - (f - edge / 2)) / edge, 0, 1)
        v = np.maximum(v, np.where(t < f - edge / 2, up, 1 - down) * ((t >= r - edge / 2) &
                                                                     (t < f + edge / 2)))
    return t, v * vdd


# ---- duty and mean on known waveforms

@pytest.mark.parametrize("duty", [0.40, 0.50, 0.56])
def test_duty_and_mean_of_a_known_clock(duty):
    t, v = clock(duty)
    mean, d = dcd.wave_mean(t, v, VDD, 0.2e-9, 2)
    assert d == pytest.approx(duty, abs=2e-4)
    # symmetric linear edges: the mean equals the duty at VDD/2
    assert mean == pytest.approx(duty, abs=5e-4)


def test_a_factor_of_two_and_a_swapped_edge_are_seen():
    t, v = clock(0.40)
    mean, d = dcd.wave_mean(t, v, VDD, 0.2e-9, 2)
    # the complement reads 60 %, not 40 %: high time is rising to falling, not falling to rising
    mi, di = dcd.wave_mean(t, VDD - v, VDD, 0.2e-9, 2)
    assert di == pytest.approx(0.60, abs=2e-4) and abs(di - d) > 0.19
    assert mi == pytest.approx(0.60, abs=5e-4)
    # a factor of 2 in vdd (the mean's scale, the crossing level) does not pass unnoticed
    m2, _ = dcd.wave_mean(t, 2 * v, VDD, 0.2e-9, 2)
    assert m2 == pytest.approx(0.80, abs=1e-3)


def test_the_window_starts_at_the_first_rise_after_t0():
    # 40 % for the first three periods, 60 % after: the window from 1.1 ns reads 60 %
    t, a = clock(0.40)
    _, b = clock(0.60)
    v = np.where(t < 50e-12 + 3 * TP - 5e-12, a, b)
    _, d = dcd.wave_mean(t, v, VDD, 1.1e-9, 2)
    assert d == pytest.approx(0.60, abs=2e-4)
    _, d = dcd.wave_mean(t, v, VDD, 0.2e-9, 2)
    assert d == pytest.approx(0.40, abs=2e-4)


def test_too_few_edges_fail():
    t, v = clock(0.5, periods=2)
    with pytest.raises(dcd.DcdError):
        dcd.wave_mean(t, v, VDD, 0.2e-9, 3)
    with pytest.raises(dcd.DcdError):
        dcd.wave_mean(t, np.zeros_like(t), VDD, 0.0, 1)


def test_a_glitch_fails():
    t, v = clock(0.5)
    g = (t > 0.5e-9) & (t < 0.51e-9)          # a dip through VDD/2 inside a high phase
    v = v.copy()
    assert v[g].min() > 0.6
    v[g] = 0.0
    with pytest.raises(dcd.DcdError):
        dcd.wave_mean(t, v, VDD, 0.2e-9, 3)
    # one period measured against the clock's period: the glitch's short period fails too
    with pytest.raises(dcd.DcdError):
        dcd.wave_mean(t, v, VDD, 0.45e-9, 1, TP)
    # and a clean period passes against it, while a wrong period fails
    t, v = clock(0.5)
    assert dcd.wave_mean(t, v, VDD, 0.2e-9, 1, TP)[1] == pytest.approx(0.5, abs=2e-4)
    with pytest.raises(dcd.DcdError):
        dcd.wave_mean(t, v, VDD, 0.2e-9, 1, TP / 2)


@pytest.mark.parametrize("bad", ["nan", "short", "backwards"])
def test_a_garbled_waveform_fails(bad):
    t, v = clock(0.5)
    if bad == "nan":
        v = v.copy()
        v[100] = np.nan
    elif bad == "short":
        v = v[:-1]
    else:
        t = t.copy()
        t[200], t[201] = t[201], t[200]
    with pytest.raises(dcd.DcdError):
        dcd.wave_mean(t, v, VDD, 0.2e-9, 2)


@pytest.mark.parametrize("vdd, periods", [(0.0, 2), (-0.7, 2), (0.7, 0), (0.7, 1.5)])
def test_bad_arguments_fail(vdd, periods):
    t, v = clock(0.5)
    with pytest.raises(dcd.DcdError):
        dcd.wave_mean(t, v, vdd, 0.2e-9, periods)


# ---- the worst error

def test_worst_error_in_both_orders():
    a = {(1, 0.44): 0.493, (2, 0.56): 0.508}
    assert dcc.worst_error(a) == (pytest.approx(0.8), (2, 0.56))
    b = {(2, 0.56): 0.508, (1, 0.44): 0.493}
    assert dcc.worst_error(b) == (pytest.approx(0.8), (2, 0.56))
    c = {(1, 0.44): 0.491, (2, 0.56): 0.508}
    assert dcc.worst_error(c) == (pytest.approx(0.9), (1, 0.44))
    d = {(2, 0.56): 0.508, (1, 0.44): 0.491}
    assert dcc.worst_error(d) == (pytest.approx(0.9), (1, 0.44))


@pytest.mark.parametrize("bad", [{}, {1: float("nan")}, {1: 1.2}, {1: -0.1}, {1: None},
                                 {1: "0.5"}])
def test_worst_error_refuses_garbled_duties(bad):
    with pytest.raises(dcc.DccError):
        dcc.worst_error(bad)


# ---- the trim loop with stand-ins

class StandInDetector:
    """An ideal detector with an offset: threshold 0.5 + off (chop 0), 0.5 - off (chop 1)."""

    def __init__(self, corner, offsets, workdir, off=0.004, fail=False):
        self.off, self.fail = off, fail

    def thresholds(self):
        if self.fail:
            raise RuntimeError("stand-in: no threshold")
        return {0: 0.5 - self.off, 1: 0.5 + self.off}

    def decide_mean(self, mean, chop):
        d = int(mean > self.thresholds()[chop])
        return d, d ^ chop


def line(seed, din, code):
    """A stand-in corrector: duty = din + 0.0015 (code - 64) + a seed's offset."""
    return din + 0.0015 * (code - 64) + 0.002 * (seed - 2)


@pytest.fixture
def fake_runs(monkeypatch):
    calls = []

    def run_chains(corner, workdir, name, chains, copies):
        calls.append((name, len(chains)))
        out = {}
        for n, din, code, s in chains:
            d = line(s, din, code)
            out[n] = (d, d)
        return out, 0.1
    monkeypatch.setattr(dcc, "run_chains", run_chains)
    return calls


def test_trim_loop_follows_the_rule(tmp_path, fake_runs):
    res = dcc.trim_all("tt", str(tmp_path), seeds=(1, 2, 3), dins=(0.44, 0.5, 0.56),
                       detector=StandInDetector, jobs=2)
    for (s, din), r in res["runs"].items():
        # the same decisions through mirquad.trim: d = 1 when the mean is above the threshold
        want = trim.trim(lambda code, chop: int(line(s, din, code) >
                                                (0.5 - 0.004 if chop == 0 else 0.5 + 0.004)))
        assert (r["c0"], r["c1"], r["final"], r["fail"]) == \
            (want["c0"], want["c1"], want["final"], want["fail"])
        assert r["duty"] == pytest.approx(line(s, din, r["final"]))
        # the offset is cancelled to within the rounding: one LSB at most
        assert abs(r["duty"] - 0.5) <= 0.0015 + 1e-12
    # decks: seven steps and the final codes, each step split over two runs
    names = [n for n, _ in fake_runs]
    assert sum(1 for n in names if n.startswith("step0")) == 2
    assert any(n.startswith("final") for n in names)
    fig = dcc.figures(res, 1.0)
    assert fig["duty_err_pct"] == pytest.approx(
        max(abs(r["duty"] - 0.5) for r in res["runs"].values()) * 100)
    assert fig["seeds"] == 3 and fig["inputs"] == 3 and fig["trim_fail_count"] == 0


def test_a_corrector_out_of_range_raises_trim_fail(tmp_path, monkeypatch):
    def run_chains(corner, workdir, name, chains, copies):
        return {n: (din + 0.0005 * (code - 64),) * 2 for n, din, code, s in chains}, 0.0
    monkeypatch.setattr(dcc, "run_chains", run_chains)
    res = dcc.trim_all("tt", str(tmp_path), seeds=(1,), dins=(0.44,), detector=StandInDetector)
    r = res["runs"][(1, 0.44)]
    assert r["c0"] == 127 and r["c1"] == 127 and r["fail"] == 1
    assert dcc.figures(res, 0.0)["trim_fail_count"] == 1


def test_a_failed_run_fails_the_bench(tmp_path, monkeypatch):
    def run_chains(corner, workdir, name, chains, copies):
        raise dcc.DccError("ngspice stopped before the end of its deck (no sentinel)")
    monkeypatch.setattr(dcc, "run_chains", run_chains)
    with pytest.raises(dcc.DccError):
        dcc.trim_all("tt", str(tmp_path), seeds=(1,), dins=(0.5,), detector=StandInDetector)
    monkeypatch.setattr(dcc, "default_detector", StandInDetector)
    monkeypatch.setattr(dcc, "trim_all", lambda *a, **k: (_ for _ in ()).throw(
        dcc.DccError("no run")))
    assert dcc.main(["--corner", "tt", "--dir", str(tmp_path)]) == 1


def test_a_detector_without_thresholds_fails(tmp_path, fake_runs):
    def broken(corner, offsets, workdir):
        return StandInDetector(corner, offsets, workdir, fail=True)
    with pytest.raises(dcc.DccError):
        dcc.trim_all("tt", str(tmp_path), seeds=(1,), dins=(0.5,), detector=broken)


def test_a_detector_whose_dout_is_not_chopped_fails(tmp_path, fake_runs):
    class Wrong(StandInDetector):
        def decide_mean(self, mean, chop):
            d = int(mean > 0.5)
            return d, d
    with pytest.raises(dcc.DccError):
        dcc.trim_all("tt", str(tmp_path), seeds=(1,), dins=(0.5,), detector=Wrong)


def test_a_missing_or_garbled_rawfile_fails(tmp_path, monkeypatch):
    from mirquad import spice

    def no_raw(deck, workdir, name="deck", timeout=3600):
        return spice.SENTINEL
    monkeypatch.setattr(spice, "run", no_raw)
    copies = {1: ([], {"Xdcc": "dcc", "Xob": "outbuf"})}
    with pytest.raises(dcc.DccError):
        dcc.run_chains("tt", str(tmp_path), "c", [(0, 0.5, 64, 1)], copies)

    def garbled(deck, workdir, name="deck", timeout=3600):
        with open(os.path.join(workdir, name + ".raw"), "w") as f:
            f.write("Title: x\nNo. Variables: 2\nNo. Points: 5\nVariables:\n")
        return spice.SENTINEL
    monkeypatch.setattr(spice, "run", garbled)
    with pytest.raises(dcc.DccError):
        dcc.run_chains("tt", str(tmp_path), "c", [(0, 0.5, 64, 1)], copies)


def test_a_code_out_of_range_fails():
    with pytest.raises(dcc.DccError):
        dcc.chain_lines(0, 0.5, 128, "dcc", "outbuf")
    text = "\n".join(dcc.chain_lines(0, 0.5, 0b1000001, "dcc", "outbuf"))
    # t0 and t6 high, the rest low, in port order t0 .. t6
    assert "Xdcc0 in0 vdd 0 0 0 0 0 vdd ckd0 vdd 0 dcc" in text
