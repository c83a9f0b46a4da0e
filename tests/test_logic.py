"""The logic bench's own readings (benches/logic.py): the count of x/z bits in a value's text,
the cases' results from cocotb's results file and the bench's records, and its figures; each
with a known answer and with missing or garbled input, which must fail."""
import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("logic_bench",
                                               os.path.join(ROOT, "benches", "logic.py"))
lb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lb)


def test_unknown_bits_known_answers():
    assert lb.unknown_bits("0101") == 0
    assert lb.unknown_bits("1") == 0
    assert lb.unknown_bits("01xz") == 2
    assert lb.unknown_bits("X") == 1 and lb.unknown_bits("Z") == 1
    assert lb.unknown_bits("UWU-") == 4
    assert lb.unknown_bits("HL10") == 0
    assert lb.unknown_bit_set("x0z1") == {3, 1}            # bit 0 is the rightmost
    assert lb.unknown_bit_set("0001x") == {0}
    assert lb.unknown_bit_set("x0000") == {4}


@pytest.mark.parametrize("bad", ["", "012", "0b01", "1 0", None])
def test_unknown_bits_garbled(bad):
    with pytest.raises(lb.BenchError):
        lb.unknown_bits(bad if bad is not None else "")


XML = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites><testsuite name="all">{cases}</testsuite></testsuites>"""


def write(tmp, cases_xml, lines):
    x = tmp / "results.xml"
    j = tmp / "logic_results.jsonl"
    x.write_text(XML.format(cases=cases_xml))
    j.write_text("".join(json.dumps(r) + "\n" if not isinstance(r, str) else r
                         for r in lines))
    return str(x), str(j)


def tc(name, fail=False):
    body = '<failure message="x"/>' if fail else ""
    return f'<testcase classname="logic_tb" name="{name}">{body}</testcase>'


def rec(name, ok=True, cycles=10, **info):
    return {"case": name, "ok": ok, "cycles": cycles, "wall_s": 0.1,
            "failed": [] if ok else ["a check"], "info": info}


def test_results_pass_fail_and_figures(tmp_path):
    x, j = write(tmp_path, tc("reset") + tc("a") + tc("b", fail=True) + tc("c"),
                 [{"plan": ["reset", "a", "b", "c"]}, rec("reset", reset_unknown=3),
                  rec("a", cycles=100), rec("b", cycles=50), rec("c", ok=False, cycles=7)])
    plan, cases = lb.read_results(x, j)
    assert plan == ["reset", "a", "b", "c"]
    assert [cases[n]["ok"] for n in plan] == [True, True, False, False]
    fig = lb.figures(plan, cases)
    assert fig == {"failures": 2, "cases": 4, "reset_unknown": 3, "cycles": 167}


def test_a_case_ended_by_an_exception_counts_as_a_failure(tmp_path):
    x, j = write(tmp_path, tc("reset") + tc("a", fail=True),
                 [{"plan": ["reset", "a"]}, rec("reset", reset_unknown=0)])
    plan, cases = lb.read_results(x, j)
    assert not cases["a"]["ok"] and cases["a"]["failed"]
    assert lb.figures(plan, cases)["failures"] == 1


def test_missing_results_fail(tmp_path):
    # a planned case absent from cocotb's results (the simulation stopped before it)
    x, j = write(tmp_path, tc("reset"), [{"plan": ["reset", "a"]}, rec("reset",
                                                                        reset_unknown=0)])
    with pytest.raises(lb.BenchError):
        lb.read_results(x, j)
    # no plan
    x, j = write(tmp_path, tc("reset"), [rec("reset", reset_unknown=0)])
    with pytest.raises(lb.BenchError):
        lb.read_results(x, j)
    # a pass in cocotb with no record of its checks
    x, j = write(tmp_path, tc("reset") + tc("a"), [{"plan": ["reset", "a"]},
                                                   rec("reset", reset_unknown=0)])
    with pytest.raises(lb.BenchError):
        lb.read_results(x, j)
    # an unplanned case
    x, j = write(tmp_path, tc("reset") + tc("z"), [{"plan": ["reset"]},
                                                   rec("reset", reset_unknown=0), rec("z")])
    with pytest.raises(lb.BenchError):
        lb.read_results(x, j)
    # no results file at all, a garbled one, a garbled record
    with pytest.raises(lb.BenchError):
        lb.read_results(str(tmp_path / "none.xml"), j)
    (tmp_path / "bad.xml").write_text("<testsuites><testcase")
    with pytest.raises(lb.BenchError):
        lb.read_results(str(tmp_path / "bad.xml"), j)
    x, j = write(tmp_path, tc("reset"), [{"plan": ["reset"]}, "{not json\n"])
    with pytest.raises(lb.BenchError):
        lb.read_results(x, j)


def test_figures_need_the_reset_count(tmp_path):
    x, j = write(tmp_path, tc("reset") + tc("a"), [{"plan": ["reset", "a"]}, rec("reset"),
                                                   rec("a")])
    plan, cases = lb.read_results(x, j)
    with pytest.raises(lb.BenchError):
        lb.figures(plan, cases)


# ---- the gate enable's rules (R20), on sequences with a known answer

S_IDLE, S_POWERUP, S_SEARCH, S_CLOSE, S_ACQUIRE, S_OPEN = 0, 1, 2, 3, 4, 8


def edge(state, en=1, gate_en=1, hold=0, close=0, cp_en=0):
    return ({"en": en, "gate_en": gate_en, "hold": hold, "close": close, "cp_en": cp_en}, state)


def powerup(t_gate=16):
    return [edge(S_POWERUP, gate_en=int(k >= t_gate), hold=1) for k in range(32)]


def good_sequence():
    """Reset, IDLE, a start to ACQUIRE, a relock through OPEN, back to IDLE: the controller's
    order (rtl/seq.sv)."""
    seq = [edge(None, en=0, gate_en=0)] * 3 + [edge(S_IDLE, en=0, gate_en=0)] * 2
    seq += powerup() + [edge(S_SEARCH, hold=1)] * 10
    seq += [edge(S_CLOSE), edge(S_CLOSE, close=1)] + [edge(S_ACQUIRE, close=1, cp_en=1)] * 5
    seq += [edge(S_OPEN, close=1), edge(S_OPEN), edge(S_OPEN, hold=1)]
    seq += powerup() + [edge(S_SEARCH, hold=1)] * 5 + [edge(S_IDLE, en=0, gate_en=0)] * 3
    return seq


def judge(seq):
    g = lb.GateRules()
    for out, st in seq:
        g.step(dict(out), st)
    return g


def test_gate_rules_pass_the_controllers_order():
    g = judge(good_sequence())
    assert g.bad == [] and g.n_bad == 0
    assert g.rises == 2 and g.powerups == 2 and g.edge == len(good_sequence())


def mutate(seq, i, **kw):
    out, st = seq[i]
    seq = list(seq)
    seq[i] = ({**out, **kw}, st)
    return seq


def first_powerup_index(seq, which=0):
    idx = [i for i, (o, s) in enumerate(seq) if s == S_POWERUP and
           (i == 0 or seq[i - 1][1] != S_POWERUP)]
    return idx[which]


@pytest.mark.parametrize("t_gate", [0, 8, 15, 17, 20])
def test_gate_rules_catch_an_early_or_late_rise(t_gate):
    seq = good_sequence()
    i = first_powerup_index(seq)
    seq = seq[:i] + powerup(t_gate) + seq[i + 32:]
    g = judge(seq)
    assert g.n_bad > 0 and any("POWERUP" in b for b in g.bad)


def test_gate_rules_catch_a_relock_that_keeps_the_gate_running():
    seq = good_sequence()
    i = first_powerup_index(seq, 1)
    for k in range(16):
        seq = mutate(seq, i + k, gate_en=1)
    g = judge(seq)
    assert any("POWERUP's cycle 0" in b for b in g.bad)


@pytest.mark.parametrize("what", ["close", "cp_en"])
def test_gate_rules_catch_the_switch_or_pump_with_the_gate_parked(what):
    seq = good_sequence()
    i = [k for k, (o, s) in enumerate(seq) if s == S_ACQUIRE][0]
    g = judge(mutate(seq, i, gate_en=0))
    assert any(f"{what} 1" in b or f"/ {what} 1" in b for b in g.bad) or \
        any("high with gate_en low" in b for b in g.bad)


def test_gate_rules_catch_the_gate_on_in_reset_idle_and_off_elsewhere():
    seq = good_sequence()
    assert any("en low" in b for b in judge(mutate(seq, 1, gate_en=1)).bad)        # in reset
    assert any("IDLE" in b for b in judge(mutate(seq, 4, gate_en=1)).bad)          # IDLE
    i = [k for k, (o, s) in enumerate(seq) if s == S_SEARCH][0]
    assert any("low in state 2" in b for b in judge(mutate(seq, i, gate_en=0)).bad)


def test_gate_rules_catch_the_hold_off_before_the_refresh():
    seq = good_sequence()
    i = first_powerup_index(seq)
    g = judge(mutate(seq, i + 5, hold=0))
    assert any("hold low" in b for b in g.bad)


def test_gate_rules_unknowns_and_missing_names():
    seq = good_sequence()
    g = judge(mutate(seq, 10, gate_en=None))
    assert g.n_bad == 0                      # an x is the x/z check's, not counted twice here
    with pytest.raises(lb.BenchError):
        lb.GateRules().step({"en": 0, "hold": 0, "close": 0, "cp_en": 0}, S_IDLE)


# ---- the deliberate test bug: the gate enable with en, at POWERUP's first cycle

def test_the_bench_fails_the_gate_enable_bug(tmp_path):
    import shutil
    import subprocess
    import sys
    patch = os.path.join(ROOT, "tests", "cases", "gate_en_early.patch")
    assert shutil.which("patch"), "patch is not installed: the test cannot run"
    shutil.copytree(os.path.join(ROOT, "rtl"), tmp_path / "rtl")
    with open(patch) as f:
        p = subprocess.run(["patch", "-p1", "-d", str(tmp_path)], stdin=f, capture_output=True,
                           text=True, timeout=60)
    assert p.returncode == 0, p.stdout + p.stderr
    assert (tmp_path / "rtl" / "seq.sv").read_text() != open(os.path.join(ROOT, "rtl",
                                                                          "seq.sv")).read()
    # the bench as signoff runs it: cocotb's runner exits on failed cases under pytest
    # (PYTEST_CURRENT_TEST), where the bench reads them from the results instead
    env = {k: v for k, v in os.environ.items() if k != "PYTEST_CURRENT_TEST"}
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic.py"), "--dir",
                        str(tmp_path / "run"), "--rtl", str(tmp_path / "rtl")],
                       capture_output=True, text=True, timeout=900, env=env)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    figs = dict(ln.split(" = ") for ln in r.stdout.splitlines() if " = " in ln and
                not ln.startswith("case "))
    assert int(figs["cases"]) == 46 and int(figs["failures"]) >= 40
    starts = [ln for ln in r.stdout.splitlines() if ln.startswith("case start_")]
    assert len(starts) == 30 and all(": FAIL" in ln and "gate_en" in ln for ln in starts)
