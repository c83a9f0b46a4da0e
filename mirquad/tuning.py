"""The ring group's tuning runs, shared by the ring and loop benches.

The ring group is the regulator, the ring and its eight phase buffers, each buffer loaded with
its next stage as in the top level: the quadrature outputs with 5 fF of wire and a kit BUFx2
input, the 45-degree phase with the divider chain, the 225-degree phase with the duty-cycle
corrector and the output buffer (10 fF and a kit BUFx4 on ck_wr), and the 135- and 315-degree
phases with copies of the corrector and divider inputs. vc comes from a staircase source through
100 ohm onto C3, as the filter would hold it. Every run starts from a supply ramp with every node
at 0 and no .ic, with the ring's rst held over the ramp (R7).

A run measures, at each vc level, the frequency of ph0's rising edges over the second half of
the level's hold time, and the mean regulator output over the same window.
"""
import os

import numpy as np

from mirquad import kit, measure, raw, spice

KIT_CELLS = ["INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"]
RAMP_NS = 1.0      # supply ramp
RST_NS = 2.0       # ring reset held until here
FIRST_NS = 3.0     # first vc level starts here
START_NS = 25.0    # extra hold of the first level: the bias block's start-up (its current reaches
                   # 90 % 18 ns after the ramp at tt, 33 ns at ss_hot) and the regulator's settling


def drive(name, node, high, supply="vddb"):
    """A VDD-level control bit through a kit inverter from an ideal DC level (bench driver)."""
    level = "0" if high else "{vdd}"
    return [f"V_{name} {name}_s 0 {level}",
            f"Xd_{name} 0 {supply} {name}_s {node} INVx1_ASAP7_75t_R"]


def pulse_drive(name, node, pulse, supply="vddb"):
    """A control waveform through a kit inverter; `pulse` is the inverted source's spec."""
    return [f"V_{name} {name}_s 0 {pulse}",
            f"Xd_{name} 0 {supply} {name}_s {node} INVx1_ASAP7_75t_R"]


def supplies(vdd_node="vdd"):
    """The DUT supply (ramped from 0) and the bench drivers' own supply."""
    return [f"V{vdd_node} {vdd_node} 0 pwl(0 0 {RAMP_NS}n {{vdd}})",
            "Vddb vddb 0 pwl(0 0 0.5n {vdd})"]


def output_loads():
    """Loads of the quadrature outputs and ck_wr, powered by the bench supply."""
    out = []
    for p in ("ph0", "ph90", "ph180", "ph270"):
        out += [f"Cl_{p} {p} 0 {{5f*cscale}}",
                f"Xl_{p} 0 vddb {p} nc_{p} BUFx2_ASAP7_75t_R"]
    out += ["Cl_ckwr ck_wr 0 {10f*cscale}",
            "Xl_ckwr 0 vddb ck_wr nc_ckwr BUFx4_ASAP7_75t_R"]
    return out


def ring_group(band, nsel=(0, 0, 1), trim=64):
    """Netlist of the ring group (see the module's text) with its drivers and loads."""
    lines = ["* ring group: regulator, ring, phase buffers and their next stages",
             "Xbias en iref_cp iref_ldo iref_dcd vdd 0 bias",
             "Xldo vc en iref_ldo vreg vdd 0 ldo",
             "Xring band0 band1 band2 ring_rst a0 a1 a2 a3 a0b a1b a2b a3b vreg 0 ring",
             "Xb000 a0 a0b ph0 vdd 0 phbuf", "Xb045 a1 a1b ph45 vdd 0 phbuf",
             "Xb090 a2 a2b ph90 vdd 0 phbuf", "Xb135 a3 a3b ph135 vdd 0 phbuf",
             "Xb180 a0b a0 ph180 vdd 0 phbuf", "Xb225 a1b a1 ph225 vdd 0 phbuf",
             "Xb270 a2b a2 ph270 vdd 0 phbuf", "Xb315 a3b a3 ph315 vdd 0 phbuf",
             "Xdiv ph45 nsel0 nsel1 nsel2 div_clk vdd 0 div",
             "Xdcc ph225 trim0 trim1 trim2 trim3 trim4 trim5 trim6 ckd vdd 0 dcc",
             "Xob ckd ck_wr vdd 0 outbuf",
             "Xdcc_dummy ph135 trim0 trim1 trim2 trim3 trim4 trim5 trim6 ckd_dummy vdd 0 dcc",
             "Xdiv_dummy ph315 0 vdd mod_dummy div23_out_dummy vdd 0 div23",
             "Cdiv div_clk 0 {3f*cscale}",
             "Cw_vreg vreg 0 {cw*cscale}"]
    for n in ("ph45", "ph135", "ph225", "ph315", "ckd", "ckd_dummy", "div23_out_dummy",
              "mod_dummy"):
        lines.append(f"Cw_{n} {n} 0 {{cw*cscale}}")
    lines += output_loads()
    lines += drive("en", "en", 1)
    for i in range(3):
        lines += drive(f"band{i}", f"band{i}", (band >> i) & 1)
        lines += drive(f"nsel{i}", f"nsel{i}", nsel[i])
    for i in range(7):
        lines += drive(f"trim{i}", f"trim{i}", (trim >> i) & 1)
    # ring reset: high over the supply ramp, then low (the inverted source falls... rises)
    lines += pulse_drive("ring_rst", "ring_rst", f"pwl(0 0 {RST_NS}n 0 {RST_NS + 0.02}n {{vdd}})")
    return lines


