"""mirquad.ringnoise: the impulse sensitivity from edge shifts, the phase-noise sums, the loop's
high-pass and the jitter integral, each on a signal with a known answer; bad input raises."""
import math
import os
import re
import subprocess

import numpy as np
import pytest

from mirquad import raw, ringnoise as rn
from mirquad.ringnoise import NoiseError

T = 1 / 3e9


def trains(t_end, shifts=(), a0=0.1e-9):
    """Crossing trains of the sixteen taps' edges, period T, tap k's rise at a0 + k*T/8 and its
    fall half a period later; `shifts` is a list of (time, dt): every edge after `time` moves
    by dt more."""
    out = {}
    for j, tap in enumerate(rn.TAPS):
        for e, off in (("rise", 0.0), ("fall", 0.5)):
            base = a0 + (j / 8 + off) * T + T * np.arange(int(t_end / T) + 2)
            d = np.zeros_like(base)
            for ts, dt in shifts:
                d += np.where(base > ts, dt, 0.0)
            e_t = base + d
            out[(tap, e)] = e_t[e_t <= t_end]
    return out


def test_sensitivity_recovers_known_shifts_and_phases():
    free = (0.0, 6 * T)
    kicks = 6.5 * T + (1 + 1 / 8) * T * np.arange(8)
    dq = 1e-16
    dts = [0.4e-12, 0.1e-12, -0.2e-12, -0.5e-12, -0.1e-12, 0.2e-12, 0.3e-12, 0.0]
    cross = trains(kicks[-1] + 2 * T, shifts=list(zip(kicks + 0.05 * T, dts)))
    x, h, Tf = rn.sensitivity(cross, kicks, dq, free)
    assert Tf == pytest.approx(T, rel=1e-9)
    # a delay (dt > 0) is a negative sensitivity: h = -2 pi dt / (T dq)
    assert h == pytest.approx(-2 * math.pi * np.array(dts) / (T * dq), rel=1e-6, abs=1e6)
    before = np.concatenate([[0.0], np.cumsum(dts)[:-1]])
    want = np.mod((kicks - before - 0.1e-9) / T, 1.0)
    assert x == pytest.approx(want, abs=1e-9)


def test_sensitivity_refuses_bad_input():
    free = (0.0, 6 * T)
    kicks = 6.5 * T + T * np.arange(4)
    cross = trains(kicks[-1] + 2 * T)
    with pytest.raises(NoiseError):
        rn.sensitivity(cross, kicks, 0.0, free)
    with pytest.raises(NoiseError):
        rn.sensitivity(cross, [3 * T, 7 * T], 1e-16, free)   # a kick inside the free window
    with pytest.raises(NoiseError):
        rn.sensitivity(cross, kicks[::-1], 1e-16, free)
    short = {k: v[v < 2 * T] for k, v in cross.items()}
    with pytest.raises(NoiseError):
        rn.sensitivity(short, kicks, 1e-16, free)


def test_fit_free_refuses_an_unsettled_ring():
    cross = trains(8 * T)
    drift = {k: v + 1e-3 * (v / T) ** 2 * T for k, v in cross.items()}   # a chirp
    with pytest.raises(NoiseError, match="settled"):
        rn.fit_free(drift, 0.0, 8 * T)
    Tf, _ = rn.fit_free(cross, 0.0, 8 * T)
    assert Tf == pytest.approx(T, rel=1e-9)


def test_periodic_interp_wraps_around():
    x = [0.1, 0.5, 0.9]
    y = [1.0, 3.0, 2.0]
    assert rn.periodic_interp(x, y, [0.0])[0] == pytest.approx(1.5)   # between 0.9 and 1.1
    assert rn.periodic_interp(x, y, [0.3, 0.7])[0] == pytest.approx(2.0)
    assert rn.periodic_interp(x, y, [0.7])[0] == pytest.approx(2.5)
    with pytest.raises(NoiseError):
        rn.periodic_interp([0.1], [1.0], [0.2])


