"""The flow bench's reports: the detailed router's log and the timer's answers on the final layout.

The controller's routed layout is judged on two kinds of text:
- the detailed router's log (the flow's 5_2_route.log): a run starts with `Start detail
  routing`, each of its search-and-repair iterations ends with `[INFO DRT-0199]   Number of
  violations = N.`, and it ends with `Complete detail routing`; the last count of the last run
  is what the layout keeps;
- one timer session a corner (flow/sta.tcl), each answer a line `mirquad: KEY VALUE`: the corner's
  name, each Liberty file it read, check_setup's verdict, the worst setup and hold slack in
  seconds, the signal nets checked for wires and those unrouted, the antenna violations, then
  `mirquad: end`.

Every function raises FlowReportError rather than guess: a missing section, a line it can't read,
a corner whose name or Liberty files belong to the other corner, a slack that is no path's.
"""
import math
import re


class FlowReportError(ValueError):
    """A report is missing, incomplete or garbled: never a pass."""


# the Liberty file names of asap7's NLDM corners: slow = SS, fast = FF
CORNER_LIB_TAG = {"slow": "_SS_", "fast": "_FF_"}
# a slack larger than this (1 us) is no path's: the timer's answer for nothing constrained
NO_PATH_S = 1e-6

_DRT_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
_DRT_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$")
_LINE = re.compile(r"^mirquad: (\S+)(?: (.*))?$")
_INT = re.compile(r"^\d+$")
_FLOAT = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# keys of the timer's answers: each once, but liberty (one a file) and unrouted_net (one a net)
_ONCE = ("corner", "check_setup", "setup_slack_s", "hold_slack_s", "nets", "unrouted", "antenna",
         "end")
_MANY = ("liberty", "unrouted_net")


def route_violations(text):
    """The detailed router's final violation count from its log's text: the last count of the
    last routing run (from `Start detail routing`), which must have completed. Raises when no
    run completed or reported its count, or when a line that starts like a count can't be
    read."""
    runs = []
    for line in text.splitlines():
        s = line.strip()
        if "DRT-0194" in s:
            if s != "[INFO DRT-0194] Start detail routing.":
                raise FlowReportError(f"route log: unreadable start line {s!r}")
            runs.append({"counts": [], "done": False})
        elif "DRT-0199" in s or "DRT-0198" in s:
            if not runs:
                raise FlowReportError(f"route log: {s!r} before any routing run started")
            if "DRT-0199" in s:
                m = _DRT_COUNT.match(s)
                if not m:
                    raise FlowReportError(f"route log: unreadable count line {s!r}")
                runs[-1]["counts"].append(int(m.group(1)))
            else:
                if not _DRT_DONE.match(s):
                    raise FlowReportError(f"route log: unreadable end line {s!r}")
                runs[-1]["done"] = True
    if not runs:
        raise FlowReportError("route log: detailed routing never started")
    if not runs[-1]["counts"]:
        raise FlowReportError("route log: no iteration of the last routing run reported its "
                              "violations")
    if not runs[-1]["done"]:
        raise FlowReportError("route log: the last routing run did not complete")
    return runs[-1]["counts"][-1]


def _number(key, value, kind):
    if value is None:
        raise FlowReportError(f"timer: {key} has no value")
    if kind is int:
        if not _INT.match(value):
            raise FlowReportError(f"timer: {key} {value!r} is not a count")
        return int(value)
    if not _FLOAT.match(value):
        raise FlowReportError(f"timer: {key} {value!r} is not a number")
    v = float(value)
    if not math.isfinite(v) or abs(v) >= NO_PATH_S:
        raise FlowReportError(f"timer: {key} {value} is no path's slack (nothing constrained?)")
    return v


