#!/usr/bin/env python3
"""flow bench: the controller (rtl/, top mirquad_ctrl) through the kit's stock OpenROAD flow
(OpenROAD-flow-scripts, platform asap7, $FLOW_HOME) to a routed layout, then timed on it one
corner at a time (the architecture, sections Controller and Budgets).

The flow's settings are flow/config.mk (slow and fast corners, SS and FF NLDM Liberty; synthesis
on the slow one) and its constraints flow/mirquad_ctrl.sdc (refclk at the reference's 250 MHz,
div_clk at the ring's top over N = 8, a 5 % derate early and late). The run folder is
$SIGNOFF_DIR (or --dir, default build/flow/run), emptied of the flow's outputs first: the bench
keeps no result from an earlier run. After `finish`, flow/sta.tcl times the final database with
its extracted parasitics in one OpenROAD session a corner, with that corner's Liberty alone (the
kit's SS or FF NLDM list, whatever the flow's own lists say), and counts unrouted nets and
antenna violations; the router's log gives its last DRC count. The bench
prints, as `name = value`:

  violations            routing DRC + antenna + unrouted nets (row flow_violations)
  setup_slack_slow_ns   worst setup slack at the slow corner (row slack_setup_slow)
  hold_slack_slow_ns    worst hold slack at the slow corner (row slack_hold_slow)
  setup_slack_fast_ns   worst setup slack at the fast corner (row slack_setup_fast)
  hold_slack_fast_ns    worst hold slack at the fast corner (row slack_hold_fast)
  route_drc, antenna, unrouted   the parts of violations
  cells                 standard cells in the final netlist (taps and fillers aside)
  wall_s, cpu_s         the bench's wall time and its children's CPU time

then the sentinel MIRQUAD_FLOW_DONE. A failed flow step, a time-out (FLOW_TIMEOUT_S), a missing
report or a line the parser can't read exits non-zero with no figure (mirquad/flowreport.py).
"""
import argparse
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
from mirquad.flowreport import FlowReportError, figures  # noqa: E402

SENTINEL = "MIRQUAD_FLOW_DONE"
NUM_CORES = 2                  # the flow's threads: a quarter of the shared machine
FLOW_TIMEOUT_S = 2400          # the flow's own watchdog; the bench's share is 15 core-minutes
STA_TIMEOUT_S = 300
PLATFORM, DESIGN, VARIANT = "asap7", "mirquad_ctrl", "base"
OUTPUTS = ("logs", "objects", "reports", "results")


class BenchError(RuntimeError):
    """The flow or the timer did not finish, or left a report out: never a pass."""


def _run(cmd, cwd, log, timeout, env=None):
    """Run `cmd` in its own process group, its output to `log`; on a time-out end that group
    (this bench's own children) and raise. Returns the output's text."""
    with open(log, "w") as f:
        p = subprocess.Popen(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, env=env,
                             start_new_session=True)
        try:
            rc = p.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, signal.SIGKILL)
            p.wait()
            raise BenchError(f"{cmd[0]} timed out after {timeout} s: see {log}")
    with open(log) as f:
        text = f.read()
    if rc != 0:
        raise BenchError(f"{' '.join(cmd[:4])} ... exited {rc}: see {log}")
    return text


def _make(workdir, config, *args):
    return ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
            f"DESIGN_CONFIG={config}", f"NUM_CORES={NUM_CORES}", *args]


def _variable(workdir, config, name):
    """A variable of the flow's configuration as the flow sees it (ORFS's print-NAME)."""
    out = subprocess.run(_make(workdir, config, f"print-{name}"), cwd=workdir,
                         capture_output=True, text=True, timeout=120)
    m = re.search(rf"^{name}: (.*)$", out.stdout, re.M)
    if out.returncode != 0 or not m or not m.group(1).split():
        raise BenchError(f"the flow's {name} could not be read: {out.stderr[-500:]}")
    return m.group(1).split()


def _need(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise BenchError(f"the flow left no {path}")
    return path


def run(workdir):
    """Run the flow and the timer; the figures."""
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder)")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    config = os.path.join(ROOT, "flow", "config.mk")
    sdc = os.path.join(ROOT, "flow", "mirquad_ctrl.sdc")
    sta = os.path.join(ROOT, "flow", "sta.tcl")
    for p in (config, sdc, sta):
        _need(p)
    os.makedirs(workdir, exist_ok=True)
    for d in OUTPUTS:
        shutil.rmtree(os.path.join(workdir, d), ignore_errors=True)

    _run(_make(workdir, config, "finish"), workdir, os.path.join(workdir, "flow.log"),
         FLOW_TIMEOUT_S)
    sub = os.path.join(PLATFORM, DESIGN, VARIANT)
    results = os.path.join(workdir, "results", sub)
    odb = _need(os.path.join(results, "6_final.odb"))
    spef = _need(os.path.join(results, "6_final.spef"))
    netlist = _need(os.path.join(results, "6_final.v"))
    with open(_need(os.path.join(workdir, "logs", sub, "5_2_route.log"))) as f:
        route_log = f.read()

    # the timer takes the kit's corner lists, not the flow's SLOW_ and FAST_LIB_FILES: a slip in
    # those leaves a corner unrepaired, which the timer must see
    answers = {}
    for corner, kit_list in (("slow", "WC_NLDM_LIB_FILES"), ("fast", "BC_NLDM_LIB_FILES")):
        libs = _variable(workdir, config, kit_list)
        env = dict(os.environ, MIRQUAD_ODB=odb, MIRQUAD_SPEF=spef, MIRQUAD_SDC=sdc,
                   MIRQUAD_LIBS=" ".join(libs), MIRQUAD_CORNER=corner)
        answers[corner] = _run(["openroad", "-exit", "-no_init", "-no_splash", sta], workdir,
                               os.path.join(workdir, f"sta_{corner}.log"), STA_TIMEOUT_S, env)
    fig = figures(route_log, answers["slow"], answers["fast"])
    with open(netlist) as f:
        fig["cells"] = len(re.findall(r"^\s*\w+_ASAP7_75t_\w+\s+\S+\s*\(", f.read(), re.M))
    return fig


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--dir", default=None)
    a = ap.parse_args()
    workdir = os.path.abspath(a.dir or os.environ.get("SIGNOFF_DIR") or
                              os.path.join(ROOT, "build", "flow", "run"))
    t0 = time.time()
    try:
        fig = run(workdir)
    except (BenchError, FlowReportError, OSError, subprocess.SubprocessError) as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    for k in ("violations", "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
              "hold_slack_fast_ns"):
        print(f"{k} = {fig[k]:.4f}" if k.endswith("_ns") else f"{k} = {fig[k]}")
    for k in ("route_drc", "antenna", "unrouted", "cells"):
        print(f"{k} = {fig[k]}")
    print(f"wall_s = {time.time() - t0:.0f}")
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.0f}")
    print(SENTINEL)
    return 0


if __name__ == "__main__":
    sys.exit(main())
