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
