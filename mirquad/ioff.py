"""The IP's off current (the design review, R23; the architecture, section Budgets): the whole
supply current of the top level `mirquad` with the IP off, as the controller leaves it in reset
and IDLE, in one short run of the whole transistor deck.

The run: cells/mirquad.sp's `mirquad`, its instance written by port name from the parsed
subcircuit (mirquad.fit.cell), each port driven by what its name says:
  refclk        the reference running at 250 MHz (the controller runs on it in IDLE), a pulse
                with 15 ps edges through R_CLK, as in the loop decks
  vdd*          the IP's supplies, each from its own source at the corner's VDD: the figure is
                the sum of their currents
  vss           ground
  en, gate_en   low (the bias, regulator, pump, detector and buffers off; the gate's bootstrap
                domain and its refresh clock parked), and every other control bit at the value
                that the controller holds in reset and IDLE (IDLE below: the hold off, close and
                cp_en low, ring_rst low, band 0, icp = cp_table[0], nsel 4, trim 64, dcd_clk
                and dcd_chop low), each a DC level through R_BIT
  ph0..ph270, ck_wr, dcd_out
                their loads as the architecture gives them (mirquad.loopdeck.output_loads), on a
                separate bench supply that the figure does not count; div_clk a wire load
A pin that the run does not know fails the deck with its name, never floats. Every node starts
at 0 with the supply at VDD from time 0 (no operating point: the gate's bootstrap capacitors),
so vreg starts at 0 and the ring is stopped.

The figure: the mean of the summed supply current over the last AVG_PERIODS whole reference
periods of a RUN_PERIODS run (from a reference rising edge), once settled: the means of the
window's two halves must agree within SETTLE_REL of the larger plus SETTLE_ABS; a run that has
not settled, or whose vreg has risen past VREG_MAX (the ring could run), gives no figure.
"""
import math

import numpy as np

from mirquad import cptable, fit, loopdeck, raw, spice

F_REF = loopdeck.F_REF
T_REF = loopdeck.T_REF
REF_DELAY = 0.5e-9        # the reference's first rising edge (its 50 % point)
EDGE = 15e-12             # the reference's rise and fall times
RUN_PERIODS = 64          # 256 ns
AVG_PERIODS = 16          # the figure's window: the last 16 periods (64 ns, from 192 ns)
SETTLE_REL = 0.05         # the two halves of the window agree within 5 % of the larger
SETTLE_ABS = 0.05e-6      # plus 50 nA
VREG_MAX = 0.05           # vreg above 50 mV anywhere in the window: not an off state
TMAX = 20e-12             # largest step: the reference's edges and the refresh clock (100 ps
                          # stopped the deck at its first edge: timestep too small)
# the controller's outputs in reset and IDLE (rtl/seq.sv, rtl/bandcal.sv, rtl/dcc_trim.sv;
# the logic bench's reset case checks them): bit vectors by their value, single bits 0 or 1
IDLE = {"en": 0, "gate_en": 0, "hold": 0, "close": 0, "cp_en": 0, "ring_rst": 0,
        "dcd_clk": 0, "dcd_chop": 0, "band": 0, "icp": cptable.TABLE[0], "nsel": 4,
        "hsel": 0, "trim": 64}
WIDTH = {"band": 3, "icp": 4, "nsel": 3, "hsel": 2, "trim": 7}
LOADED = ("ph0", "ph90", "ph180", "ph270", "ck_wr", "dcd_out")   # output_loads() drives these
WIRED = ("div_clk",)      # outputs with a wire load only


class IoffError(RuntimeError):
    """A deck that can't be written for the top level's pins, or a run that gives no figure."""


def control_level(port):
    """The IDLE level (0 or 1) of a control pin: `en`, `close`, ... or bit k of a vector
    `band0`.. `trim6`; None for a pin that is no control bit."""
    if port in IDLE and port not in WIDTH:
        return IDLE[port]
    for name, w in WIDTH.items():
        if port.startswith(name) and port[len(name):].isdigit():
            k = int(port[len(name):])
            if k >= w:
                raise IoffError(f"pin {port}: bit {k} of {name} is past its {w} bits")
            return (IDLE[name] >> k) & 1
    return None


