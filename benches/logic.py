#!/usr/bin/env python3
"""logic bench: the controller (rtl/, top mirquad_ctrl) in Icarus with cocotb, closed around
the plant (mirquad.plant) on the committed fits of the five corners, and the reset test (the
architecture, section Controller; the design review, R5 to R8; the second review's cases).

No corner bears on it: it runs once and reads fits/<corner>.json of every corner. It builds
rtl/*.sv with cocotb's Python runner (iverilog -g2012) in $SIGNOFF_DIR (or --dir), runs the
self-checking cases of benches/logic_tb.py (its docstring lists them) and prints, as
`name = value`:

  failures        cases that failed (a failed case stays in and counts here; rows logic_bench)
  cases           cases run (row logic_cases)
  reset_unknown   output bits of mirquad_ctrl read as x or z after reset, with div_clk
                  stopped and running (row logic_reset)
  cycles          reference cycles simulated, all cases
  wall_s          the bench's wall time

then one line a case (`case NAME: pass|FAIL, N cycles, S s` and the failed checks), and the
sentinel MIRQUAD_LOGIC_DONE last. The simulator's own output goes to sim.log and build.log in
the folder. Exits non-zero when the simulation itself fails: a build error, a crash, a
time-out (SIM_TIMEOUT_S of wall time), or results missing for a planned case.
"""
import argparse
import glob
import json
import os
import shutil
import sys
import threading
import time
import xml.etree.ElementTree as ET

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SIM_TIMEOUT_S = 600            # twice the bench's 5 core-minutes (the architecture, Budgets)
SENTINEL = "MIRQUAD_LOGIC_DONE"
UNKNOWN = set("xXzZuUwW-")     # the nine-valued logic's unknowns
KNOWN = set("01HLhl")


class BenchError(RuntimeError):
    """The simulation or its results cannot be read: never a pass."""


def unknown_bit_set(text):
    """Indices (0 = least significant) of the bits of a value's text that are not 0 or 1
    (x, z, u, w, -); H and L read as 1 and 0. An empty text or another character raises."""
    s = str(text)
    if not s:
        raise BenchError("an empty value")
    bad = set()
    for i, ch in enumerate(reversed(s)):
        if ch in UNKNOWN:
            bad.add(i)
        elif ch not in KNOWN:
            raise BenchError(f"value {s!r}: {ch!r} is not a logic value")
    return bad


def unknown_bits(text):
    """How many bits of a value's text are x or z (unknown_bit_set)."""
    return len(unknown_bit_set(text))


def read_results(xml_path, jsonl_path):
    """The cases' results: (plan, cases) with cases[name] = {"ok", "cycles", "wall_s",
    "failed", "info"}. A case passes only if both cocotb's results file and its own record
    say so. Raises BenchError on a missing or garbled file, no plan, a planned case that is
    not in the results file or has no record while passing, or an unplanned case."""
    if not os.path.isfile(xml_path):
        raise BenchError(f"no results file {xml_path}: the simulation did not finish")
    try:
        tree = ET.parse(xml_path)
    except ET.ParseError as e:
        raise BenchError(f"{xml_path}: {e}") from e
    xml = {}
    for tc in tree.iter("testcase"):
        name = tc.get("name")
        if not name:
            raise BenchError(f"{xml_path}: a testcase without a name")
        bad = tc.find("failure") is not None or tc.find("error") is not None
        skip = tc.find("skipped") is not None
        xml[name] = not (bad or skip)
    plan, recs = None, {}
    if not os.path.isfile(jsonl_path):
        raise BenchError(f"no case records {jsonl_path}")
    with open(jsonl_path) as f:
        for ln, line in enumerate(f, 1):
            line = line.strip()
            if not line:
                continue
            try:
                r = json.loads(line)
            except json.JSONDecodeError as e:
                raise BenchError(f"{jsonl_path}:{ln}: {e}") from e
            if "plan" in r:
                plan = list(r["plan"])
            elif "case" in r and isinstance(r.get("cycles"), int):
                recs[r["case"]] = r
            else:
                raise BenchError(f"{jsonl_path}:{ln}: neither a plan nor a case record")
    if not plan:
        raise BenchError("the bench wrote no plan of its cases")
    short = {n.rsplit(".", 1)[-1]: ok for n, ok in xml.items()}
    missing = [n for n in plan if n not in short]
    if missing:
        raise BenchError(f"{len(missing)} planned cases have no result: {missing[:5]}")
    extra = sorted(set(short) - set(plan))
    if extra:
        raise BenchError(f"results for cases not planned: {extra[:5]}")
    cases = {}
    for n in plan:
        r = recs.get(n)
        if r is None and short[n]:
            raise BenchError(f"case {n} passed in cocotb's results but left no record")
        r = r or {"ok": False, "cycles": 0, "wall_s": 0.0, "failed": ["ended by an exception "
                                                                         "(see sim.log)"],
                  "info": {}}
        cases[n] = {"ok": bool(r["ok"]) and short[n], "cycles": r["cycles"],
                    "wall_s": r.get("wall_s", 0.0), "failed": r.get("failed", []),
                    "info": r.get("info", {})}
        if short[n] is False and not cases[n]["failed"]:
            cases[n]["failed"] = ["failed in cocotb (see sim.log)"]
    return plan, cases