def hold_for(v, hold_ns):
    """Hold time of a level: longer at the bottom of the window, where the ring is slowest
    (0.2 GHz at 0.20 V at ss_cold: its 10.8 ns window holds at least two rising edges)."""
    if v < 0.235:
        return max(hold_ns, 18.0)
    if v < 0.305:
        return max(hold_ns, 8.0)   # 0.59 GHz at 0.25 V at ss_cold: 4.8 ns is 2.8 periods
    return max(hold_ns, 3.5)


def staircase(levels, hold_ns):
    """PWL of vc: 0 until FIRST_NS - 1, a 1 ns ramp to the first level, held START_NS longer
    than the others, then steps of 20 ps. Returns the PWL and the end time in ns."""
    pts = [(0.0, 0.0), (FIRST_NS - 1.0, 0.0), (FIRST_NS, levels[0])]
    t = FIRST_NS + START_NS
    for i, v in enumerate(levels):
        if i:
            pts.append((t + 0.02, v))
        t += hold_for(v, hold_ns)
        pts.append((t, v))
    return "pwl(" + " ".join(f"{a:.3f}n {b:.5f}" for a, b in pts) + ")", t


def windows(levels, hold_ns):
    """Measurement window of each level in ns: the last 60 % of its hold time; the first
    level's window also takes the second half of the start-up time, so that the slowest ring
    (0.2 GHz) shows two periods. The bias block may still be settling then, so the first
    level's reading can carry about 2 % of start-up error (the note on the first window)."""
    out, t = [], FIRST_NS + START_NS
    for i, v in enumerate(levels):
        h = hold_for(v, hold_ns)
        a = t + 0.4 * h if i else FIRST_NS + 0.5 * START_NS + 0.4 * h
        out.append((a, t + h))
        t += h
    return out


def run_band(corner, band, levels, workdir, hold_ns=3.0, step_ps=3.0, name=None, wires=None):
    """Tuning of one band over the vc levels: list of (vc, f_hz, vreg) tuples.

    f_hz is 0 where ph0 shows fewer than two rising edges in the window (a stopped ring)."""
    name = name or f"tune_b{band}"
    os.makedirs(workdir, exist_ok=True)
    kit.write(KIT_CELLS, workdir)
    pwl, t_end = staircase(levels, hold_ns)
    body = supplies() + ["Vvc vcs 0 " + pwl, "Rvc vcs vc {100*rscale}",
                         "Cvc vc 0 {1.47p*cscale}", ".include kitcells.sp"]
    body += ring_group(band)
    body += [f".tran {step_ps}p {t_end:.3f}n uic",
             ".control", "set filetype=binary", "run",
             f"write {name}.raw v(ph0) v(vreg) v(vc)",
             f"echo {spice.SENTINEL}", ".endc"]
    deck = spice.assemble("\n".join(body), corner, wires, title=f"ring group tuning, band {band}")
    spice.run(deck, workdir, name=name)
    data = raw.read(os.path.join(workdir, name + ".raw"), ["time", "v(ph0)", "v(vreg)"])
    vdd = spice.corner_values(corner)["vdd"]
    t, ph0, vreg = data["time"], data["v(ph0)"], data["v(vreg)"]
    edges = measure.crossings(t, ph0, vdd / 2, "rise")
    out = []
    for v, (a, b) in zip(levels, windows(levels, hold_ns)):
        e = edges[(edges >= a * 1e-9) & (edges <= b * 1e-9)]
        f = measure.frequency(e) if len(e) >= 2 else 0.0
        m = (t >= a * 1e-9) & (t <= b * 1e-9)
        out.append((v, f, float(np.mean(vreg[m])) if m.any() else float("nan")))
    return out