def supplies(ports):
    """The supply pins (vdd, vdd...) of a port list, in order."""
    return [p for p in ports if p.startswith("vdd")]


def deck_lines(ports):
    """The bench lines around the top level for its ports (lower-case names, in order): the
    sources, the loads and the instance. Raises IoffError on a pin it does not know, on no
    supply or no ground pin, or on a pin listed twice."""
    ports = [p.lower() for p in ports]
    if len(set(ports)) != len(ports):
        raise IoffError(f"a pin listed twice in {ports}")
    sup = supplies(ports)
    if not sup:
        raise IoffError("the top level has no vdd pin")
    if "vss" not in ports:
        raise IoffError("the top level has no vss pin")
    if "refclk" not in ports:
        raise IoffError("the top level has no refclk pin")
    lines = ["Vddb vddb 0 dc {vdd}", ".include kitcells.sp"]
    lines += [f"V{p} {p} 0 dc {{vdd}}" for p in sup]
    hi = T_REF / 2 - EDGE
    lines += [f"Vref ref_s 0 pulse(0 {{vdd}} {(REF_DELAY - EDGE / 2) * 1e9:.4f}n "
              f"{EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p {hi * 1e9:.4f}n {T_REF * 1e9:.4f}n)",
              f"Rref ref_s refclk {loopdeck.R_CLK}", "Cw_ref refclk 0 {cw*cscale}"]
    nets = []
    unknown = []
    for p in ports:
        if p in sup or p == "refclk" or p in LOADED:
            nets.append(p)
        elif p == "vss":
            nets.append("0")
        elif p in WIRED:
            nets.append(p)
            lines.append(f"Cw_{p} {p} 0 {{cw*cscale}}")
        else:
            try:
                lvl = control_level(p)
            except IoffError as e:
                unknown.append(str(e))
                continue
            if lvl is None:
                unknown.append(p)
                continue
            nets.append(p)
            lines += loopdeck.level(f"c_{p}", p, bool(lvl))
    if unknown:
        raise IoffError(f"top-level pins the off-current run does not know: {unknown}")
    missing = [p for p in LOADED if p not in ports]
    if missing:
        raise IoffError(f"the top level lacks the outputs {missing} that the run loads")
    lines.append("Xdut " + " ".join(nets) + " mirquad")
    lines += loopdeck.output_loads()
    return lines


def deck(corner, numerics=None, ports=None):
    """The whole deck at a corner; ports default to cells/mirquad.sp's `mirquad`."""
    if ports is None:
        try:
            ports = fit.cell("mirquad")["ports"]
        except fit.FitError as e:
            raise IoffError(str(e)) from None
    sup = supplies([p.lower() for p in ports])
    t_stop = RUN_PERIODS * T_REF + REF_DELAY
    lines = [loopdeck.options(numerics)] + deck_lines(ports)
    save = " ".join([f"i(v{p})" for p in sup] + ["v(refclk)", "v(xdut.vreg)"])
    lines += [".options method=trap",
              f".tran 1p {t_stop * 1e9:.4f}n 0 {TMAX * 1e12:.0f}p uic",
              ".control", "set filetype=binary", "run", f"write ioff.raw {save}",
              f"echo {spice.SENTINEL}", ".endc"]
    return spice.assemble("\n".join(lines), corner, title="mirquad off current")


