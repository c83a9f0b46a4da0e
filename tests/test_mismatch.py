"""mirquad.mismatch: seeded delvtrand draws, the copies that carry them, and the quadrature
phases of four clock outputs, on inputs with known answers; bad input raises."""
import os
import subprocess

import numpy as np
import pytest

from mirquad import mismatch as mm
from mirquad.mismatch import MismatchError

CELL = """* a cell
.subckt inv2 a y vdd vss
N1 y a vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07 $ pull-up
N2 y a vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07 delvtrand=0.5 $ pull-down
Cw y vss {cw*cscale}
.ends inv2
.subckt other a vss
N9 a a vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
.ends other
"""


def test_sigma_follows_the_limits_header():
    assert mm.sigma(1) == pytest.approx(0.030)
    assert mm.sigma(4) == pytest.approx(0.015)
    assert mm.sigma(9) == pytest.approx(0.010)
    for bad in (0, -2, 1.5):
        with pytest.raises(MismatchError):
            mm.sigma(bad)


def test_draws_are_deterministic_and_of_the_stated_sigma():
    assert mm.draw(3, "Xb090", "N1", 4) == mm.draw(3, "xb090", "n1", 4)
    assert mm.draw(3, "Xb090", "N1", 4) != mm.draw(4, "Xb090", "N1", 4)
    assert mm.draw(3, "Xb090", "N1", 4) != mm.draw(3, "Xb090", "N2", 4)
    d = np.array([mm.draw(1, "Xa", f"N{k}", 4) for k in range(4000)])
    assert np.std(d) == pytest.approx(0.015, rel=0.05)
    assert abs(np.mean(d)) < 0.001
    with pytest.raises(MismatchError):
        mm.draw(-1, "Xa", "N1", 4)


def test_with_offsets_marks_only_the_named_devices():
    lines = mm.subckt_text(CELL, "inv2")
    out = mm.with_offsets(lines, "inv2_m", {"N1": 0.012})
    assert out[0].startswith(".subckt inv2_m a y vdd vss")
    n1 = [x for x in out if x.startswith("N1 ")][0]
    n2 = [x for x in out if x.startswith("N2 ")][0]
    assert "delvtrand=0.012" in n1 and n1.endswith("$ pull-up")
    assert "asej=3.672e-15" in n1
    assert "delvtrand" not in n2     # its old value is removed, none given
    assert out[-1] == ".ends inv2"
    with pytest.raises(MismatchError):
        mm.with_offsets(lines, "x", {"N7": 0.01})


def test_seeded_draws_every_device_whatever_the_order():
    lines = mm.subckt_text(CELL, "inv2")
    out, offs = mm.seeded(lines, "inv2_s1", 1, "Xu1")
    assert set(offs) == {"N1", "N2"}
    assert sum("delvtrand=" in x for x in out) == 2
    swapped = [lines[0], lines[3], lines[2], lines[1], lines[4]]
    _, offs2 = mm.seeded(swapped, "inv2_s1", 1, "Xu1")
    assert offs2 == offs
    assert offs["N1"] == pytest.approx(mm.draw(1, "Xu1", "N1", 4))


def test_copies_name_one_subcircuit_an_instance():
    lines, names, offs = mm.copies(2, {"Xu1": "inv2", "Xu2": "inv2"}, text=CELL)
    assert names == {"Xu1": "inv2_s2_xu1", "Xu2": "inv2_s2_xu2"}
    assert offs["Xu1"]["N1"] != offs["Xu2"]["N1"]
    assert sum(x.startswith(".subckt") for x in lines) == 2
    with pytest.raises(MismatchError):
        mm.copies(2, {"Xu1": "nocell"}, text=CELL)


def test_devices_refuses_a_garbled_line():
    with pytest.raises(MismatchError):
        mm.devices([".subckt a b", "N1 a b c d nmos_slvt l=20n", ".ends"])
    with pytest.raises(MismatchError):
        mm.devices([".subckt a b", "N1 a b c d nmos_slvt l=20n nfin=2.5", ".ends"])
    with pytest.raises(MismatchError):
        mm.devices([".subckt a b", "Cx a b 1f", ".ends"])


def clocks(phases_deg, f=3e9, n=12, dt=0.05e-12):
    """Square clocks (0/0.7 V) of frequency f with the given phases in degrees, sampled every dt."""
    t = np.arange(0, n / f, dt)
    out = {}
    for name, ph in zip(mm.QUAD, phases_deg):
        x = np.mod(t * f - ph / 360.0, 1.0)
        out[name] = np.where(x < 0.5, 0.7, 0.0)
    return t, out


def test_quad_phases_known_answer():
    t, w = clocks([0.0, 92.0, 180.5, 269.0])
    q = mm.quad_phases(t, w, 0.35, 1e-9, 6)
    assert q["f"] == pytest.approx(3e9, rel=1e-4)
    assert q["ph90"] == pytest.approx(92.0, abs=0.02)
    assert q["ph180"] == pytest.approx(180.5, abs=0.02)
    assert q["ph270"] == pytest.approx(269.0, abs=0.02)
    assert q["pairs"] == pytest.approx([2.0, -1.5, -1.5, 1.0], abs=0.03)
    assert q["worst"] == pytest.approx(2.0, abs=0.03)


@pytest.mark.parametrize("ph, worst", [([0, 92, 181, 270], 2.0), ([0, 89, 181, 270], 2.0),
                                       ([0, 88, 179, 270], -2.0), ([0, 91, 178, 270], -3.0)])
def test_quad_phases_picks_the_largest_deviation_in_either_order(ph, worst):
    t, w = clocks(ph)
    q = mm.quad_phases(t, w, 0.35, 1e-9, 6)
    assert q["worst"] == pytest.approx(worst, abs=0.03)


def test_quad_phases_refuses_missing_edges():
    t, w = clocks([0.0, 90.0, 180.0, 270.0])
    w["ph90"] = np.zeros_like(t)
    with pytest.raises(MismatchError):
        mm.quad_phases(t, w, 0.35, 1e-9, 6)
    t, w = clocks([0.0, 90.0, 180.0, 270.0], n=4)
    with pytest.raises(MismatchError):
        mm.quad_phases(t, w, 0.35, 1e-9, 6)


def test_delvtrand_sign_in_these_models(tmp_path):
    """A positive delvtrand raises the drain current of NMOS and PMOS alike (lower |Vt|)."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = f"""delvtrand sign
.include {pdk}/asap7/models/ngspice/7nm_TT.pm
Vg g 0 0.35
Vgp gp 0 -0.35
N1 d1 g 0 0 nmos_slvt l=20n nfin=2
N2 d2 g 0 0 nmos_slvt l=20n nfin=2 delvtrand=0.03
N3 e1 gp 0 0 pmos_slvt l=20n nfin=2
N4 e2 gp 0 0 pmos_slvt l=20n nfin=2 delvtrand=0.03
V1 d1 0 0.2
V2 d2 0 0.2
V3 e1 0 -0.2
V4 e2 0 -0.2
.control
op
echo I $&i(V1) $&i(V2) $&i(V3) $&i(V4)
echo MIRQUAD_DECK_DONE
.endc
.end
"""
    (tmp_path / "d.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(
        f"set ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    p = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=60)
    line = [x for x in p.stdout.splitlines() if x.startswith("I ")]
    assert line, p.stdout + p.stderr
    i1, i2, i3, i4 = (abs(float(x)) for x in line[-1].split()[1:5])
    assert i2 > 1.2 * i1
    assert i4 > 1.2 * i3
