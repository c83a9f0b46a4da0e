"""mirquad.dcd: the clock's mean and duty from a waveform, the threshold from its measured parts,
the decision in both chop states, and failures on missing or garbled ngspice output."""
import os

import numpy as np
import pytest

from mirquad import dcd, spice
from mirquad.dcd import DcdError

T = 1.0 / 3.0e9
VDD = 0.7


def clock(duty, periods=8, edge=20e-12, start_high=False, t_shift=0.0, dt=0.5e-12):
    """A trapezoid clock of period T: rising ramp centred at k*T + t_shift, falling ramp
    centred duty*T later; both ramps `edge` long, 0 to VDD."""
    t = np.arange(0.0, periods * T, dt)
    ph = ((t - t_shift) / T) % 1.0 * T
    v = np.zeros_like(t)
    up = np.clip((ph + edge / 2) / edge, 0, 1)
    down = np.clip((ph - duty * T + edge / 2) / edge, 0, 1)
    v = VDD * (up - down)
    # the wrap: the ramp up centred at T (ph near T) starts before the period ends
    v = np.where(ph > T - edge / 2, VDD * (ph - (T - edge / 2)) / edge, v)
    if start_high:
        v = VDD - v
    return t, v


@pytest.mark.parametrize("duty", [0.30, 0.50, 0.56])
def test_wave_mean_known_duty(duty):
    t, v = clock(duty)
    mean, d = dcd.wave_mean(t, v, VDD, 0.5 * T, 5)
    assert d == pytest.approx(duty, abs=2e-4)
    # symmetric linear edges centred on the VDD/2 crossings: the mean is the duty
    assert mean == pytest.approx(duty, abs=2e-4)


def test_wave_mean_swapped_edges_and_inverted_clock():
    t, v = clock(0.30)
    m, d = dcd.wave_mean(t, VDD - v, VDD, 0.5 * T, 5)
    assert d == pytest.approx(0.70, abs=2e-4)
    assert m == pytest.approx(0.70, abs=2e-4)


def test_wave_mean_separates_mean_from_duty():
    """High time at two levels: VDD for the first half, 0.75 VDD for the second."""
    duty = 0.4
    t, v = clock(duty, edge=2e-12, dt=0.1e-12)
    ph = (t / T) % 1.0
    sag = (ph > duty / 2) & (ph < duty - 0.01)
    v = np.where(sag, 0.75 * VDD, v)
    mean, d = dcd.wave_mean(t, v, VDD, 0.2 * T, 5)
    assert d == pytest.approx(0.4, abs=3e-4)
    expect = (duty / 2 + 0.75 * (duty / 2 - 0.01) + 0.01) / 1.0
    assert mean == pytest.approx(expect, abs=3e-4)


def test_wave_mean_scales_with_vdd_and_starts_at_a_rising_edge():
    t, v = clock(0.45, start_high=False, t_shift=0.25 * T)
    m1, d1 = dcd.wave_mean(t, v, VDD, 0.0, 5)
    m2, d2 = dcd.wave_mean(t, 2 * v, 2 * VDD, 0.0, 5)
    assert m1 == pytest.approx(m2, abs=1e-9) and d1 == pytest.approx(d2, abs=1e-9)
    assert m1 == pytest.approx(0.45, abs=2e-4)
    # a window that opens mid-period, while the clock is high, still counts whole periods
    m3, d3 = dcd.wave_mean(t, v, VDD, 0.3 * T, 5)
    assert d3 == pytest.approx(0.45, abs=2e-4)


def test_wave_mean_refuses_bad_waveforms():
    t, v = clock(0.5, periods=4)
    with pytest.raises(DcdError):
        dcd.wave_mean(t, v, VDD, 0.0, 10)            # not enough periods
    with pytest.raises(DcdError):
        dcd.wave_mean(t, np.full_like(t, 0.2), VDD, 0.0, 2)   # never crosses
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(DcdError):
        dcd.wave_mean(t, bad, VDD, 0.0, 2)
    with pytest.raises(DcdError):
        dcd.wave_mean(t[::-1], v, VDD, 0.0, 2)
    with pytest.raises(DcdError):
        dcd.wave_mean(t, v[:-1], VDD, 0.0, 2)
    with pytest.raises(DcdError):
        dcd.wave_mean(t, v, VDD, 0.0, 0)
    with pytest.raises(DcdError):
        dcd.wave_mean(t, v, 0.0, 0.0, 2)


def detector_with(th):
    det = dcd.Detector("tt")
    det._thresholds = dict(th)
    return det


@pytest.mark.parametrize("th", [{0: 0.49, 1: 0.51}, {0: 0.51, 1: 0.49}])
def test_decide_mean_in_both_orders(th):
    det = detector_with(th)
    for chop in (0, 1):
        d, dout = det.decide_mean(0.50, chop)
        assert d == int(0.50 > th[chop])
        assert dout == d ^ chop
    # far above and below both thresholds: the de-chopped decision follows the mean, dout flips
    assert det.decide_mean(0.60, 0) == (1, 1) and det.decide_mean(0.60, 1) == (1, 0)
    assert det.decide_mean(0.40, 0) == (0, 0) and det.decide_mean(0.40, 1) == (0, 1)
    for bad in ((0.5, 2), (float("nan"), 0), (1.5, 0), ("x", 1)):
        with pytest.raises(DcdError):
            det.decide_mean(*bad)


