"""mirquad.quad: the quadrature bench's measurements (settled phases, the seed loop's figures,
the systematic error), its operating point and vreg correction, and the decks' start from a
state, on inputs with known answers; garbled input fails."""
import json
import math
import os

import numpy as np
import pytest

from mirquad import mismatch, quad
from mirquad.quad import QuadError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def clocks(phases, f=3e9, n=12, dt=0.25e-12, later=None):
    """Sine clocks (0 to 0.7 V, rising through 0.35 V at phase 0) of frequency f with the given
    phases in degrees; `later` = (t, phases) switches to other phases from time t on."""
    t = np.arange(0, n / f, dt)
    out = {}
    for k, name in enumerate(mismatch.QUAD):
        ph = np.full_like(t, phases[k])
        if later:
            ph[t >= later[0]] = later[1][k]
        out[name] = 0.35 + 0.35 * np.sin(2 * np.pi * (t * f - ph / 360.0))
    return t, out


# ---------------------------------------------------------------- settled_phases
def test_settled_phases_known_skews():
    t, w = clocks([0.0, 92.0, 180.5, 269.0])
    q = quad.settled_phases(t, w, 0.35, 1e-9, 4)
    assert q["f"] == pytest.approx(3e9, rel=1e-4)
    assert q["pairs"] == pytest.approx([2.0, -1.5, -1.5, 1.0], abs=0.03)
    assert q["drift"] < 0.03
    assert q["edge0"] == pytest.approx(1e-9, abs=1 / 3e9)


def test_a_swapped_skew_gives_the_other_sign():
    """ph90 early by 2 degrees, then late by 2: the first two pairs swap sign."""
    t, w = clocks([0.0, 88.0, 180.0, 270.0])
    early = quad.settled_phases(t, w, 0.35, 1e-9, 4)["pairs"]
    t, w = clocks([0.0, 92.0, 180.0, 270.0])
    late = quad.settled_phases(t, w, 0.35, 1e-9, 4)["pairs"]
    assert early == pytest.approx([-2.0, 2.0, 0.0, 0.0], abs=0.03)
    assert late == pytest.approx([2.0, -2.0, 0.0, 0.0], abs=0.03)
    # ph180 and ph270 swapped: ph180 reads 270 and ph270 180 degrees
    t, w = clocks([0.0, 90.0, 180.0, 270.0])
    w["ph180"], w["ph270"] = w["ph270"], w["ph180"]
    assert quad.settled_phases(t, w, 0.35, 1e-9, 4)["pairs"] == \
        pytest.approx([0.0, 90.0, -180.0, 90.0], abs=0.03)


def test_settled_phases_sees_a_run_that_moves():
    """ph90 late by 1 degree more from the window's third period on: the halves (periods 0-1
    and 2-3 from ph0's edge at 1 ns) differ by 1 degree."""
    f = 3e9
    t, w = clocks([0.0, 90.0, 180.0, 270.0], f=f,
                  later=(1e-9 + 1.5 / f, [0.0, 91.0, 180.0, 270.0]))
    q = quad.settled_phases(t, w, 0.35, 0.9e-9, 4)
    assert q["drift"] == pytest.approx(1.0, abs=0.05)
    assert q["pairs"][0] == pytest.approx(0.5, abs=0.03)
    with pytest.raises(QuadError):
        quad.check_drift("test", q)
    t, w = clocks([0.0, 90.0, 180.0, 270.0], f=f)
    quad.check_drift("test", quad.settled_phases(t, w, 0.35, 0.9e-9, 4))