class GateRules:
    """The gate enable's contract (the architecture, section Controller; the design review,
    R20), judged at each reference edge from the controller's registered outputs and its state
    code (STATUS[11:8]; IDLE 0, POWERUP 1):
      close and cp_en never high while gate_en is low;
      gate_en low while en is low (reset, IDLE) and in IDLE;
      in POWERUP, at every start and every relock, gate_en low for its first T_GATE cycles
      with the hold on through them, then high; it rises only there, after T_GATE cycles of
      the hold;
      high in every other state.
    step(out, state) takes one edge (out: the outputs by name, a value of None unknown and
    left to the x/z check; state None for a reset edge, read as IDLE). Breaches go to `bad`
    (the first five, each with its edge), rises and POWERUP entries are counted."""

    T_GATE = 16
    S_IDLE, S_POWERUP = 0, 1
    NAMES = ("en", "gate_en", "hold", "close", "cp_en")

    def __init__(self):
        self.bad = []
        self.n_bad = 0
        self.rises = 0
        self.powerups = 0
        self.edge = 0
        self._prev = None             # (state, gate_en) at the edge before
        self._k = 0                   # edges since POWERUP was entered
        self._held = 0                # POWERUP edges with the hold on and gate_en low, in a row

    def _rule(self, ok, what):
        if not ok:
            self.n_bad += 1
            if len(self.bad) < 5:
                self.bad.append(f"{what} at edge {self.edge}")

    def step(self, out, state):
        self.edge += 1
        if any(k not in out for k in self.NAMES):
            raise BenchError(f"the gate rules need {self.NAMES}, got {sorted(out)}")
        st = self.S_IDLE if state is None else int(state)
        prev_st, prev_g = self._prev if self._prev else (None, None)
        if st == self.S_POWERUP:
            if prev_st != self.S_POWERUP:
                self.powerups += 1
                self._k, self._held = 0, 0
            else:
                self._k += 1
        if any(out[k] is None for k in self.NAMES):
            # an unknown bit fails the case through the x/z check; the count goes on
            if st == self.S_POWERUP and out["hold"]:
                self._held += 1
            self._prev = (st, None)
            return
        g, en, hold = out["gate_en"], out["en"], out["hold"]
        self._rule(not ((out["close"] or out["cp_en"]) and not g),
                   f"close {out['close']} / cp_en {out['cp_en']} high with gate_en low")
        self._rule(not (g and not en), "gate_en high with en low (reset or IDLE)")
        self._rule(not (g and st == self.S_IDLE), "gate_en high in IDLE")
        if st == self.S_POWERUP:
            want = int(self._k >= self.T_GATE)
            self._rule(g == want, f"gate_en {g} at POWERUP's cycle {self._k} (want {want})")
            if self._k < self.T_GATE:
                self._rule(bool(hold), f"hold low at POWERUP's cycle {self._k}, before the "
                           "gate's refresh")
        elif st != self.S_IDLE:
            self._rule(bool(g), f"gate_en low in state {st}")
        if g and prev_g == 0:
            self.rises += 1
            self._rule(st == self.S_POWERUP and self._held >= self.T_GATE,
                       f"gate_en rose in state {st} after {self._held} cycles of the hold in "
                       f"POWERUP (want {self.T_GATE})")
        if st == self.S_POWERUP and hold and not g:
            self._held += 1
        elif st != self.S_POWERUP:
            self._held = 0
        self._prev = (st, g)


