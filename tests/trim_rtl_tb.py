"""cocotb module of tests/test_trim.py: rtl/dcc_trim.sv in Icarus, answered with given decision
sequences. Each case gives the two passes' de-chopped decisions (7 each, bit 6 first); the
bench drives dcd_out = d XOR dcd_chop for the step under way (the step is known from the trial
on trim: within a pass the trial of bit k has bit k as its lowest set bit), records the codes
that trim takes under each chop in order (the trials, and whatever the RTL drives after them),
reads trim, c0, c1 and fail at done, and writes one JSON line a case to $TRIM_RESULTS."""
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer


def lowest_set_bit(v):
    return (v & -v).bit_length() - 1


@cocotb.test()
async def sequences(dut):
    with open(os.environ["TRIM_CASES"]) as f:
        cases = json.load(f)
    out = open(os.environ["TRIM_RESULTS"], "w")
    cocotb.start_soon(Clock(dut.clk, 4, unit="ns").start())
    dut.rst_n.value = 0
    dut.run.value = 0
    dut.clear.value = 0
    dut.dcd_out.value = 0
    await Timer(10, unit="ns")
    dut.rst_n.value = 1
    for case in cases:
        seq = case["d"]                      # [[7 decisions of pass 0], [7 of pass 1]]
        dut.clear.value = 1
        await FallingEdge(dut.clk)
        await FallingEdge(dut.clk)
        dut.clear.value = 0
        dut.run.value = 1
        record = {"name": case["name"], "done": 0}
        codes = [[], []]                     # the codes on trim under chop 0 and 1, in order
        for _ in range(2 * 7 * 96 + 40):
            await FallingEdge(dut.clk)
            trim = int(dut.trim.value)
            chop = int(dut.dcd_chop.value)
            if not codes[chop] or codes[chop][-1] != trim:
                codes[chop].append(trim)
            step = 6 - lowest_set_bit(trim) if trim else 6
            d = seq[chop][step] if 0 <= step < 7 else 0
            dut.dcd_out.value = d ^ chop
            if int(dut.done.value):
                record = {"name": case["name"], "done": 1, "trim": trim,
                          "c0": int(dut.c0.value), "c1": int(dut.c1.value),
                          "fail": int(dut.fail.value), "codes0": codes[0],
                          "codes1": codes[1]}
                break
        dut.run.value = 0
        out.write(json.dumps(record) + "\n")
        await RisingEdge(dut.clk)
    out.close()