def timer_answers(text, corner):
    """The answers of one timer session (flow/sta.tcl) run for `corner` ('slow' or 'fast'):
    {"corner", "libs", "setup_ns", "hold_ns", "nets", "unrouted", "unrouted_nets", "antenna"}.
    Raises on a missing or repeated answer, an unknown key, a value it can't read, a session
    that named another corner or read another corner's Liberty, check_setup not clean, or
    anything after the end line."""
    if corner not in CORNER_LIB_TAG:
        raise FlowReportError(f"timer: unknown corner {corner!r}")
    once, libs, nets, ended = {}, [], [], False
    for line in text.splitlines():
        if not line.startswith("mirquad:"):
            continue            # the timer's own reports and messages, kept in the log
        if ended:
            raise FlowReportError(f"timer ({corner}): an answer after the end line: {line!r}")
        m = _LINE.match(line.rstrip())
        if not m:
            raise FlowReportError(f"timer ({corner}): unreadable line {line!r}")
        key, value = m.group(1), m.group(2)
        if key == "error":
            raise FlowReportError(f"timer ({corner}): {value}")
        if key == "liberty":
            if not value:
                raise FlowReportError(f"timer ({corner}): a liberty line names no file")
            libs.append(value)
        elif key == "unrouted_net":
            if not value:
                raise FlowReportError(f"timer ({corner}): an unrouted_net line names no net")
            nets.append(value)
        elif key in _ONCE:
            if key in once:
                raise FlowReportError(f"timer ({corner}): {key} answered twice")
            once[key] = value
            ended = key == "end"
        else:
            raise FlowReportError(f"timer ({corner}): unknown answer {key!r}")
    missing = [k for k in _ONCE if k not in once]
    if missing:
        raise FlowReportError(f"timer ({corner}): no answer for {', '.join(missing)}")
    if once["corner"] != corner:
        raise FlowReportError(f"timer: the session for the {corner} corner timed "
                              f"{once['corner']!r}: corners swapped")
    if not libs:
        raise FlowReportError(f"timer ({corner}): no Liberty file read")
    tag = CORNER_LIB_TAG[corner]
    wrong = [p for p in libs if tag not in p.rsplit("/", 1)[-1]]
    if wrong:
        raise FlowReportError(f"timer ({corner}): Liberty of another corner ({tag.strip('_')} "
                              f"expected): {wrong[0]}")
    if once["check_setup"] != "1":
        raise FlowReportError(f"timer ({corner}): check_setup is not clean (answered "
                              f"{once['check_setup']!r}): unconstrained endpoints, unclocked "
                              f"registers or loops, listed in the log")
    nets_checked = _number("nets", once["nets"], int)
    if nets_checked == 0:
        raise FlowReportError(f"timer ({corner}): no signal net was checked for its wires")
    unrouted = _number("unrouted", once["unrouted"], int)
    if unrouted != len(nets):
        raise FlowReportError(f"timer ({corner}): {unrouted} unrouted nets counted, "
                              f"{len(nets)} named")
    return {"corner": corner, "libs": libs,
            "setup_ns": _number("setup_slack_s", once["setup_slack_s"], float) * 1e9,
            "hold_ns": _number("hold_slack_s", once["hold_slack_s"], float) * 1e9,
            "nets": nets_checked, "unrouted": unrouted, "unrouted_nets": nets,
            "antenna": _number("antenna", once["antenna"], int)}


def figures(route_log, slow_text, fast_text):
    """The bench's figures from the router's log and the two timer sessions' text:
    violations (router DRC + antenna + unrouted nets), each part, and the four slacks in ns.
    The layout checks (unrouted nets, antennas) don't depend on the corner: both sessions
    must agree on them."""
    drc = route_violations(route_log)
    slow = timer_answers(slow_text, "slow")
    fast = timer_answers(fast_text, "fast")
    for k in ("nets", "unrouted", "antenna"):
        if slow[k] != fast[k]:
            raise FlowReportError(f"timer: {k} differs between the corners' sessions "
                                  f"({slow[k]} slow, {fast[k]} fast) on one layout")
    return {"violations": drc + slow["antenna"] + slow["unrouted"],
            "route_drc": drc, "antenna": slow["antenna"], "unrouted": slow["unrouted"],
            "setup_slack_slow_ns": slow["setup_ns"], "hold_slack_slow_ns": slow["hold_ns"],
            "setup_slack_fast_ns": fast["setup_ns"], "hold_slack_fast_ns": fast["hold_ns"]}