def test_settled_phases_refuses_bad_input():
    t, w = clocks([0.0, 90.0, 180.0, 270.0])
    for n in (2, 3, 5):
        with pytest.raises(QuadError):
            quad.settled_phases(t, w, 0.35, 1e-9, n)
    flat = dict(w, ph90=np.zeros_like(t))
    with pytest.raises(QuadError):
        quad.settled_phases(t, flat, 0.35, 1e-9, 4)
    short = {k: v for k, v in w.items() if k != "ph270"}
    with pytest.raises(QuadError):
        quad.settled_phases(t, short, 0.35, 1e-9, 4)
    with pytest.raises(QuadError):          # too few periods after t0
        quad.settled_phases(t, w, 0.35, 3e-9, 4)
    bad = dict(w, ph0=w["ph0"].copy())
    bad["ph0"][len(t) // 2] = np.nan
    with pytest.raises(QuadError):
        quad.settled_phases(t, bad, 0.35, 1e-9, 4)


# ---------------------------------------------------------------- figures
def test_seed_figures_known_answer():
    r = {1: [0.5, -0.5, 0.0, 0.0], 2: [-1.2, 0.2, 0.5, 0.5], 3: [0.1, 0.3, -0.2, -0.2]}
    f = quad.seed_figures(r)
    assert f["err_deg"] == pytest.approx(1.2)
    assert f["worst_seed"] == 2 and f["worst_pair"] == 0
    assert f["worst_signed_deg"] == pytest.approx(-1.2)
    vals = [x for v in r.values() for x in v]
    assert f["sigma_deg"] == pytest.approx(math.sqrt(sum(x * x for x in vals) / 12))
    # rms around 0, not around the mean: one seed of equal pairs is not a zero sigma
    assert quad.seed_figures({4: [1.0, -1.0, 1.0, -1.0]})["sigma_deg"] == pytest.approx(1.0)


@pytest.mark.parametrize("a, b, seed, pair, signed", [
    ([1.5, -1.5, 0, 0], [0, 0, -1.0, 1.0], 1, 0, 1.5),
    ([0, 0, -1.0, 1.0], [1.5, -1.5, 0, 0], 2, 0, 1.5),
    ([0.2, -0.2, 0, 0], [0, 0, -1.7, 1.7], 2, 2, -1.7),
    ([0, 0, 1.7, -1.7], [0.2, -0.2, 0, 0], 1, 2, 1.7),
    ([0, 0.3, -2.0, 1.7], [0.9, -0.9, 0, 0], 1, 2, -2.0),
    ([0.9, -0.9, 0, 0], [0, 0.3, -2.0, 1.7], 2, 2, -2.0)])
def test_seed_figures_picks_the_worst_in_either_order(a, b, seed, pair, signed):
    f = quad.seed_figures({1: a, 2: b})
    assert (f["worst_seed"], f["worst_pair"]) == (seed, pair)
    assert f["worst_signed_deg"] == pytest.approx(signed)
    assert f["err_deg"] == pytest.approx(abs(signed))


@pytest.mark.parametrize("bad", [{}, None, [0.1, -0.1, 0, 0], {1: [0.1, -0.1, 0]},
                                 {1: [0.1, -0.1, 0, float("nan")]}, {1: "0.1 -0.1 0 0"},
                                 {1: [0.1, -0.1, 0, None]}, {1: [0.5, 0.5, 0.5, 0.5]},
                                 {"1": [0.1, -0.1, 0, 0]}, {True: [0.1, -0.1, 0, 0]}])
def test_seed_figures_refuses_garbled_results(bad):
    with pytest.raises(QuadError):
        quad.seed_figures(bad)


def test_sys_error_is_the_largest_magnitude():
    assert quad.sys_error([0.1, -0.3, 0.15, 0.05]) == pytest.approx(0.3)
    assert quad.sys_error([-0.3, 0.1, 0.15, 0.05]) == pytest.approx(0.3)
    assert quad.sys_error([0.05, 0.15, 0.1, -0.3]) == pytest.approx(0.3)
    with pytest.raises(QuadError):
        quad.sys_error([0.1, 0.2, 0.3])
    with pytest.raises(QuadError):
        quad.sys_error([0.1, 0.2, float("inf"), 0.0])


def test_frequency_bounds():
    quad.check_f("x", 3.0e9 * 1.0049)
    quad.check_f("x", 3.0e9 * 0.9951)
    for f in (3.0e9 * 1.0051, 3.0e9 * 0.9949, float("nan")):
        with pytest.raises(QuadError):
            quad.check_f("x", f)


# ---------------------------------------------------------------- operating point
def test_corrected_vreg_moves_the_right_way():
    assert quad.corrected_vreg(0.40, 2.97e9, 10e9) == pytest.approx(0.403)
    assert quad.corrected_vreg(0.40, 3.03e9, 10e9) == pytest.approx(0.397)
    assert quad.corrected_vreg(0.40, 3.0e9, 10e9) == pytest.approx(0.40)
    for f, s in ((3e9, 0.0), (3e9, -1e9), (float("nan"), 1e10), (0.0, 1e10)):
        with pytest.raises(QuadError):
            quad.corrected_vreg(0.40, f, s)


def test_fit_point_reads_the_committed_curve():
    from mirquad import model
    band, vreg, slope = quad.fit_point("tt")
    with open(os.path.join(ROOT, "fits", "tt.json")) as f:
        d = json.load(f)
    assert band == d["ring"]["band"]
    c = model.Curve(d["ring"]["curves"][str(band)])
    assert c(vreg)[0] == pytest.approx(3.0e9, rel=1e-9)
    assert slope == pytest.approx(c(vreg)[1])
    assert 0.3 < vreg < 0.5 and 1e9 < slope < 1e11


def test_fit_point_refuses_a_wrong_or_garbled_fit(tmp_path):
    with open(os.path.join(ROOT, "fits", "tt.json")) as f:
        good = json.load(f)
    p = tmp_path / "fit.json"
    with pytest.raises(QuadError):          # another corner's fit
        p.write_text(json.dumps(good))
        quad.fit_point("ss_hot", str(p))
    with pytest.raises(QuadError):          # missing
        quad.fit_point("tt", str(tmp_path / "none.json"))
    bad = json.loads(json.dumps(good))
    bad.pop("comment")
    p.write_text(json.dumps(bad))
    with pytest.raises(QuadError):          # not marked as generated
        quad.fit_point("tt", str(p))
    for change in ({"band": 9}, {"band": "3"}, {"curves": {}}):
        bad = json.loads(json.dumps(good))
        bad["ring"].update(change)
        p.write_text(json.dumps(bad))
        with pytest.raises(QuadError):
            quad.fit_point("tt", str(p))
    bad = json.loads(json.dumps(good))
    b = str(bad["ring"]["band"])
    bad["ring"]["curves"][b] = bad["ring"]["curves"][b][::-1]    # unsorted
    p.write_text(json.dumps(bad))
    with pytest.raises(QuadError):
        quad.fit_point("tt", str(p))
    bad = json.loads(json.dumps(good))
    bad["ring"]["curves"][b] = [[0.30, 1.0e9], [0.31, 1.1e9]]     # never reaches 3.0 GHz
    p.write_text(json.dumps(bad))
    with pytest.raises(QuadError):
        quad.fit_point("tt", str(p))


# ---------------------------------------------------------------- decks from a state
def test_state_at_interpolates_every_node_but_internal_ones():
    t = np.array([0.0, 1e-12, 2e-12])
    data = {"time": t, "i(vdd)": np.zeros(3), "v(xring.n1#dbody)": np.ones(3)}
    for k in range(60):
        data[f"v(n{k})"] = np.array([0.0, 0.1 * k, 0.2 * k])
    lines = quad.state_at(data, 1.5e-12)
    assert lines[0].startswith(".ic ") and all(x.startswith("+ ") for x in lines[1:])
    assert len(lines) == 60
    assert "v(n10)=1.5" in " ".join(lines)
    assert "#" not in " ".join(lines) and "i(vdd)" not in " ".join(lines)
    with pytest.raises(QuadError):
        quad.state_at(data, 3e-12)
    few = {k: v for k, v in list(data.items())[:10]}
    with pytest.raises(QuadError):
        quad.state_at(few, 1e-12)


def test_steady_sources_replace_the_ramps_once():
    from mirquad import ringnoise
    lines = ringnoise.group_lines(3, 0.407)
    out = quad.steady(lines, 0.407)
    assert "Vdd vdd 0 {vdd}" in out and "Vddb vddb 0 {vdd}" in out
    assert "Vreg vreg 0 0.407" in out and "Vrst rst_s 0 0" in out
    assert not any("pwl" in x for x in out)
    assert len(out) == len(lines)
    with pytest.raises(QuadError):
        quad.steady([x for x in lines if not x.startswith("Vrst")], 0.407)
    with pytest.raises(QuadError):
        quad.steady(lines + [lines[0]], 0.407)


def test_a_seed_deck_carries_its_copies_and_the_state():
    ic = [".ic v(a0)=0.3", "+ v(a0b)=0.1"]
    body = quad.deck_body(3, 0.407, 2e-9, 1.6e-12, "s.raw", seed=5, ic=ic)
    assert ".subckt ring_s5_xring" in body
    subs = [x.split()[1] for x in body.splitlines() if x.startswith(".subckt phbuf")]
    # the quadrature outputs' buffers are phbufq (R24), the others phbuf, one copy each
    assert sorted(subs) == sorted([f"phbufq_s5_xb{k}" for k in ("000", "090", "180", "270")] +
                                  [f"phbuf_s5_xb{k}" for k in ("045", "135", "225", "315")])
    assert " ring_s5_xring" in body and "phbufq_s5_xb270" in body and "phbuf_s5_xb315" in body
    assert ".ic v(a0)=0.3" in body and "Vrst rst_s 0 0" in body and "pwl" not in body
    assert body.rstrip().endswith(".endc") and "echo MIRQUAD_DECK_DONE" in body
    nom = quad.deck_body(3, 0.407, 2e-9, 1.6e-12, "n.raw", tstart=1e-9, write_all=True)
    assert "delvtrand" not in nom and "write n.raw all" in nom and ".ic" not in nom
    assert "tran 1.6e-12 2e-09 1e-09 1.6e-12" in nom


def test_a_draw_on_one_cell_leaves_the_other_nominal():
    ring = quad.deck_body(3, 0.407, 2e-9, 1.6e-12, "s.raw", seed=5, cells=("ring",))
    assert ".subckt ring_s5_xring" in ring and "phbuf_s5_" not in ring
    buf = quad.deck_body(3, 0.407, 2e-9, 1.6e-12, "s.raw", seed=5, cells=("phbuf",))
    assert "ring_s5_xring" not in buf
    assert sum(x.startswith((".subckt phbuf_s5_", ".subckt phbufq_s5_"))
               for x in buf.splitlines()) == 8
    for bad in ((), ("ring", "dcc"), ("nokit",)):
        with pytest.raises(QuadError):
            quad.deck_body(3, 0.407, 2e-9, 1.6e-12, "s.raw", seed=5, cells=bad)


def test_an_unknown_corner_fails():
    with pytest.raises(QuadError):
        quad.fit_point("nokit")


def test_the_bench_exits_non_zero_when_it_cannot_run(tmp_path):
    import subprocess
    import sys
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "quad.py"), "--corner",
                        "nokit", "--dir", str(tmp_path)], capture_output=True, text=True,
                       timeout=60)
    assert p.returncode != 0
    assert "quad:" in p.stderr and "wall_s" not in p.stdout