def test_sphi_parts_known_answers():
    f = np.array([1e4, 1e6])
    m = 8
    h0 = 2e13
    s_white = 1e-23
    k_fl = 1e-17
    h = np.full(m, h0)
    white = np.full((m, f.size), s_white)
    flick = np.full((1, m, f.size), k_fl / f)
    s_w, s_fl = rn.sphi_parts(f, h, white, flick)
    w = 4 * math.pi ** 2 * f ** 2
    assert s_w == pytest.approx(8 * h0 ** 2 * s_white / w, rel=1e-12)
    assert s_fl == pytest.approx(8 * h0 ** 2 * (k_fl / f) / w, rel=1e-12)
    # a sensitivity of zero mean upconverts no 1/f noise; white noise still folds through h^2
    hs = np.where(np.arange(m) < m // 2, h0, -h0)
    s_w2, s_fl2 = rn.sphi_parts(f, hs, white, flick)
    assert s_w2 == pytest.approx(s_w, rel=1e-12)
    assert np.all(s_fl2 < 1e-12 * s_fl)
    # two uncorrelated devices add in power, not in amplitude
    s_w3, s_fl3 = rn.sphi_parts(f, h, white, np.concatenate([flick, flick]))
    assert s_fl3 == pytest.approx(2 * s_fl, rel=1e-12)


def test_sphi_parts_refuses_bad_shapes_and_negatives():
    f = np.array([1e4, 1e6])
    with pytest.raises(NoiseError):
        rn.sphi_parts(f, np.ones(4), np.ones((3, 2)), np.ones((1, 4, 2)))
    with pytest.raises(NoiseError):
        rn.sphi_parts(f, np.ones(4), -np.ones((4, 2)), np.ones((1, 4, 2)))


def test_loop_highpass_shape():
    # at fc |G| = 1 and the phase margin is 180 - 180 + atan(fc/fz) - atan(fc/fp) - atan(fc/fp3)
    p = rn.LOOP
    pm = (math.atan(p["fc"] / p["fz"]) - math.atan(p["fc"] / p["fp"]) -
          math.atan(p["fc"] / p["fp3"]))
    want = 1 / abs(1 + complex(math.cos(pm - math.pi), math.sin(pm - math.pi))) ** 2
    assert rn.loop_highpass(p["fc"]) == pytest.approx(want, rel=1e-9)
    assert rn.loop_highpass(1e10) == pytest.approx(1.0, abs=1e-3)
    # type 2: the high-pass falls as f^4 far below the zero
    r = rn.loop_highpass(1e3) / rn.loop_highpass(1e4)
    assert r == pytest.approx(1e-4, rel=0.05)
    with pytest.raises(NoiseError):
        rn.loop_highpass(1e6, fc=0.5e6)


def test_jitter_of_a_known_spectrum():
    f0 = 3e9
    a = 1e3          # S_phi = a / f^2: int from f1 to f2 = a (1/f1 - 1/f2)
    f = np.logspace(3, 9, 25)
    s = a / f ** 2
    want = math.sqrt(a * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * f0)
    assert rn.jitter(f, s, f0) == pytest.approx(want, rel=1e-4)
    assert rn.jitter(f, s, f0, weight=lambda x: 0.25 * np.ones_like(x)) == \
        pytest.approx(want / 2, rel=1e-4)
    assert rn.jitter(f, s, 2 * f0) == pytest.approx(want / 2, rel=1e-9)


@pytest.mark.parametrize("bad", ["span", "negative", "order", "f0"])
def test_jitter_refuses_bad_input(bad):
    f = np.logspace(4, 8, 9)
    s = 1e-10 * np.ones(9)
    f0 = 3e9
    if bad == "span":
        f = np.logspace(5, 8, 9)
    elif bad == "negative":
        s[3] = -1.0
    elif bad == "order":
        f = f[::-1]
    else:
        f0 = 0.0
    with pytest.raises(NoiseError):
        rn.jitter(f, s, f0)


def test_device_densities_split_and_refuse():
    f = np.array([1e4, 1e5])
    vecs = {"frequency": f, "onoise_n.x.n1": np.array([5.0, 3.0]),
            "onoise_n.x.n1_1overf": np.array([4.0, 1.0]),
            "onoise_n.x.n1_id": np.array([3.0, 2.8]), "onoise_spectrum": np.array([5.0, 3.0])}
    ff, d = rn.device_densities(vecs)
    assert list(d) == ["n.x.n1"]
    w, fl = d["n.x.n1"]
    assert w == pytest.approx([9.0, 8.0])
    assert fl == pytest.approx([16.0, 1.0])
    with pytest.raises(NoiseError):
        rn.device_densities({"frequency": f, "onoise_spectrum": f})
    with pytest.raises(NoiseError):
        rn.device_densities({"onoise_n1": f, "onoise_n1_1overf": f})


def test_group_lines_refuses_a_bad_band_or_vreg():
    with pytest.raises(NoiseError):
        rn.group_lines(8, 0.4)
    with pytest.raises(NoiseError):
        rn.group_lines(3, 1.5)
    with pytest.raises(NoiseError):
        rn.group_lines(3, 0.4, loads="none")
    lines = rn.group_lines(5, 0.4)
    assert "Vb0 b0_s 0 {1*vdd}" in lines and "Vb2 b2_s 0 {1*vdd}" in lines
    assert "Vb1 b1_s 0 {0*vdd}" in lines


def test_bias_point_noise_of_a_real_device(tmp_path):
    """One NMOS held at a bias point like a ring tap: ngspice's per-device vectors name the
    device and its 1/f part, and the 1/f part falls tenfold a decade."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = f"""bias-point noise
.include {pdk}/asap7/models/ngspice/7nm_TT.pm
Vg g 0 0.4
Vt_a0 d 0 dc 0.2
N1 d g 0 0 nmos_slvt l=20n nfin=4
Hsense nout 0 Vt_a0 1
Vin nin 0 dc 0 ac 1
Rin nin 0 1k
.control
set filetype=binary
noise v(nout) vin dec 1 1e4 1e8 1
setplot noise1
write noise_0.raw all
echo MIRQUAD_DECK_DONE
.endc
.end
"""
    (tmp_path / "n.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(
        f"set ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    p = subprocess.run(["ngspice", "-b", "n.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=60)
    assert "MIRQUAD_DECK_DONE" in p.stdout, p.stdout + p.stderr
    f, d = rn.device_densities(raw.read(tmp_path / "noise_0.raw"))
    assert sorted(d) == ["n1", "rin"]
    assert np.all(d["rin"][0] == 0) and np.all(d["rin"][1] == 0)   # not on the output
    w, fl = d["n1"]
    assert fl[0] / fl[1] == pytest.approx(10.0, rel=0.05)
    assert np.all(w > 0)
    assert fl[0] > w[0]   # at 10 kHz the 1/f part leads


def test_group_places_the_quadrature_buffers_and_their_bias():
    lines = rn.group_lines(3, 0.4)
    bufs = {ln.split()[0]: ln.split() for ln in lines if re.match(r"Xb\d{3} ", ln)}
    assert sorted(bufs) == ["Xb000", "Xb045", "Xb090", "Xb135", "Xb180", "Xb225", "Xb270",
                            "Xb315"]
    for name, t in bufs.items():
        # inp inn en ibias out vdd vss cell: every buffer on en and the bias cell's line
        assert t[3:5] == ["en", "ibuf"] and t[6:8] == ["vddb", "0"], t
        want = "phbufq" if name in ("Xb000", "Xb090", "Xb180", "Xb270") else "phbuf"
        assert t[-1] == want, t
    assert bufs["Xb090"][1:3] == ["a2", "a2b"] and bufs["Xb270"][1:3] == ["a2b", "a2"]
    assert "Vibuf ibuf 0 dc {ibuf_op}" in lines
    assert "Ven en 0 {vdd}" in lines
    # a mismatch copy given for one buffer replaces that buffer's cell alone
    one = rn.group_lines(3, 0.4, phbuf={"Xb090": "phbufq_s1_xb090"})
    assert [ln for ln in one if ln.startswith("Xb090 ")][0].endswith(" phbufq_s1_xb090")
    assert [ln for ln in one if ln.startswith("Xb000 ")][0].endswith(" phbufq")
    assert rn.buffer_cell("Xb045") == "phbuf" and rn.buffer_cell("Xb180") == "phbufq"