def mean_over(t, y, t0, periods, period=T_REF):
    """Mean of the piecewise-linear y(t) over [t0, t0 + periods * period] (trapezoids on the
    simulator's grid, the ends interpolated). Raises IoffError on a garbled series or a window
    outside it."""
    try:
        t = np.asarray(t, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise IoffError("a waveform that is not numeric") from None
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise IoffError("time and value must be equal 1-D arrays of 2 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise IoffError("a waveform holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise IoffError("time does not increase")
    if not (isinstance(periods, int) and periods >= 1 and period > 0):
        raise IoffError(f"the window needs a whole number of periods >= 1, not {periods!r}")
    a, b = float(t0), float(t0) + periods * period
    tol = 1e-6 * period
    if a < t[0] - tol or b > t[-1] + tol:
        raise IoffError(f"window [{a:.4e}, {b:.4e}] s lies outside the run "
                        f"[{t[0]:.4e}, {t[-1]:.4e}] s")
    b = min(b, float(t[-1]))
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (b - a))


def figures(data, sup, t_end=None):
    """{ioff_ua, ioff_first_ua, ioff_second_ua, ioff_vreg_mv} from a run's data (names as
    raw.read gives them: time, i(vvdd), v(xdut.vreg)): the supplies' summed current, positive
    out of the sources, over the last AVG_PERIODS periods before t_end (default the run's
    end, rounded down to the reference's rising edges), its two halves, and vreg's highest
    value there. Raises IoffError for a missing trace, an unsettled run or vreg risen."""
    need = ["time", "v(xdut.vreg)"] + [f"i(v{p})" for p in sup]
    missing = [n for n in need if n not in data]
    if not sup or missing:
        raise IoffError(f"the run lacks {missing or 'a supply'}")
    t = np.asarray(data["time"], dtype=float)
    i = -sum(np.asarray(data[f"i(v{p})"], dtype=float) for p in sup)
    end = float(t[-1]) if t_end is None else float(t_end)
    k_end = math.floor((end - REF_DELAY) / T_REF + 1e-6)
    t0 = REF_DELAY + (k_end - AVG_PERIODS) * T_REF
    if t0 < REF_DELAY:
        raise IoffError(f"the run ends at {end * 1e9:.2f} ns, before {AVG_PERIODS} whole "
                        "reference periods")
    half = AVG_PERIODS // 2
    mean = mean_over(t, i, t0, AVG_PERIODS)
    a = mean_over(t, i, t0, half)
    b = mean_over(t, i, t0 + half * T_REF, AVG_PERIODS - half)
    if abs(a - b) > SETTLE_REL * max(abs(a), abs(b)) + SETTLE_ABS:
        raise IoffError(f"the supply current has not settled: {a * 1e6:.4g} uA then "
                        f"{b * 1e6:.4g} uA over the window's two halves")
    w = (t >= t0) & (t <= t0 + AVG_PERIODS * T_REF)
    vreg = float(np.max(np.asarray(data["v(xdut.vreg)"], dtype=float)[w]))
    if not vreg <= VREG_MAX:
        raise IoffError(f"vreg reaches {vreg * 1e3:.1f} mV in the window: the ring is not "
                        "held stopped")
    return {"ioff_ua": mean * 1e6, "ioff_first_ua": a * 1e6, "ioff_second_ua": b * 1e6,
            "ioff_vreg_mv": vreg * 1e3, "ioff_window_ns": AVG_PERIODS * T_REF * 1e9}


def read(path, sup):
    """figures() of a run's raw file."""
    try:
        d = raw.read(path)
    except (raw.RawError, OSError) as e:
        raise IoffError(f"{path}: {e}") from None
    return figures(d, sup)


def main(argv=None):
    """python -m mirquad.ioff CORNER [--dir D]: the run alone, its figures printed."""
    import argparse
    import os
    import time
    ap = argparse.ArgumentParser(prog="python -m mirquad.ioff")
    ap.add_argument("corner")
    ap.add_argument("--dir", default=None)
    a = ap.parse_args(argv)
    wd = os.path.abspath(a.dir or os.path.join(spice.ROOT, "build", "ioff", a.corner))
    t0 = time.time()
    from mirquad import kit
    kit.write(loopdeck.KIT_CELLS, wd)
    spice.run(deck(a.corner), wd, name="ioff", timeout=3600)
    sup = supplies(fit.cell("mirquad")["ports"])
    for k, v in read(os.path.join(wd, "ioff.raw"), sup).items():
        print(f"{k} = {v:.6g}")
    print(f"wall_s = {time.time() - t0:.1f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
