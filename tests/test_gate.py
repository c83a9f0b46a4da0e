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


# ---- the body terminal (the design review, R20) -----------------------------------------------
def test_channel_on_by_the_rule_for_both_kinds():
    vt = gate.VT_CHANNEL
    # NMOS: the gate against the lower of drain and source
    assert gate.channel_on("n", [0.5 + vt], [0.5], [0.9]).tolist() == [True]
    assert gate.channel_on("n", [0.5 + vt - 0.01], [0.9], [0.5]).tolist() == [False]
    # PMOS: the gate against the higher of drain and source (a swapped sign would flip these)
    assert gate.channel_on("p", [0.7 - vt], [0.2], [0.7]).tolist() == [True]
    assert gate.channel_on("p", [0.7 - vt + 0.01], [0.7], [0.2]).tolist() == [False]
    with pytest.raises(gate.GateError, match="neither"):
        gate.channel_on("x", [0.0], [0.0], [0.0])


def test_gate_to_body_counts_only_without_a_channel():
    # a: NMOS on (gate 1.4 over a channel at 0.7): its 1.4 V to the substrate does not count,
    #    its worst pair is Vgs = 0.7
    # b: NMOS off (gate 0.93 over source and drain at 0.9): gate to body 0.93 counts
    data = _data(ga=1.4, sa=0.7, da=0.7, gb=0.93, sb=0.9, db=0.9)
    a = _dev("a", "da", "ga", "sa", "0", "n")
    b = _dev("b", "db", "gb", "sb", "0", "n")
    for devs in ([a, b], [b, a]):
        v, who, pair, _ = gate.terminal_stress(devs, data)
        assert (who, pair) == ("b", "gb") and v == pytest.approx(0.93)
    v, who, pair, _ = gate.terminal_stress([a], data)
    assert (who, pair) == ("a", "gs") and v == pytest.approx(0.7)
    # body=False leaves the body out: b's worst pair is then 0.03
    v, who, pair, _ = gate.terminal_stress([b], data, body=False)
    assert pair in ("gs", "gd") and v == pytest.approx(0.03)


def test_gate_to_body_of_an_off_pmos_on_its_well():
    # PMOS off with gate at -0.3, source and drain at -0.4, well at vdd 0.7: gb 1.0 counts; the
    # same device with its gate at -1.0 has a channel, and its gate sees 0.6 to the channel
    data = _data(g=-0.3, s=-0.4, d=-0.4, w=0.7, g2=-1.0)
    v, who, pair, _ = gate.terminal_stress([_dev("p", "d", "g", "s", "w", "p")], data)
    assert pair == "gb" and v == pytest.approx(1.0)
    v, who, pair, _ = gate.terminal_stress([_dev("p2", "d", "g2", "s", "w", "p")], data)
    assert pair in ("gs", "gd") and v == pytest.approx(0.6)


def test_gate_to_body_counts_at_the_off_instants_only():
    # the gate steps from 1.4 (on, source 0.7) to 0.72 (off) at 0.5 ns: gb counts 0.72, not 1.4
    t = np.linspace(0, 1e-9, 11)
    data = {"time": t, "v(g)": np.where(t < 0.5e-9, 1.4, 0.72), "v(s)": np.full(11, 0.7),
            "v(d)": np.full(11, 0.7)}
    v, _, pair, when = gate.terminal_stress([_dev("n", "d", "g", "s", "0", "n")], data)
    assert pair == "gb" and v == pytest.approx(0.72) and when >= 0.5e-9


# ---- the sequence from a supply ramp --------------------------------------------------------------
def test_time_into_window_known_answer():
    # vf rises from 0 at 1 V/ns from t = 10 ns: it enters 0.15 V at 10.15 ns and stays (clipped)
    t = np.linspace(0, 100e-9, 1001)
    v = np.clip((t - 10e-9) * 1e9, 0, 0.35)
    assert gate.time_into_window(t, v, 10e-9, 90e-9) == pytest.approx(0.15e-9, abs=1e-12)
    # from above: 0.9 falling at 0.01 V/ns from 10 ns enters 0.55 V at 45 ns
    v = np.maximum(0.9 - np.maximum(t - 10e-9, 0) * 1e7, 0.35)
    assert gate.time_into_window(t, v, 10e-9, 90e-9) == pytest.approx(35e-9, rel=1e-3)
    # one that leaves the window again counts from its last entry
    v = np.full(t.size, 0.35)
    v[(t > 40e-9) & (t < 50e-9)] = 0.6
    assert gate.time_into_window(t, v, 0, 90e-9) > 40e-9
    # never inside at the end: inf; inside throughout: 0
    assert gate.time_into_window(t, np.zeros(t.size), 0, 90e-9) == math.inf
    assert gate.time_into_window(t, np.full(t.size, 0.3), 0, 90e-9) == 0.0


