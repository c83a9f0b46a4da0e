"""The trim rule (mirquad.trim) on known answers, and against the controller's own circuit:
rtl/dcc_trim.sv in Icarus through cocotb (as benches/logic.py runs the controller), answered
with the same decision sequences, gives the same pass codes, final code and trim_fail. A
missing simulator fails, never skips."""
import itertools
import json
import os
import random
import shutil

import pytest

from mirquad import trim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HERE = os.path.dirname(os.path.abspath(__file__))


# ---- known answers

def test_all_above_ends_at_zero_and_fails():
    r = trim.trim_from_sequences([1] * 7, [1] * 7)
    assert (r["c0"], r["c1"], r["final"], r["fail"]) == (0, 0, 0, 1)
    assert r["trials0"] == [64, 32, 16, 8, 4, 2, 1]


def test_all_below_ends_at_top_and_fails():
    r = trim.trim_from_sequences([0] * 7, [0] * 7)
    assert (r["c0"], r["c1"], r["final"], r["fail"]) == (127, 127, 127, 1)
    assert r["trials1"] == [64, 96, 112, 120, 124, 126, 127]


def test_one_pass_at_an_end_fails():
    r = trim.trim_from_sequences([0] * 7, [1, 0, 0, 0, 0, 0, 0])
    assert (r["c0"], r["c1"], r["final"], r["fail"]) == (127, 63, 95, 1)


def test_threshold_without_offset_ends_below_the_true_code():
    # duty crosses 50 % at 53.67: code 53 is below (d = 0), 54 above
    r = trim.trim(trim.threshold_decider(53.67))
    assert (r["c0"], r["c1"], r["final"], r["fail"]) == (53, 53, 53, 0)
    assert r["trials0"] == [64, 32, 48, 56, 52, 54, 53]


def test_offset_moves_the_passes_apart_and_the_mean_cancels_it():
    # the logic bench's trim_p: 4.5 codes of offset; pass 0 ends at floor(true - k), pass 1 at
    # floor(true + k); their sum is odd, the half rounds up
    r = trim.trim(trim.threshold_decider(53.67, 4.5))
    assert (r["c0"], r["c1"]) == (49, 58)
    assert r["final"] == 54 and r["fail"] == 0
    # the offset of the other sign swaps the passes, the final code stays
    r = trim.trim(trim.threshold_decider(53.67, -4.5))
    assert (r["c0"], r["c1"], r["final"]) == (58, 49, 54)


def test_mean_rounds_half_up():
    assert trim.mean_code(49, 58) == 54
    assert trim.mean_code(58, 49) == 54
    assert trim.mean_code(50, 58) == 54
    assert trim.mean_code(0, 1) == 1
    assert trim.mean_code(126, 127) == 127


@pytest.mark.parametrize("bad", [(-1, 5), (5, 128), (5.0, 5), ("5", 5), (None, 5)])
def test_mean_refuses_codes_out_of_range(bad):
    with pytest.raises(trim.TrimError):
        trim.mean_code(*bad)


@pytest.mark.parametrize("bad", [2, -1, 0.5, 1.0, None, "1"])
def test_a_garbled_decision_fails(bad):
    p = trim.SarPass(0)
    with pytest.raises(trim.TrimError):
        p.step(bad)


def test_a_pass_takes_seven_decisions():
    p = trim.SarPass(1)
    for _ in range(7):
        p.step(0)
    assert p.done and p.code == 127
    with pytest.raises(trim.TrimError):
        p.step(0)
    with pytest.raises(trim.TrimError):
        trim.trim_from_sequences([0] * 6, [0] * 7)
    with pytest.raises(trim.TrimError):
        trim.trim_from_sequences([0] * 7, [0] * 8)
    with pytest.raises(trim.TrimError):
        trim.SarPass(2)


def test_every_code_is_reachable_and_found():
    # an ideal detector at every true code x.5 leads each pass to floor(x.5)
    for c in range(127):
        r = trim.trim(trim.threshold_decider(c + 0.5))
        assert r["c0"] == r["c1"] == r["final"] == c
        assert r["fail"] == int(c == 0)