def test_threshold_from_its_parts(monkeypatch):
    """m_c = m50 + (V_th - dM_c) / (S_c * VDD), with S_c from the two probe duties."""
    vdd = spice.corner_values("tt")["vdd"]
    # probe: {chop: (ck mean / VDD, dM (V), mean(ma), mean(mb))}; slope +2 and -2
    probes = {0.50: {0: (0.500, 0.004, 0.352, 0.348), 1: (0.500, -0.002, 0.349, 0.351)},
              0.53: {0: (0.530, 0.004 + 2 * 0.03 * vdd, 0, 0),
                     1: (0.530, -0.002 - 2 * 0.03 * vdd, 0, 0)}}
    monkeypatch.setattr(dcd.Detector, "_probe", lambda self, d: (probes[d], 0.0))
    monkeypatch.setattr(dcd.Detector, "comparator_threshold", lambda self: (0.001, 0.0))
    th = dcd.Detector("tt").thresholds()
    assert th[0] == pytest.approx(0.5 + (0.001 - 0.004) / (2 * vdd), abs=1e-9)
    assert th[1] == pytest.approx(0.5 + (0.001 + 0.002) / (-2 * vdd), abs=1e-9)
    assert th[0] < 0.5 < th[0] + 0.01 and th[1] < 0.5


def test_threshold_refuses_a_wrong_slope(monkeypatch):
    probes = {0.50: {0: (0.5, 0.0, 0, 0), 1: (0.5, 0.0, 0, 0)},
              0.53: {0: (0.53, -0.04, 0, 0), 1: (0.53, 0.04, 0, 0)}}   # signs swapped
    monkeypatch.setattr(dcd.Detector, "_probe", lambda self, d: (probes[d], 0.0))
    monkeypatch.setattr(dcd.Detector, "comparator_threshold", lambda self: (0.0, 0.0))
    with pytest.raises(DcdError):
        dcd.Detector("tt").thresholds()


def test_missing_or_garbled_ngspice_output(monkeypatch, tmp_path):
    if not os.path.isfile(dcd.kit.KIT):
        pytest.fail("the kit's cell netlist is missing")
    det = dcd.Detector("tt", workdir=str(tmp_path))

    def no_sentinel(deck, workdir, name="deck", timeout=0):
        os.makedirs(workdir, exist_ok=True)
        spice.check_output("ngspice stopped early\n")

    monkeypatch.setattr(spice, "run", no_sentinel)
    with pytest.raises(DcdError):
        det.chain(0.5, 64)

    def garbled(deck, workdir, name="deck", timeout=0):
        with open(os.path.join(workdir, "run.raw"), "wb") as f:
            f.write(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n0 time\n"
                    b"Binary:\n\x00\x01")
        return spice.SENTINEL

    monkeypatch.setattr(spice, "run", garbled)
    with pytest.raises(DcdError):
        det.chain(0.5, 64)

    def no_raw(deck, workdir, name="deck", timeout=0):
        return spice.SENTINEL

    monkeypatch.setattr(spice, "run", no_raw)
    with pytest.raises(DcdError):
        det.chain(0.5, 64)
    with pytest.raises(DcdError):
        det.thresholds()


def test_refuses_bad_arguments():
    with pytest.raises(DcdError):
        dcd.Detector("nokit")
    with pytest.raises(DcdError):
        dcd.Detector("tt", offsets={"Xring": {"N1": 0.01}})
    with pytest.raises(DcdError):
        dcd.Detector("tt", offsets={"Xdcd": {"Nnotthere": 0.01}})
    det = detector_with({0: 0.5, 1: 0.5})
    with pytest.raises(DcdError):
        det.chain(0.5, 128)
    with pytest.raises(DcdError):
        det.chain(0.9, 64)


def test_comparator_decides_both_ways_on_transistors(tmp_path):
    """Two short runs of the detector at tt: 16 mV either way decides each way."""
    det = dcd.Detector("tt", workdir=str(tmp_path))
    d_hi, e_hi, _ = det._fires(0.016)
    d_lo, e_lo, _ = det._fires(-0.016)
    assert (d_hi, d_lo) == (1, 0)
    assert e_hi == pytest.approx(0.016, abs=0.001) and e_lo == pytest.approx(-0.016, abs=0.001)


def test_power_refuses_a_missing_rawfile(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, workdir, name="deck", timeout=0:
                        spice.SENTINEL)
    with pytest.raises(DcdError):
        dcd.power_uw("tt", workdir=str(tmp_path))


def test_the_cell_has_its_enable_in_series_with_the_tail():
    """dcd's ports (the architecture's table with en, the top level's, after chop), the enable
    switch between the tail resistor and vss, and the top level's instance on its en (R23)."""
    from mirquad import fit
    sub = fit.cell("dcd")
    assert sub["ports"] == ["ck", "clk", "chop", "en", "dout", "vdd", "vss"]
    tail = [t for t in sub["lines"] if t[0] == "rt"]
    assert len(tail) == 1
    foot = tail[0][2] if tail[0][1] == "pt" else tail[0][1]
    assert foot not in ("vss", "pt")
    sw = [(n, nodes) for n, nodes, _ in fit.devices(sub) if nodes[1] == "en"]
    assert len(sw) == 1, sw
    n, (d, g, s, b) = sw[0]
    assert {d, s} == {foot, "vss"} and b == "vss" and n.startswith("n")
    top = fit.cell("mirquad")
    inst = [t for t in top["lines"] if t[0] == "xdcd"]
    assert len(inst) == 1 and inst[0][-1] == "dcd"
    pins = dict(zip(sub["ports"], inst[0][1:-1]))
    assert pins["en"] == "en" and "en" in top["ports"]