@pytest.mark.parametrize("t, v, span", [
    (np.linspace(0, 1e-9, 5), np.array([0.3, np.nan, 0.3, 0.3, 0.3]), (0, 1e-9)),
    (np.linspace(0, 1e-9, 5), np.full(4, 0.3), (0, 1e-9)),
    (np.linspace(0, 1e-9, 5), np.full(5, 0.3), (0, 2e-9)),
    (np.linspace(0, 1e-9, 5), np.full(5, 0.3), (0.8e-9, 0.2e-9)),
])
def test_time_into_window_refuses_garbled_input(t, v, span):
    with pytest.raises(gate.GateError):
        gate.time_into_window(t, v, *span)


def test_seq_times_follow_the_controller():
    ref, tp = gate.seq_times(1.0)
    assert (ref, tp) == (2.0, 2.0 + gate.IDLE_NS)
    ref, tp = gate.seq_times(1000.0)
    assert ref == 1001.0 and tp > 1000.0
    assert gate.T_GATE_NS == 16 * gate.PERIOD_NS
    with pytest.raises(gate.GateError):
        gate.seq_times(0)


def test_the_sequence_deck_follows_the_order():
    devs = gate.gate_devices()
    deck = gate.seq_deck("tt", devs, 1.0, gate.T_HOLD_STOP_NS, c_ldo=40e-15)
    _, tp = gate.seq_times(1.0)
    line = {ln.split()[0]: ln for ln in deck.splitlines() if ln[:1] in "VR" and len(ln.split()) > 2}
    # gen rises 16 cycles after the hold, close one cycle after the hold falls
    assert f"{tp:g}n 0 {tp + 0.02:g}n {{vdd}}" in line["Vho"]
    assert f"{tp + gate.T_GATE_NS:g}n 0" in line["Vgn"]
    assert f"{tp + gate.T_CLOSED_NS:g}n 0" in line["Vcl"]
    assert f"{tp + gate.T_CLOSE_NS + 0.02:g}n 0)" in line["Vho"]
    assert "Vs1b" in line and "Vs1" not in line
    assert "Xg vf vcg close gen pa pb vdd 0 cbtg" in deck


def _seq_data(stop_ns, ramp=1.0):
    devs = gate.gate_devices()
    _, tp = gate.seq_times(ramp)
    t = np.linspace(0, (tp + stop_ns) * 1e-9, 20001)
    data = {"time": t}
    for n in gate.nodes_of(devs):
        data[f"v({n})"] = np.zeros(t.size)
    data["v(vdd)"] = np.full(t.size, 0.7)
    data["v(vf)"] = np.full(t.size, 0.35)
    data["v(vc)"] = np.full(t.size, 0.35)
    data["v(vcg)"] = np.full(t.size, 0.351)
    data["i(vam)"] = np.full(t.size, -1e-6)
    return devs, data


def test_seq_figures_known_answers_and_missing_input():
    devs, data = _seq_data(gate.T_HOLD_STOP_NS)
    out = gate.seq_figures(data, devs, 0.7, 1.0, full=True)
    assert out["t_window"] == 0.0
    assert out["vf_err_first"] == pytest.approx(0.0, abs=1e-12)
    assert out["after"][2] == pytest.approx(1000.0)          # (0.351 - 0.35) / 1 uA
    assert out["stress"][0] == pytest.approx(0.7)             # vdd against nodes at 0
    # a short run is refused as a full one; a missing node or current fails
    devs, short = _seq_data(gate.SEQ_SHORT_NS)
    with pytest.raises(gate.GateError, match="stops"):
        gate.seq_figures(short, devs, 0.7, 1.0, full=True)
    assert "after" not in gate.seq_figures(short, devs, 0.7, 1.0, full=False)
    del data["i(vam)"]
    with pytest.raises(gate.GateError, match="i\\(vam\\)"):
        gate.seq_figures(data, devs, 0.7, 1.0, full=True)
    devs, data = _seq_data(gate.SEQ_SHORT_NS)
    del data["v(xg.gni)"]
    with pytest.raises(gate.GateError, match="gni"):
        gate.seq_figures(data, devs, 0.7, 1.0, full=False)


def _bench():
    import importlib.util
    import os
    path = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                        "benches", "cbtg.py")
    spec = importlib.util.spec_from_file_location("cbtg_bench", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_the_bench_takes_the_worst_of_both_ramps_in_either_order():
    b = _bench()
    one = ("ramp1ns", (0.80, "xg.a", "gs", 1e-9))
    two = ("ramp1us", (0.91, "xg.b", "gb", 2e-6))
    for parts in ([one, two], [two, one]):
        name, x = b.worst(parts)
        assert name == "ramp1us" and x[0] == 0.91
    with pytest.raises(gate.GateError):
        b.worst([])
    with pytest.raises(gate.GateError):
        b.worst([one, ("ron", (float("nan"), "x", "gs", 0.0))])
    with pytest.raises(gate.GateError):
        b.worst([one, ("ron", None)])