# ---- the RTL with the same decision sequences

def rtl_cases():
    rnd = random.Random(20261221)
    cases = [{"name": "all1", "d": [[1] * 7, [1] * 7]},
             {"name": "all0", "d": [[0] * 7, [0] * 7]},
             {"name": "p0end", "d": [[0] * 7, [1, 0, 0, 0, 0, 0, 0]]},
             {"name": "p1end", "d": [[1, 0, 1, 0, 1, 0, 1], [1] * 7]}]
    for k in range(24):
        cases.append({"name": f"rand{k}", "d": [[rnd.randint(0, 1) for _ in range(7)]
                                                for _ in range(2)]})
    # the offset cases: the decisions that an ideal detector with an offset gives
    for true, off in ((53.67, 4.5), (53.67, -4.0), (10.2, 11.0), (120.4, 7.3)):
        dec = trim.threshold_decider(true, off)
        seqs = [trim.run_pass(ch, dec) for ch in (0, 1)]
        d = [[dec(c, ch) for c in s.trials] for ch, s in enumerate(seqs)]
        cases.append({"name": f"thr{true}_{off}", "d": d})
    return cases


def run_rtl(cases, workdir):
    assert shutil.which("iverilog") and shutil.which("vvp"), \
        "iverilog/vvp are not installed: the RTL comparison cannot run"
    from cocotb_tools.runner import get_runner
    src = [os.path.join(ROOT, "rtl", f) for f in ("dcc_trim.sv", "sync2.sv")]
    cpath, rpath = workdir / "cases.json", workdir / "results.jsonl"
    cpath.write_text(json.dumps(cases))
    # the cocotb module beside the run (the runner puts its test folder on the path)
    shutil.copy(os.path.join(HERE, "trim_rtl_tb.py"), workdir / "trim_rtl_tb.py")
    r = get_runner("icarus")
    r.build(sources=src, hdl_toplevel="dcc_trim", build_dir=str(workdir / "sim_build"),
            always=True, log_file=str(workdir / "build.log"))
    pp = os.pathsep.join([HERE, ROOT, os.environ.get("PYTHONPATH", "")])
    r.test(test_module="trim_rtl_tb", hdl_toplevel="dcc_trim",
           build_dir=str(workdir / "sim_build"), test_dir=str(workdir),
           results_xml=str(workdir / "results.xml"), log_file=str(workdir / "sim.log"),
           extra_env={"TRIM_CASES": str(cpath), "TRIM_RESULTS": str(rpath),
                      "PYTHONPATH": pp, "PYTHONDONTWRITEBYTECODE": "1"})
    lines = rpath.read_text().splitlines()
    return [json.loads(x) for x in lines]


def test_rtl_gives_the_rules_codes_for_the_same_decisions(tmp_path):
    cases = rtl_cases()
    got = run_rtl(cases, tmp_path)
    assert [g["name"] for g in got] == [c["name"] for c in cases], "cases missing from the run"
    for c, g in zip(cases, got):
        assert g["done"] == 1, f"{c['name']}: done never rose"
        want = trim.trim_from_sequences(*c["d"])
        assert (g["c0"], g["c1"], g["trim"], g["fail"]) == \
            (want["c0"], want["c1"], want["final"], want["fail"]), (c, g, want)
        # the trial codes in the order the RTL drove them: the rule's seven trials of each pass
        # come first under that pass's chop (whatever the RTL drives after them may follow)
        for k in (0, 1):
            assert g[f"codes{k}"][:7] == want[f"trials{k}"], (c["name"], k, g[f"codes{k}"],
                                                              want[f"trials{k}"])
    # the set covers both flags and codes on both sides of the middle
    fl = {trim.trim_from_sequences(*c["d"])["fail"] for c in cases}
    assert fl == {0, 1}


def test_sequences_cover_every_decision_pattern_of_a_short_pass():
    # the rule's own consistency: a pass's code is the decisions read as the complement bits
    for seq in itertools.product((0, 1), repeat=7):
        p = trim.SarPass(0)
        for d in seq:
            p.step(d)
        assert p.code == sum((1 - d) << (6 - k) for k, d in enumerate(seq))
