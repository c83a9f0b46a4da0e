"""The bootstrapped gate's measurements (mirquad.gate): netlist reading, bodies, terminal-pair and
junction figures, Ron and its window statistics, with known answers, both orders wherever a worst
is picked, and garbled or missing input, which must raise."""
import math

import numpy as np
import pytest

from mirquad import gate

CELL = """* a test cell
.subckt inv a y vdd vss
N1 y a vss vss nmos_lvt l=20n nfin=2 $ pull-down
N2 y a vdd vdd pmos_lvt l=20n
+ nfin=3 ; continued line
C1 y vss 1f
.ends inv
.subckt top in out vdd vss
X1 in mid vdd vss inv
X2 mid out vdd vss inv
N3 mid in boost boost pmos_slvt l=20n nfin=1
.ends top
"""


def test_cells_are_read_with_continuations_and_comments():
    cells = gate.read_cells(CELL)
    assert set(cells) == {"inv", "top"}
    inv = cells["inv"]
    assert inv.ports == ["a", "y", "vdd", "vss"]
    assert [(d.name, d.kind, d.nfin) for d in inv.devices] == [("n1", "n", 2), ("n2", "p", 3)]
    assert cells["top"].instances[1].cell == "inv"


def test_flatten_names_nodes_as_ngspice_writes_them():
    cells = gate.read_cells(CELL)
    devs = gate.flatten(cells, [("Xt", ["i", "o", "vdd", "0"], "top")])
    by = {d.path: d for d in devs}
    # the first inverter's output is top's internal net mid; its ground is the deck's 0
    assert by["xt.x1.n1"] == gate.FlatDevice("xt.x1.n1", "xt.mid", "i", "0", "0", "n", "nmos_lvt")
    assert by["xt.x2.n2"].d == "o" and by["xt.x2.n2"].b == "vdd"
    assert by["xt.n3"].b == "xt.boost"
    assert gate.nodes_of(devs) == ["i", "o", "vdd", "xt.boost", "xt.mid"]


def test_an_nmos_body_that_is_not_vss_raises():
    text = CELL.replace("N1 y a vss vss nmos_lvt", "N1 y a vss y nmos_lvt")
    devs = gate.flatten(gate.read_cells(text), [("xt", ["i", "o", "vdd", "0"], "top")])
    with pytest.raises(gate.GateError, match="xt.x1.n1"):
        gate.check_bodies(devs)
    # a PMOS on its own well node is buildable
    good = gate.flatten(gate.read_cells(CELL), [("xt", ["i", "o", "vdd", "0"], "top")])
    gate.check_bodies(good)


@pytest.mark.parametrize("line", [
    "N1 y a vss nmos_lvt l=20n nfin=2",          # a node missing: the model lands on the body
    "N1 y a vss vss nfet l=20n nfin=2",          # not an nmos_/pmos_ card
    "N1 y a vss vss nmos_lvt l=20n nfin=2.5",    # no whole nfin
    "N1 y a vss vss nmos_lvt l=20n",             # no nfin at all
    "N1 y a vss vss nmos_lvt l=20n nfin=2 junk", # a stray word
    "N1 y a=1 vss vss nmos_lvt nfin=2",          # a parameter in a node's place
])
def test_a_garbled_device_line_raises(line):
    text = CELL.replace("N1 y a vss vss nmos_lvt l=20n nfin=2 $ pull-down", line)
    with pytest.raises(gate.GateError):
        gate.read_cells(text)


def test_a_missing_cell_or_ends_raises():
    with pytest.raises(gate.GateError, match="no .ends"):
        gate.read_cells(".subckt a x\nN1 x x 0 0 nmos_lvt nfin=1\n")
    with pytest.raises(gate.GateError, match="not in the netlist"):
        gate.flatten(gate.read_cells(CELL), [("x", ["a", "b"], "nocell")])
    with pytest.raises(gate.GateError, match="ports"):
        gate.flatten(gate.read_cells(CELL), [("x", ["a", "b"], "inv")])


def _data(**v):
    t = np.linspace(0, 1e-9, 11)
    out = {"time": t}
    for k, x in v.items():
        out[f"v({k})"] = np.broadcast_to(np.asarray(x, float), t.shape).copy()
    return out


def _dev(path, d, g, s, b, kind):
    return gate.FlatDevice(path, d, g, s, b, kind, "nmos_lvt" if kind == "n" else "pmos_lvt")


def test_a_missing_node_raises():
    data = _data(a=0.1)
    with pytest.raises(gate.GateError, match="node b is missing"):
        gate.voltage(data, "b")
    with pytest.raises(gate.GateError, match="missing"):
        gate.terminal_stress([_dev("x", "a", "b", "0", "0", "n")], data)


def test_terminal_stress_picks_the_worst_pair_in_both_orders():
    ramp = np.linspace(0.0, 0.5, 11)
    data = _data(g1=0.9, s1=0.1, d1=0.1, g2=0.6, s2=ramp, d2=-0.0)
    # device 1: Vgs 0.8 throughout; device 2: Vgs 0.6 at t = 0, Vds reaches -0.5
    d1 = _dev("one", "d1", "g1", "s1", "0", "n")
    d2 = _dev("two", "d2", "g2", "s2", "0", "n")
    for devs in ([d1, d2], [d2, d1]):
        v, who, pair, _ = gate.terminal_stress(devs, data)
        assert who == "one" and pair in ("gs", "gd") and v == pytest.approx(0.8)
    data["v(s2)"] = np.linspace(0.0, -0.95, 11)     # now device 2's Vgs reaches 1.55 at the end
    for devs in ([d1, d2], [d2, d1]):
        v, who, pair, t = gate.terminal_stress(devs, data)
        assert (who, pair) == ("two", "gs") and v == pytest.approx(1.55)
        assert t == pytest.approx(1e-9)
    # a window that leaves the last point out sees less
    v, who, _, _ = gate.terminal_stress([d1, d2], data, [(0, 0.5e-9)])
    assert v < 1.55