def figures(plan, cases):
    """failures, cases, reset_unknown and cycles from read_results' answer; the reset case's
    count must be there."""
    r = cases.get("reset")
    if r is None or not isinstance(r["info"].get("reset_unknown"), int):
        raise BenchError("the reset case gave no count of unknown bits")
    return {"failures": sum(not c["ok"] for c in cases.values()), "cases": len(plan),
            "reset_unknown": r["info"]["reset_unknown"],
            "cycles": sum(c["cycles"] for c in cases.values())}


def _kill_children_after(seconds, flag):
    """A watchdog: after `seconds`, end this process's own children (the simulator) by pid."""
    def fire():
        flag.append(True)
        me = os.getpid()
        for st in glob.glob("/proc/[0-9]*/stat"):
            try:
                with open(st) as f:
                    fields = f.read().rsplit(")", 1)[1].split()
                if int(fields[1]) == me:
                    os.kill(int(st.split("/")[2]), 9)
            except (OSError, ValueError, IndexError):
                pass
    t = threading.Timer(seconds, fire)
    t.daemon = True
    t.start()
    return t


def run(workdir, rtl=None):
    """Build rtl/ (or the folder `rtl`, a copy with a deliberate test bug) and run; the
    results (plan, cases)."""
    for p in (ROOT, HERE):
        if p not in sys.path:
            sys.path.insert(0, p)
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog/vvp not found")
    from cocotb_tools.runner import get_runner
    rtl = os.path.abspath(rtl or os.path.join(ROOT, "rtl"))
    sources = sorted(glob.glob(os.path.join(rtl, "*.sv")))
    if not any(os.path.basename(s) == "mirquad_ctrl.sv" for s in sources):
        raise BenchError(f"{rtl}/mirquad_ctrl.sv not found")
    os.makedirs(workdir, exist_ok=True)
    build = os.path.join(workdir, "sim_build")
    xml = os.path.join(workdir, "results.xml")
    jsonl = os.path.join(workdir, "logic_results.jsonl")
    for f in (xml, jsonl):
        if os.path.exists(f):
            os.remove(f)
    r = get_runner("icarus")
    try:
        r.build(sources=sources, hdl_toplevel="mirquad_ctrl", build_dir=build, always=True,
                log_file=os.path.join(workdir, "build.log"))
    except (RuntimeError, SystemExit) as e:
        raise BenchError(f"the build failed ({e}): see {workdir}/build.log") from e
    timed_out = []
    dog = _kill_children_after(SIM_TIMEOUT_S, timed_out)
    try:
        r.test(test_module="logic_tb", hdl_toplevel="mirquad_ctrl", build_dir=build,
               test_dir=workdir, results_xml=xml, log_file=os.path.join(workdir, "sim.log"),
               extra_env={"LOGIC_RESULTS": jsonl, "COCOTB_RANDOM_SEED": "1",
                          "PYTHONDONTWRITEBYTECODE": "1"})
    except (RuntimeError, SystemExit) as e:
        why = f"timed out after {SIM_TIMEOUT_S} s" if timed_out else f"failed ({e})"
        raise BenchError(f"the simulation {why}: see {workdir}/sim.log") from e
    finally:
        dog.cancel()
    return read_results(xml, jsonl)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--dir", default=None)
    ap.add_argument("--rtl", default=None, help="the RTL's folder (default rtl/); the tests "
                    "point it at a copy carrying a deliberate test bug")
    a = ap.parse_args()
    workdir = os.path.abspath(a.dir or os.environ.get("SIGNOFF_DIR") or
                              os.path.join(ROOT, "build", "logic"))
    t0 = time.time()
    try:
        plan, cases = run(workdir, a.rtl)
        fig = figures(plan, cases)
    except BenchError as e:
        print(f"logic: {e}", file=sys.stderr)
        return 1
    for k in ("failures", "cases", "reset_unknown", "cycles"):
        print(f"{k} = {fig[k]}")
    print(f"wall_s = {time.time() - t0:.0f}")
    for n in plan:
        c = cases[n]
        line = (f"case {n}: {'pass' if c['ok'] else 'FAIL'}, {c['cycles']} cycles, "
                f"{c['wall_s']:.1f} s")
        if c["failed"]:
            line += " -- " + "; ".join(c["failed"])
        print(line)
    print(SENTINEL)
    return 0


if __name__ == "__main__":
    sys.exit(main())
