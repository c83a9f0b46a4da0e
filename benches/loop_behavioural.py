#!/usr/bin/env python3
"""Run the behavioural development loop (benches/loop_behavioural.sp) and judge its lock.

Prints locked, settle_ns after the 50 ps reference step, and the lock details; exits non-zero
when the simulation fails or the loop does not lock. A development check of the loop plan's
filter, not a figure of the IP.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from mirquad import measure, raw, spice  # noqa: E402

T_STEP = 602e-9


def main():
    workdir = os.path.join(ROOT, "build", "loop_behavioural")
    with open(os.path.join(ROOT, "benches", "loop_behavioural.sp")) as f:
        lines = f.read().splitlines()
    deck = spice.assemble("\n".join(lines[1:]), "tt", title=lines[0])
    try:
        spice.run(deck, workdir, name="loop_behavioural")
        d = raw.read(os.path.join(workdir, "loop_behavioural.raw"))
    except (spice.SimError, raw.RawError) as e:
        print(f"loop-behavioural: {e}", file=sys.stderr)
        return 1
    t = d["time"]
    ref = measure.crossings(t, d["v(refa)"], 0.5)
    div = measure.crossings(t, d["v(diva)"], 0.5)
    out = measure.crossings(t, d["v(outa)"], 0.5)
    ref = ref[(ref > T_STEP) & (ref < t[-1] - 2e-9)]
    locked, det = measure.lock(ref, div, out, 3.0e9, 250e6)
    te, err = measure.phase_error(ref, div)
    settle = measure.settle_time(te, err, T_STEP)
    print(f"locked = {int(locked)}")
    print(f"settle_ns = {settle * 1e9:.1f}")
    print(f"err_mean_ps = {det['err_mean'] * 1e12:.2f}")
    print(f"err_drift_ps = {det['err_drift'] * 1e12:.3f}")
    print(f"f_err_ppm = {det['f_err_rel'] * 1e6:.2f}")
    if not locked:
        print(f"not locked: {det['reason']}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
