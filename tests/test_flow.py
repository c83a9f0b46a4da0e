"""The flow bench's report parser (mirquad/flowreport.py) on report text of known answer.

tests/cases/flow/ holds the detailed router's log of a routed run of the controller (from its
first `Start detail routing`) and the two timer sessions of flow/sta.tcl on that layout, slow
and fast; the variants below are edits of them.
"""
import os

import pytest

from mirquad.flowreport import FlowReportError, figures, route_violations, timer_answers

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def _read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


@pytest.fixture(scope="module")
def logs():
    return {"route": _read("route.log"), "slow": _read("sta_slow.log"),
            "fast": _read("sta_fast.log")}


def _set(text, key, value):
    """The text with the answer `mirquad: KEY ...` replaced (value None: removed)."""
    out, hit = [], 0
    for line in text.splitlines():
        if line.startswith(f"mirquad: {key} ") or line == f"mirquad: {key}":
            hit += 1
            if value is not None:
                out.append(f"mirquad: {key} {value}".rstrip())
            continue
        out.append(line)
    assert hit == 1, key
    return "\n".join(out) + "\n"


def test_known_figures(logs):
    f = figures(logs["route"], logs["slow"], logs["fast"])
    assert f["violations"] == 0
    # seconds to ns, each corner's own: slow setup 224.8 ps, fast 496.5 ps; hold 50.1 / 21.5 ps
    assert f["setup_slack_slow_ns"] == pytest.approx(0.224827, abs=1e-6)
    assert f["setup_slack_fast_ns"] == pytest.approx(0.496481, abs=1e-6)
    assert f["hold_slack_slow_ns"] == pytest.approx(0.050144, abs=1e-6)
    assert f["hold_slack_fast_ns"] == pytest.approx(0.021482, abs=1e-6)


def test_negative_slack_keeps_its_sign(logs):
    fast = _set(logs["fast"], "hold_slack_s", "-1.25e-11")
    slow = _set(logs["slow"], "setup_slack_s", "-3.0e-10")
    f = figures(logs["route"], slow, fast)
    assert f["hold_slack_fast_ns"] == pytest.approx(-0.0125)
    assert f["setup_slack_slow_ns"] == pytest.approx(-0.3)
    assert f["hold_slack_slow_ns"] == pytest.approx(0.050144, abs=1e-6)
    assert f["setup_slack_fast_ns"] == pytest.approx(0.496481, abs=1e-6)


def test_violations_add_their_parts(logs):
    route = logs["route"].replace("Number of violations = 0.", "Number of violations = 3.")
    slow, fast = logs["slow"], logs["fast"]
    for key, value in (("antenna", "2"), ("unrouted", "1")):
        slow, fast = _set(slow, key, value), _set(fast, key, value)
    named = "mirquad: unrouted_net refclk\nmirquad: unrouted 1"
    slow = slow.replace("mirquad: unrouted 1", named)
    fast = fast.replace("mirquad: unrouted 1", named)
    f = figures(route, slow, fast)
    assert (f["route_drc"], f["antenna"], f["unrouted"], f["violations"]) == (3, 2, 1, 6)


def test_router_keeps_the_last_count():
    text = _read("route.log")
    assert route_violations(text) == 0
    # a second run (after antenna repair) that ends with 7
    again = ("[INFO DRT-0194] Start detail routing.\n"
             "[INFO DRT-0199]   Number of violations = 9.\n"
             "[INFO DRT-0199]   Number of violations = 7.\n"
             "[INFO DRT-0198] Complete detail routing.\n")
    assert route_violations(text + again) == 7


@pytest.mark.parametrize("swap", ["slow_as_fast", "fast_as_slow"])
def test_swapped_corners_fail(logs, swap):
    with pytest.raises(FlowReportError, match="swapped"):
        if swap == "slow_as_fast":
            figures(logs["route"], logs["slow"], logs["slow"])
        else:
            figures(logs["route"], logs["fast"], logs["fast"])


def test_other_corners_liberty_fails(logs):
    # a session named fast that read the SS files (the flow's list copied from the slow line)
    text = logs["slow"].replace("mirquad: corner slow", "mirquad: corner fast")
    with pytest.raises(FlowReportError, match="Liberty of another corner"):
        timer_answers(text, "fast")


@pytest.mark.parametrize("key", ["corner", "check_setup", "setup_slack_s", "hold_slack_s", "nets",
                                 "unrouted", "antenna", "end"])
def test_missing_answer_fails(logs, key):
    with pytest.raises(FlowReportError):
        timer_answers(_set(logs["slow"], key, None), "slow")


def test_missing_liberty_fails(logs):
    text = "\n".join(ln for ln in logs["fast"].splitlines()
                     if not ln.startswith("mirquad: liberty"))
    with pytest.raises(FlowReportError, match="no Liberty"):
        timer_answers(text, "fast")


@pytest.mark.parametrize("key,value", [("setup_slack_s", "2.2e-10ps"), ("hold_slack_s", ""),
                                       ("hold_slack_s", "1e+30"), ("setup_slack_s", "INF"),
                                       ("antenna", "-1"), ("unrouted", "0.5"),
                                       ("check_setup", "0"), ("nets", "0")])
def test_garbled_answer_fails(logs, key, value):
    with pytest.raises(FlowReportError):
        timer_answers(_set(logs["slow"], key, value), "slow")


def test_unknown_or_late_answer_fails(logs):
    with pytest.raises(FlowReportError, match="unknown"):
        timer_answers(logs["slow"].replace("mirquad: end", "mirquad: slack_s 1e-10\nmirquad: end"),
                      "slow")
    with pytest.raises(FlowReportError, match="after the end"):
        timer_answers(logs["slow"] + "mirquad: antenna 0\n", "slow")
    with pytest.raises(FlowReportError):
        timer_answers(logs["slow"] + "mirquad:setup_slack_s 1e-10\n", "slow")


def test_unrouted_count_must_match_its_names(logs):
    with pytest.raises(FlowReportError, match="named"):
        timer_answers(_set(logs["slow"], "unrouted", "2"), "slow")


def test_layout_checks_agree_between_sessions(logs):
    with pytest.raises(FlowReportError, match="antenna differs"):
        figures(logs["route"], logs["slow"], _set(logs["fast"], "antenna", "1"))
    with pytest.raises(FlowReportError, match="antenna differs"):
        figures(logs["route"], _set(logs["slow"], "antenna", "1"), logs["fast"])


@pytest.mark.parametrize("edit", ["no_count", "unfinished", "garbled", "empty"])
def test_bad_route_log_fails(edit):
    text = _read("route.log")
    if edit == "no_count":
        text = "\n".join(ln for ln in text.splitlines() if "DRT-0199" not in ln)
    elif edit == "unfinished":
        text = "\n".join(ln for ln in text.splitlines() if "DRT-0198" not in ln)
    elif edit == "garbled":
        text = text.replace("Number of violations = 0.", "Number of violations = none.")
    else:
        text = ""
    with pytest.raises(FlowReportError):
        route_violations(text)