def test_forward_bias_of_each_junction_kind():
    # NMOS drain 30 mV below vss: 30 mV forward
    data = _data(d=-0.03, g=0.5, s=0.2)
    v, who, what, _ = gate.forward_bias([_dev("n", "d", "g", "s", "0", "n")], data)
    assert (who, what) == ("n", "drain n+") and v == pytest.approx(0.03)
    # PMOS source 20 mV above its well, and another whose well sits 45 mV below vss
    data = _data(d=0.3, g=0.0, s=0.72, w=0.70, w2=-0.045, e=-0.2)
    p1 = _dev("p1", "d", "g", "s", "w", "p")
    p2 = _dev("p2", "e", "g", "e", "w2", "p")
    for devs in ([p1, p2], [p2, p1]):
        v, who, what, _ = gate.forward_bias(devs, data)
        assert (who, what) == ("p2", "n-well") and v == pytest.approx(0.045)
    v, who, what, _ = gate.forward_bias([p1], data)
    assert (who, what) == ("p1", "source p+") and v == pytest.approx(0.02)
    # all reverse-biased: the figure is negative (the least reverse bias)
    data = _data(d=0.3, g=0.0, s=0.5, w=0.7)
    v, _, _, _ = gate.forward_bias([_dev("p", "d", "g", "s", "w", "p")], data)
    assert v == pytest.approx(-0.2)


def test_forward_bias_refuses_an_nmos_on_another_body():
    data = _data(d=0.1, g=0.5, s=0.1, b=-0.3)
    with pytest.raises(gate.GateError, match="not vss"):
        gate.forward_bias([_dev("n", "d", "g", "s", "b", "n")], data)


def test_gate_body_known_answer_both_orders():
    data = _data(g1=1.2, b1=0.0, g2=-0.5, b2=0.5)
    a = _dev("a", "g1", "g1", "g1", "0", "n")
    b = _dev("b", "b2", "g2", "b2", "b2", "p")
    for devs in ([a, b], [b, a]):
        v, who = gate.gate_body(devs, data)
        assert who == "a" and v == pytest.approx(1.2)


def test_ron_is_voltage_over_current():
    vf = np.full(5, 0.350)
    vc = np.full(5, 0.345)
    i = np.array([5e-6, 5e-6, 10e-6, 2.5e-6, 5e-6])
    assert gate.ron(vf, vc, i) == pytest.approx([1000, 1000, 500, 2000, 1000])


@pytest.mark.parametrize("i, msg", [
    (np.array([5e-6, 1e-9, 5e-6]), "falls below"),
    (np.array([5e-6, -5e-6, 5e-6]), "falls below|against"),
    (np.array([5e-6, np.nan, 5e-6]), "NaN"),
])
def test_ron_refuses_a_current_it_cannot_divide_by(i, msg):
    with pytest.raises(gate.GateError, match=msg):
        gate.ron(np.full(3, 0.35), np.full(3, 0.345), i)


def test_ron_refuses_a_current_against_the_voltage():
    with pytest.raises(gate.GateError, match="against"):
        gate.ron(np.full(3, 0.345), np.full(3, 0.350), np.full(3, 5e-6))


def test_window_stats_is_time_weighted():
    # a value of 1 for the first 3 ns and 3 for the last 1 ns: mean 1.5, not the sample mean
    t = np.array([0, 1, 2, 3, 3.0001, 4]) * 1e-9
    x = np.array([1, 1, 1, 1, 3, 3.0])
    lo, hi, mean = gate.window_stats(t, x, (0, 4e-9))
    assert (lo, hi) == (1, 3)
    assert mean == pytest.approx(1.5, rel=1e-3)
    lo, hi, mean = gate.window_stats(t, x, (0.5e-9, 2.5e-9))
    assert (lo, hi, mean) == (1, 1, pytest.approx(1.0))
    with pytest.raises(gate.GateError, match="not inside"):
        gate.window_stats(t, x, (3e-9, 5e-9))


def test_pole_known_answer():
    assert gate.pole_hz(1e3, 1e-12) == pytest.approx(1 / (2 * math.pi * 1e-9))
    assert gate.pole_hz(660, 1.47e-12) / 1e6 == pytest.approx(164.05, abs=0.01)
    with pytest.raises(gate.GateError):
        gate.pole_hz(0, 1e-12)


def test_level_windows_hold_one_swap_after_each_ramp():
    wins = gate.level_windows((0.15, 0.25, 0.35))
    assert wins[0][0] is None
    for (ramp, (a, b)), (_, (a0, b0)) in zip(wins[1:], wins):
        assert b - a == pytest.approx(gate.PERIOD_NS)
        assert ramp > b0                    # the ramp follows the previous window
        swaps = [k * gate.PERIOD_NS + 2 for k in range(60)]
        assert any(ramp + 0.5 < s < a for s in swaps)      # one swap between ramp and window
        assert sum(a < s < b for s in swaps) == 1           # one swap inside the window


def test_the_cells_are_buildable_as_written():
    devs = gate.gate_devices()
    text = gate.cell_text()
    n = sum(1 for line in text.splitlines() if line.strip().upper().startswith("N"))
    assert len(devs) == n > 100
    assert all(d.b == "0" for d in devs if d.kind == "n")
