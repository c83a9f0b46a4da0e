"""The phase buffers, their bias line and the ring's even taps as the cells hold them (R23, R24):
the ports that every caller writes, phbufq at four times phbuf's fins device by device, one
enable path in each, and the even taps' capacitors trimmed by the extra gate load while the odd
taps keep theirs. A cell that has lost a device or a port fails here by name."""
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def subckt(cell, name=None):
    name = name or cell
    text = open(os.path.join(ROOT, "cells", cell + ".sp")).read()
    m = re.search(rf"^\.subckt {name} ([^\n]*)$(.*?)^\.ends {name}\b", text, re.M | re.S)
    assert m, f"no subcircuit {name} in cells/{cell}.sp"
    devs = {}
    for line in m.group(2).splitlines():
        if re.match(r"N\S*\s", line):
            t = line.split()
            devs[t[0]] = (t[1:5], int(re.search(r"nfin=(\d+)", line).group(1)))
    return m.group(1).split(), devs


def test_ports_as_the_architecture_fixes_them():
    assert subckt("phbuf")[0] == "inp inn en ibias out vdd vss".split()
    assert subckt("phbufq")[0] == "inp inn en ibias out vdd vss".split()
    assert subckt("bias")[0] == "en iref_cp iref_ldo iref_dcd ibuf vdd vss".split()


def test_phbufq_is_phbuf_at_four_times_device_by_device():
    _, b = subckt("phbuf")
    _, q = subckt("phbufq")
    assert set(b) == set(q)
    for d, (nodes, n) in b.items():
        assert q[d][0] == nodes, d
        want = n if d in ("Nei", "Nej", "Noff") else 4 * n
        assert q[d][1] == want, (d, q[d][1], want)


def test_tails_sit_on_the_bias_line_and_the_enable_parks_node_o():
    for cell in ("phbuf", "phbufq"):
        _, d = subckt(cell)
        tails = [k for k, (nodes, _) in d.items() if nodes[1] == "ibias"]
        assert sorted(tails) == ["Nta", "Ntb"], cell
        assert d["Noff"][0][:3] == ["o", "enb", "vss"], cell
        assert d["Nei"][0][1] == "en" and d["Nej"][0][1] == "en", cell
    _, bias = subckt("bias")
    # en low pulls the line to vdd (every tail off)
    assert bias["Nbo"][0][:3] == ["ibuf", "en", "vdd"]


def caps(text):
    return {m.group(1): m.group(2) for m in re.finditer(r"^Cd_(\S+) \S+ vss \{(\S+)\*cscale\}",
                                                       text, re.M)}


def test_even_taps_trimmed_by_the_extra_gate_and_odd_taps_kept():
    c = caps(open(os.path.join(ROOT, "cells", "ring.sp")).read())
    assert sorted(c) == sorted(["a0", "a1", "a2", "a3", "a0b", "a1b", "a2b", "a3b"])
    even = {c[k] for k in ("a0", "a2", "a0b", "a2b")}
    odd = {c[k] for k in ("a1", "a3", "a1b", "a3b")}
    assert odd == {"65f"} and len(even) == 1
    trim = 65 - float(even.pop().rstrip("f"))
    # 240 extra pair fins on each side of a tap pair (two phbufq pairs a tap, 320 fins against
    # phbuf's 80), at 0.058 fF a fin: 27.9 fF; a trim of half or twice that fails
    assert trim == pytest.approx(2 * 240 * 0.058, rel=0.05)
