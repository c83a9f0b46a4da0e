"""Measurements of the bootstrapped gate (cells/cbtg.sp) and its refresh clock (cells/cbtg_clk.sp).

The gate is the loop filter's third-pole resistor R3 and the loop switch SW1 (the architecture,
sections Blocks and Budgets; the design review, R4, R11, R14). This module reads the cells' text,
flattens the devices of an instance into the node names that ngspice writes to a rawfile, and
computes from a transient run:

  ron           the gate's on-resistance at every time point, (v(vf) - v(vc)) / i, where i is the
                current through the gate from vf to vc (a 0 V source in series with its vc port)
  terminal      the worst |Vgs|, |Vgd| or |Vds| of any device, and |Vgb| where the device has no
                channel (the 1.1*VDD rule with the body read as the design review's R20 reads it;
                the body's junctions are held by the forward-bias rule)
  forward       the most forward bias of any junction: an NMOS n+ source or drain below its body
                (which must be vss, the p-substrate: an NMOS whose body is another node cannot be
                built in this kit and raises GateError), a PMOS p+ source or drain above its
                n-well, and an n-well below vss
  gate_body     the worst |Vgb|, channel or not (information only)

It also builds and runs the gate's two decks through mirquad.spice, so that they work inside
signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and outside it:

  run_ron          the gate with its refresh clock at a list of vf levels (Ron through the cycle,
                   the capacitance on vc, terminal and junction figures)
  run_seq          the controller's order from a supply ramp (reset, IDLE, POWERUP with the hold,
                   gen, the refresh under the hold, a reach slot, the close), at a given ramp
  regulator_input  the regulator's input capacitance, for the sequence runs
and the two functions that the loop model's bench calls, fit() and hold_fit().

Every function raises GateError (a ValueError) rather than return a figure from input that
cannot give one: a garbled or missing netlist line, a node or current the run did not write,
an empty window, a current too small to divide by.
"""
import math
import os
import re
from collections import namedtuple

import numpy as np

from mirquad import raw, spice


class GateError(ValueError):
    """A netlist, run or window from which a gate figure cannot be made."""


# ---- netlist text ---------------------------------------------------------------------------
Device = namedtuple("Device", "name d g s b model kind nfin")
Instance = namedtuple("Instance", "name nodes cell")
Cell = namedtuple("Cell", "name ports devices instances")
FlatDevice = namedtuple("FlatDevice", "path d g s b kind model")

GROUND = "0"
_PARAM = re.compile(r"^[a-z_][a-z0-9_]*=\S+$", re.I)


def _logical_lines(text):
    """The text's lines with '+' continuations joined and comments cut ('*' lines, ' $' and ';'
    to the end of a line); blank lines dropped. Yields (first physical line number, line)."""
    out = []
    for i, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        m = re.search(r"(^|\s)\$|;", s)
        if m:
            s = s[:m.start()].rstrip()
            if not s:
                continue
        if s.startswith("+"):
            if not out:
                raise GateError(f"line {i}: a continuation '+' with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
        else:
            out.append((i, s))
    return out


def read_cells(text, where="netlist"):
    """Every subcircuit of a netlist text, by lower-case name: its ports, its BSIM-CMG devices
    (lines starting with N: name d g s b model params) and its subcircuit instances (X lines).
    A device line that does not have four nodes, an nmos_*/pmos_* model and a whole nfin >= 1,
    a subcircuit with no .ends, or a device outside any subcircuit raises GateError."""
    cells = {}
    cur = None
    for n, line in _logical_lines(text):
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            if cur is not None:
                raise GateError(f"{where}:{n}: .subckt inside subcircuit {cur.name}")
            if len(tok) < 2:
                raise GateError(f"{where}:{n}: .subckt without a name")
            ports = [t.lower() for t in tok[2:] if not _PARAM.match(t)]
            cur = Cell(tok[1].lower(), ports, [], [])
            continue
        if head.startswith(".ends"):
            if cur is None:
                raise GateError(f"{where}:{n}: .ends without .subckt")
            cells[cur.name] = cur
            cur = None
            continue
        if head.startswith("."):
            continue
        kind = head[0]
        if kind in "nx" and cur is None:
            raise GateError(f"{where}:{n}: '{tok[0]}' outside any subcircuit")
        if kind == "n":
            cur.devices.append(_device(tok, f"{where}:{n}"))
        elif kind == "x":
            nodes = [t.lower() for t in tok[1:] if not _PARAM.match(t)]
            if len(nodes) < 2:
                raise GateError(f"{where}:{n}: instance '{tok[0]}' names no nodes or cell")
            cur.instances.append(Instance(head, nodes[:-1], nodes[-1]))
    if cur is not None:
        raise GateError(f"{where}: subcircuit {cur.name} has no .ends")
    return cells


def _device(tok, where):
    if len(tok) < 6:
        raise GateError(f"{where}: device line '{' '.join(tok)}' has fewer than four nodes "
                        "and a model (garbled)")
    name, d, g, s, b, model = tok[:6]
    for node in (d, g, s, b):
        if "=" in node:
            raise GateError(f"{where}: device {name}: '{node}' in a node's place (garbled)")
    model = model.lower()
    m = re.match(r"^(nmos|pmos)_\w+$", model)
    if not m:
        raise GateError(f"{where}: device {name}: model '{model}' is not an nmos_* or pmos_* "
                        "card (garbled)")
    params = {}
    for t in tok[6:]:
        if not _PARAM.match(t):
            raise GateError(f"{where}: device {name}: '{t}' is not name=value (garbled)")
        k, _, v = t.partition("=")
        params[k.lower()] = v
    try:
        nfin = int(params["nfin"])
    except (KeyError, ValueError):
        raise GateError(f"{where}: device {name}: no whole nfin") from None
    if nfin < 1:
        raise GateError(f"{where}: device {name}: nfin={nfin}")
    return Device(name.lower(), d.lower(), g.lower(), s.lower(), b.lower(), model,
                  "n" if m.group(1) == "nmos" else "p", nfin)


def flatten(cells, instances, ground=GROUND):
    """The devices of top-level instances [(name, [nodes], cell)], with every node named as
    ngspice writes it: a port becomes the node it is tied to, an internal node of instance xg
    becomes 'xg.node' (nested: 'xg.xs.node'); 'gnd' and '0' are the ground node."""
    out = []
    for name, nodes, cell in instances:
        _flatten(cells, name.lower(), [n.lower() for n in nodes], cell.lower(), out, ground, 0)
    return out


def _flatten(cells, path, nodes, cellname, out, ground, depth):
    if depth > 8:
        raise GateError(f"{path}: subcircuits nested deeper than 8 (a loop?)")
    if cellname not in cells:
        raise GateError(f"{path}: cell '{cellname}' is not in the netlist")
    c = cells[cellname]
    if len(nodes) != len(c.ports):
        raise GateError(f"{path}: {len(nodes)} nodes for cell {c.name}'s {len(c.ports)} ports")
    amap = dict(zip(c.ports, nodes))

    def name(n):
        if n in amap:
            n = amap[n]
            return ground if n in ("0", "gnd") else n
        return ground if n in ("0", "gnd") else f"{path}.{n}"

    for d in c.devices:
        out.append(FlatDevice(f"{path}.{d.name}", name(d.d), name(d.g), name(d.s), name(d.b),
                              d.kind, d.model))
    for x in c.instances:
        _flatten(cells, f"{path}.{x.name}", [name(n) for n in x.nodes], x.cell, out, ground,
                 depth + 1)


def check_bodies(devices, ground=GROUND):
    """Raise GateError if an NMOS body is any node but vss (the ground): this kit draws no
    isolated p-well, so such a device cannot be built."""
    if not devices:
        raise GateError("no devices to check")
    bad = [d.path for d in devices if d.kind == "n" and d.b != ground]
    if bad:
        raise GateError("NMOS whose body is not vss (not buildable in this kit, one well layer "
                        "and no deep n-well): " + ", ".join(bad))


def nodes_of(devices):
    """The nodes that a set of flattened devices touch (ground left out), sorted."""
    return sorted({n for d in devices for n in (d.d, d.g, d.s, d.b)} - {GROUND})


# ---- waveforms -------------------------------------------------------------------------------
def voltage(data, node):
    """v(node) from a rawfile's vectors (ground gives zeros); a node the run did not write
    raises GateError."""
    if node == GROUND:
        return np.zeros_like(data["time"])
    key = f"v({node})"
    if key not in data:
        raise GateError(f"node {node} is missing from the run (no {key} in the rawfile)")
    return data[key]


def _mask(t, window):
    if window is None:
        m = np.ones(t.size, bool)
    else:
        t0, t1 = window
        if not t1 > t0:
            raise GateError(f"window {window}: its end is not after its start")
        m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        raise GateError(f"window {window} holds {int(m.sum())} time points")
    return m


def _windows_mask(t, windows):
    if not windows:
        raise GateError("no window given")
    m = np.zeros(t.size, bool)
    for w in windows:
        m |= _mask(t, w)
    return m


# The body terminal (the design review, R20): gate to body counts only where the device has no
# channel; a gate over its channel counts against the channel's terminals (source and drain). A
# channel is taken as present where the gate stands VT_CHANNEL or more beyond the nearer channel
# terminal (an NMOS gate above the lower of source and drain, a PMOS gate below the higher): with
# less, the device is off and its gate-to-body voltage counts as a pair ('gb'). VT_CHANNEL is
# where the channel carries ten times its off current, a decade of weak inversion: one fin each of
# nmos_lvt, _rvt and _slvt at Vds = 50 mV, tt, carry 0.81 nA together at Vgs = 0, 5.3 nA at
# 0.05 V, 35 nA at 0.10 V and 0.21 uA at 0.15 V; the three PMOS cards 0.90, 5.9, 37 and 197 nA
# (own dc sweeps). The closed gate's P connect switch NSPA sits at about 0.15 V (it carries only
# gp's leakage), so a VT_CHANNEL of 0.15 V would count its boosted-down gate (-0.45 V) against
# its well (vdd): 1.65 VDD.
VT_CHANNEL = 0.06


def channel_on(kind, vg, vd, vs, vt=None):
    """True where a device has a channel (the rule above): arrays of gate, drain and source
    voltages, kind 'n' or 'p'; vt defaults to VT_CHANNEL."""
    vt = VT_CHANNEL if vt is None else vt
    vg, vd, vs = (np.asarray(x, float) for x in (vg, vd, vs))
    if kind == "n":
        return vg - np.minimum(vd, vs) >= vt
    if kind == "p":
        return np.maximum(vd, vs) - vg >= vt
    raise GateError(f"device kind {kind!r} is neither 'n' nor 'p'")


def terminal_stress(devices, data, windows=None, body=True):
    """The worst terminal-pair voltage over the windows: (volts, device path, pair, time).
    pair is 'gs', 'gd', 'ds', or 'gb' (gate to body, counted only at the instants where the
    device has no channel: channel_on; body=False leaves it out). Ties go to the first device
    in the list."""
    t = data["time"]
    m = _windows_mask(t, windows) if windows is not None else _mask(t, None)
    best = (-1.0, None, None, None)
    cache = {}

    def v(n):
        if n not in cache:
            cache[n] = voltage(data, n)[m]
        return cache[n]

    for d in devices:
        pairs = [("gs", np.abs(v(d.g) - v(d.s))), ("gd", np.abs(v(d.g) - v(d.d))),
                 ("ds", np.abs(v(d.d) - v(d.s)))]
        if body:
            off = ~channel_on(d.kind, v(d.g), v(d.d), v(d.s))
            pairs.append(("gb", np.where(off, np.abs(v(d.g) - v(d.b)), 0.0)))
        for pair, x in pairs:
            k = int(np.argmax(x))
            if x[k] > best[0]:
                best = (float(x[k]), d.path, pair, float(t[m][k]))
    if best[1] is None:
        raise GateError("no devices")
    return best


def forward_bias(devices, data, windows=None, ground=GROUND):
    """The most forward bias of any junction over the windows: (volts, device path, junction,
    time); negative when every junction is reverse-biased throughout. Junctions: an NMOS
    source or drain (n+) against its body, which must be vss; a PMOS source or drain (p+)
    against its n-well (the body node); the n-well against vss."""
    check_bodies(devices, ground)
    t = data["time"]
    m = _windows_mask(t, windows) if windows is not None else _mask(t, None)
    best = (-math.inf, None, None, None)
    cache = {}

    def v(n):
        if n not in cache:
            cache[n] = voltage(data, n)[m]
        return cache[n]

    for d in devices:
        if d.kind == "n":
            terms = (("drain n+", v(d.b) - v(d.d)), ("source n+", v(d.b) - v(d.s)))
        else:
            terms = (("drain p+", v(d.d) - v(d.b)), ("source p+", v(d.s) - v(d.b)),
                     ("n-well", v(ground) - v(d.b)))
        for what, x in terms:
            k = int(np.argmax(x))
            if x[k] > best[0]:
                best = (float(x[k]), d.path, what, float(t[m][k]))
    if best[1] is None:
        raise GateError("no devices")
    return best


def gate_body(devices, data, windows=None):
    """The worst |Vg - Vb| over the windows, channel or not: (volts, device path). Information
    only (terminal_stress counts it where the device has no channel)."""
    t = data["time"]
    m = _windows_mask(t, windows) if windows is not None else _mask(t, None)
    best = (-1.0, None)
    for d in devices:
        x = float(np.max(np.abs(voltage(data, d.g)[m] - voltage(data, d.b)[m])))
        if x > best[0]:
            best = (x, d.path)
    if best[1] is None:
        raise GateError("no devices")
    return best


def ron(v_f, v_c, i, imin=1e-7):
    """On-resistance at every point: (v_f - v_c) / i, with i the current through the gate from
    vf to vc. A point with |i| below imin (default 0.1 uA) or a sign of i against the voltage
    raises GateError: the run gave no current to divide by."""
    v_f, v_c, i = (np.asarray(x, float) for x in (v_f, v_c, i))
    if not (v_f.shape == v_c.shape == i.shape) or v_f.ndim != 1 or v_f.size < 2:
        raise GateError("ron: vf, vc and i must be 1-D arrays of one length (>= 2)")
    if not np.all(np.isfinite(v_f + v_c + i)):
        raise GateError("ron: NaN or inf in the waveforms")
    if np.any(np.abs(i) < imin):
        raise GateError(f"ron: the current through the gate falls below {imin:g} A")
    r = (v_f - v_c) / i
    if np.any(r <= 0):
        raise GateError("ron: the current flows against the voltage across the gate")
    return r


def window_stats(t, x, window):
    """(min, max, time-weighted mean) of x over window (t0, t1), at every time point inside
    it and the two ends (interpolated)."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if t.shape != x.shape or t.ndim != 1:
        raise GateError("window_stats: t and x must be 1-D arrays of one length")
    t0, t1 = window
    if not (t1 > t0 and t0 >= t[0] and t1 <= t[-1]):
        raise GateError(f"window ({t0:g}, {t1:g}) is not inside the run ({t[0]:g}, {t[-1]:g})")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    xx = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    if tt.size < 3:
        raise GateError(f"window ({t0:g}, {t1:g}) holds no time point of the run")
    mean = float(np.trapezoid(xx, tt) / (t1 - t0))
    return float(xx.min()), float(xx.max()), mean


def pole_hz(r_ohm, c_farad):
    """1 / (2 pi R C)."""
    if not (r_ohm > 0 and c_farad > 0):
        raise GateError(f"pole: R = {r_ohm!r}, C = {c_farad!r}")
    return 1.0 / (2 * math.pi * r_ohm * c_farad)


# ---- the gate's decks --------------------------------------------------------------------------
# Both decks load the gate as the top level does (cells/mirquad.sp): the filter lf on vf, its C3,
# the regulator's input and the wire on vc. The Ron run carries the regulator with its bias block,
# its output loaded by R_RING and C_RING standing for the ring (about 1 mA at vreg 0.4 V), the bias
# block's pump and detector outputs by R_IREF each; the cold start carries its input capacitance. The refresh clock takes the reference from a bench inverter of
# two BSIM-CMG devices (a real source impedance and real edges), driven by an ideal pulse: ref
# rises at 4k ns and falls at 4k + 2 ns, where the gate swaps its capacitors. Control bits (en,
# close, hold, hsel) come through R_BIT. The supply ramps from 0 in RAMP_NS with every node at 0.
# The maximum step is MAXSTEP_PS: see the note on the gate bench's time step.
PERIOD_NS = 4.0
RAMP_NS = 1.0
MAXSTEP_PS = 80
# Truncation-error control: (chgtol in C, trtol) tried in turn. The default chgtol (1e-14 C) leaves
# every femtofarad node outside the step control, and ngspice then stops with "timestep too small"
# on these cards (the note on the gate bench's time step); a run that stops so is run again with the
# next, finer pair.
NUMERICS = (("1e-17", "20"), ("1e-18", "7"))
R_BIT = "{1k*rscale}"
R_RING = 400
C_RING = "1p"
R_IREF = "25k"
# The cold start stands a capacitor for the regulator's input, its value measured at the corner
# (by the Ron run's charge over each vc step, or regulator_input()): its input pairs add nothing else
# to vc while the hold holds it, and leaving its devices out of the 800 ns run saves a third of it
# (the design review, R19).
# The Ron run checks that the regulator runs: vreg moves by ALPHA_MIN of vc's step or more between
# its lowest and highest level (the architecture allows vreg = a vc + (1 - a) Vb with a >= 0.25).
ALPHA_MIN = 0.2
# Ron run: a start-up at the first level (0.35 V, where the P half's weak refresh switches settle
# its gate fastest), then one level after another; each level is reached by a 0.5 ns ramp of vf
# RAMP_GAP_NS after the previous window closes, at least one swap before its own window, and
# measured over one whole reference cycle that opens WINDOW_OPEN_NS after a rising edge of ref (so
# it holds one swap, at 4k + 2 ns, and one rising edge). A level below the one before waits one more
# cycle: vc lags vf against the test current's direction there until C3 has followed the step, and
# Ron is read only where the current through the gate keeps its direction.
START_NS = 44.0
LEVEL_NS = 8.0
WINDOW_OPEN_NS = 1.0
RAMP_GAP_NS = 0.2
V_TEST = 0.020           # vc is pulled V_TEST below vf through R_TEST: about 7 uA through the gate
R_TEST = "2k"
LEVELS_BENCH = (0.35, 0.15, 0.20, 0.25, 0.35, 0.45, 0.50, 0.55)
# Cold start (the design review, R11), times from POWERUP's start: the hold on from it, the first
# count at 160 ns (power-up 128 ns and 8 settle cycles), the search closes at 768 ns: hold falls,
# close rises one cycle later (break before make); then I_TEST flows into vc through the gate
# into the filter.
T_FIRST_NS = 160.0
T_CLOSE_NS = 768.0
T_CLOSED_NS = 772.0      # close rises here (a rising edge of ref)
I_TEST = 20e-6
W_AFTER_NS = (773.0, 777.0)    # the first reference cycle after close, its swap 774 ns in
W_STEADY_NS = (789.0, 793.0)   # four cycles later
T_HOLD_STOP_NS = 794.0

# The controller's order from a supply ramp (the design review, R20; the architecture, section
# Controller), each edge at a rising edge of ref, times from POWERUP's start T_PU:
#   reset and IDLE   the supply ramps from 0 in ramp_ns; en, gen, hold and close low; the reference
#                    starts 1 ns after the ramp; vf sinks (nothing holds it); IDLE_NS of it after
#                    the ramp's end
#   POWERUP          en and the hold on (hsel 00, VDD/2) at T_PU; gen rises T_GATE_NS later (the
#                    controller's T_GATE, 16 reference cycles), and the refresh runs under the hold
#   first count      T_FIRST_NS (the figures of R11)
#   reach slot       hsel 10 (0.68 VDD, the window's upper edge) over REACH_NS, then back to VDD/2:
#                    the third band's slot, so that C2 (behind R2, 171 to 226 ns) has settled
#                    enough by the close for the current through the gate to keep its direction
#                    in the first cycle after it (with the slot in the last band's place, 448 to
#                    608 ns, vf stood 17 mV over vc at the close at tt and the current reversed
#                    inside that cycle)
#   close            the hold off at T_CLOSE_NS, close one cycle later; I_TEST into vc after it
# so the stretch with close low from gen's rise to the close is the long close low (the search),
# 704 ns. RAMPS_NS are the two supply ramps; the 1 us ramp's run stops SEQ_SHORT_NS after T_PU (its
# ramp, IDLE, POWERUP, gen's rise and the first refresh cycles: what differs from the 1 ns run),
# so it adds little to the bench's time.
RAMPS_NS = (1.0, 1000.0)
IDLE_NS = 16.0
T_GATE_NS = 64.0
REACH_NS = (288.0, 448.0)
SEQ_SHORT_NS = 112.0
# The 1 us ramp's run takes a maximum step of SEQ_SLOW_MAXSTEP_PS: nothing switches through its
# ramp (the reference starts after it), and the truncation control (chgtol, NUMERICS) still
# shortens the step at every edge of the refresh after gen rises.
SEQ_SLOW_MAXSTEP_PS = MAXSTEP_PS
WINDOW_V = (0.15, 0.55)        # vf's window: the refresh may start once vf is inside it


def seq_times(ramp_ns):
    """(ref_ns, t_pu_ns) of a sequence run: the reference's first rising edge and POWERUP's
    start, in ns."""
    if not ramp_ns > 0:
        raise GateError(f"supply ramp {ramp_ns!r} ns")
    ref_ns = ramp_ns + 1.0
    return ref_ns, ref_ns + IDLE_NS


DRIVER = ("Nrf1 ref rfs {vss} {vss} nmos_lvt l=20n nfin=2 {j2}\n"
          "Nrf2 ref rfs vdd vdd pmos_lvt l=20n nfin=2 {j2}\n")


def cell_text():
    """The text that holds cbtg and cbtg_clk: $SIGNOFF_NETLIST inside signoff (what the decks
    include), else cells/cbtg.sp and cells/cbtg_clk.sp."""
    net = os.environ.get("SIGNOFF_NETLIST")
    if os.environ.get("SIGNOFF_HEADER") and net:
        if not os.path.isfile(net):
            raise GateError(f"SIGNOFF_NETLIST {net} is missing")
        with open(net) as f:
            return f.read()
    parts = []
    for name in ("cbtg", "cbtg_clk"):
        path = os.path.join(spice.ROOT, "cells", name + ".sp")
        if not os.path.isfile(path):
            raise GateError(f"{path} is missing")
        with open(path) as f:
            parts.append(f.read())
    return "\n".join(parts)


def gate_devices(text=None):
    """The flattened devices of the gate and its clock as the decks instance them (Xg, Xclk),
    with the NMOS bodies checked."""
    cells = read_cells(text if text is not None else cell_text())
    for name in ("cbtg", "cbtg_clk"):
        if name not in cells:
            raise GateError(f"the netlist holds no subcircuit {name}")
    devs = flatten(cells, [("xg", ["vf", "vcg", "close", "gen", "pa", "pb", "vdd", "0"], "cbtg"),
                           ("xclk", ["ref", "close", "gen", "pa", "pb", "vdd", "0"], "cbtg_clk")])
    check_bodies(devs)
    return devs


def _bias_regulator():
    """The bias block and the regulator on vc (through the ammeter Vaml), enabled with the
    supply, the ring standing as R_RING and C_RING on vreg: the lines the gate's decks and the
    regulator-input run share."""
    return f"""Ven ens 0 pwl(0 0 {RAMP_NS}n {{vdd}})
Ren ens en {R_BIT}
Xbias en iref_cp iref_ldo iref_dcd ibuf vdd 0 bias
Rbcp iref_cp 0 {R_IREF}
Rbdcd iref_dcd 0 {R_IREF}
Cw_icp iref_cp 0 {{cw*cscale}}
Cw_ildo iref_ldo 0 {{cw*cscale}}
Cw_idcd iref_dcd 0 {{cw*cscale}}
Cw_en en 0 {{cw*cscale}}
Vaml vc vcl 0
Xldo vcl en iref_ldo vreg vdd 0 ldo
Rring vreg 0 {R_RING}
Cring vreg 0 {C_RING}
"""


def _common(j1, j2, regulator=True, c_ldo=None, ramp_ns=RAMP_NS, ref_ns=2.0):
    """Supply (ramped from 0 in ramp_ns), reference (first rising edge at ref_ns), the gate with
    its clock, the filter, and the regulator with its bias (or, regulator=False, the capacitor
    C_LDO standing for its input): the lines the decks share. The gate's enable gen is the node
    gen: each deck drives it."""
    reg = ("* bias block and regulator; the ring stands as a resistor and a capacitor\n" +
           _bias_regulator()) if regulator else f"""* the regulator's input, as measured at this corner (regulator_input)
Cldo vc 0 {c_ldo:.6g}
"""
    return f"""Vdd vdd 0 pwl(0 0 {ramp_ns:g}n {{vdd}})
* reference: ideal pulse into a bench inverter; ref rises at {ref_ns:g} + 4k ns, falls 2 ns later
Vrf rfs 0 pulse(0 {{vdd}} {ref_ns:g}n 20p 20p 1.98n {PERIOD_NS}n)
{DRIVER.format(vss='0', j2=j2)}Cw_ref ref 0 {{cw*cscale}}
{reg}* the gate and its clock; the filter lf (R2, C2, C1 on vf; C3 on vc)
Xclk ref close gen pa pb vdd 0 cbtg_clk
Xg vf vcg close gen pa pb vdd 0 cbtg
Vam vcg vc 0
Vamc vc vc3 0
Xlf vf vc3 0 lf
Cw_vf vf 0 {{cw*wgate*cscale}}
Cw_vc vc 0 {{cw*wgate*cscale}}
Cw_pa pa 0 {{cw*wgate*cscale}}
Cw_pb pb 0 {{cw*wgate*cscale}}
Cw_close close 0 {{cw*cscale}}
Cw_gen gen 0 {{cw*cscale}}
"""


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def _control(name, tstop_ns, save, numerics, maxstep_ps=MAXSTEP_PS):
    chgtol, trtol = numerics
    lines = [f".options method=gear chgtol={chgtol} trtol={trtol}",
             ".control",
             "set filetype=binary",
             "save " + " ".join(save),
             f"tran 2p {tstop_ns:g}n 0 {maxstep_ps:g}p uic",
             f"write {name}.raw",
             f"echo {spice.SENTINEL}",
             ".endc"]
    return "\n".join(lines)


def _save_list(devices, extra):
    nodes = nodes_of(devices)
    return [f"v({n})" for n in nodes] + list(extra)


def level_windows(levels):
    """(ramp start, window) of each level of the Ron run, in ns: the first level is the
    start-up's, its window closing at START_NS + WINDOW_OPEN_NS; a level below the one before
    gets one more reference cycle to settle."""
    if not levels:
        raise GateError("no vf levels")
    out = []
    t_edge = START_NS - PERIOD_NS                      # a rising edge of ref
    for k, v in enumerate(levels):
        if k == 0:
            ramp = None
        else:
            ramp = out[-1][1][1] + RAMP_GAP_NS
            t_edge += LEVEL_NS + (PERIOD_NS if v < levels[k - 1] else 0.0)
        out.append((ramp, (t_edge + WINDOW_OPEN_NS, t_edge + WINDOW_OPEN_NS + PERIOD_NS)))
    return out


def ron_stop_ns(levels):
    """The Ron run's simulated length (ns): 0.2 ns past its last level's window."""
    return level_windows(levels)[-1][1][1] + 0.2


def ron_deck(corner, levels, devices, wires=None, numerics=NUMERICS[0]):
    """The Ron run: vf held by an ideal source at each level in turn (the filter on it), vc
    pulled V_TEST below vf through R_TEST, the gate closed, the refresh running."""
    j1, j2 = _junc(1), _junc(2)
    wins = level_windows(levels)
    pts = [(0, 0.0), (RAMP_NS, levels[0])]
    for (ramp, _), v0, v1 in zip(wins[1:], levels, levels[1:]):
        pts += [(ramp, v0), (ramp + 0.5, v1)]
    tstop = ron_stop_ns(levels)
    body = _common(j1, j2) + f"""* close and gen high (static) through R_BIT; vf at each level; the test pull on vc
Vcl cls 0 pwl(0 0 {RAMP_NS}n {{vdd}})
Rcl cls close {R_BIT}
Vgn gns 0 pwl(0 0 {RAMP_NS}n {{vdd}})
Rgn gns gen {R_BIT}
Vvf vf 0 {_pwl(pts)}
Vtst vt 0 {_pwl([(t, v - V_TEST) for t, v in pts])}
Rtst vc vt {R_TEST}
{_control("ron", tstop, _save_list(devices, ["v(vf)", "v(vc)", "v(vcg)", "v(vreg)", "i(vam)", "i(vaml)", "i(vamc)"]), numerics)}
"""
    return spice.assemble(body, corner, wires, title="cbtg Ron run: the gate closed, vf stepped "
                          "through its levels, the refresh running")


def _hold_and_close(hold_src, close_src):
    """The hold (vhold, hsel 00: VDD/2) on vf and vc and the close level, each from a source
    through R_BIT: the lines that the cold start and the hold fit share."""
    return f"""Vho hos 0 {hold_src}
Rho hos hold {R_BIT}
Vs0 hs0 0 0
Rs0 hs0 hsel0 {R_BIT}
Vs1 hs1 0 0
Rs1 hs1 hsel1 {R_BIT}
Xh hold hsel0 hsel1 vf vc vdd 0 vhold
Cw_hold hold 0 {{cw*cscale}}
Cw_hsel0 hsel0 0 {{cw*cscale}}
Cw_hsel1 hsel1 0 {{cw*cscale}}
Vcl cls 0 {close_src}
Rcl cls close {R_BIT}
"""


def seq_deck(corner, devices, ramp_ns, stop_ns, wires=None, numerics=NUMERICS[0], c_ldo=None,
             maxstep_ps=MAXSTEP_PS):
    """The controller's order from a supply ramp of ramp_ns (seq_times, the constants above),
    run to stop_ns after POWERUP's start at a maximum step of maxstep_ps."""
    j1, j2 = _junc(1), _junc(2)
    ref_ns, tp = seq_times(ramp_ns)
    r = ramp_ns
    tc, tcl = tp + T_CLOSE_NS, tp + T_CLOSED_NS
    tg = tp + T_GATE_NS
    h0, h1 = tp + REACH_NS[0], tp + REACH_NS[1]

    def step(t, v0="0", v1="{vdd}"):
        return f"pwl(0 0 {r:g}n {v0} {t:g}n {v0} {t + 0.02:g}n {v1})"
    hold_src = f"pwl(0 0 {r:g}n 0 {tp:g}n 0 {tp + 0.02:g}n {{vdd}} {tc:g}n {{vdd}} {tc + 0.02:g}n 0)"
    hsel1 = f"pwl(0 0 {h0:g}n 0 {h0 + 0.02:g}n {{vdd}} {h1:g}n {{vdd}} {h1 + 0.02:g}n 0)"
    body = _common(j1, j2, regulator=False, c_ldo=c_ldo, ramp_ns=r, ref_ns=ref_ns)
    body += f"""* the controller's order: reset and IDLE to {tp:g} ns (all low), POWERUP's hold from {tp:g} ns,
* gen from {tg:g} ns, the reach slot's tap {h0:g} to {h1:g} ns, the hold off at {tc:g} ns, close at {tcl:g} ns
{_hold_and_close(hold_src, step(tcl))}Vgn gns 0 {step(tg)}
Rgn gns gen {R_BIT}
Vs1b hs1b 0 {hsel1}
Rs1b hs1b hsel1 {R_BIT}
* after close: the test current into vc, through the gate into the filter
Itst 0 vc pwl(0 0 {tcl + 0.2:g}n 0 {tcl + 0.5:g}n {I_TEST})
{_control("seq", tp + stop_ns, _save_list(devices, ["v(vf)", "v(vc)", "v(vcg)", "i(vam)"]), numerics,
          maxstep_ps)}
"""
    # hsel1 comes from the reach source, not the static one of _hold_and_close
    body = body.replace("Vs1 hs1 0 0\nRs1 hs1 hsel1 {R_BIT}\n".replace("{R_BIT}", R_BIT), "")
    if "Rs1 hs1" in body:
        raise GateError("the sequence deck could not take over hsel1")
    return spice.assemble(body, corner, wires, title=f"cbtg from a {r:g} ns supply ramp in the "
                          "controller's order")


def time_into_window(t, v, t_start, t_end, window=WINDOW_V):
    """The time (s) from t_start until v is inside window and stays inside up to t_end; inf if
    v is outside it at t_end. The crossing is interpolated between time points."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise GateError("time_into_window: t and v must be 1-D arrays of one length")
    lo, hi = window
    if not (hi > lo and t_end > t_start and t[0] <= t_start and t_end <= t[-1]):
        raise GateError(f"time_into_window: window {window} or span ({t_start:g}, {t_end:g}) "
                        f"against the run ({t[0]:g}, {t[-1]:g})")
    if not np.all(np.isfinite(v)):
        raise GateError("time_into_window: NaN or inf in the waveform")
    m = (t >= t_start) & (t <= t_end)
    tt, vv = t[m], v[m]
    out = (vv < lo) | (vv > hi)
    if out[-1]:
        return math.inf
    if not out.any():
        return 0.0
    k = int(np.nonzero(out)[0][-1])            # the last point outside
    edge = lo if vv[k] < lo else hi
    t_cross = np.interp(edge, sorted((vv[k], vv[k + 1])),
                        (tt[k], tt[k + 1]) if vv[k] < vv[k + 1] else (tt[k + 1], tt[k]))
    return float(t_cross - t_start)


def seq_figures(data, devices, vdd, ramp_ns, full=True):
    """From a sequence run (seq_deck): the worst terminal pair (body by the rule), junction and
    gate-to-body voltage over the whole run from t = 0, vf's time into WINDOW_V from POWERUP's
    start, and, for a full run, vf and vc against VDD/2 at the first count and at the close and
    Ron over the first cycle after close and a later one."""
    t = data["time"]
    _, tp = seq_times(ramp_ns)
    stop = tp + (T_HOLD_STOP_NS if full else SEQ_SHORT_NS)
    if t[-1] < stop * 1e-9 * 0.999:
        raise GateError(f"the {ramp_ns:g} ns ramp's run stops at {t[-1]:.3g} s, not {stop:g} ns")
    vh = vdd / 2
    vf, vc = voltage(data, "vf"), voltage(data, "vc")
    out = {"v_hold": vh, "vdd": vdd, "ramp_ns": ramp_ns}
    w = [(0.0, t[-1])]
    out["stress"] = terminal_stress(devices, data, w)
    out["forward"] = forward_bias(devices, data, w)
    out["gate_body"] = gate_body(devices, data, w)
    t_end = tp + (T_CLOSE_NS if full else SEQ_SHORT_NS)
    out["t_window"] = time_into_window(t, vf, tp * 1e-9, min(t_end * 1e-9, t[-1]))
    if not full:
        return out
    for tag, tn in (("first", T_FIRST_NS), ("close", T_CLOSE_NS)):
        out[f"vf_err_{tag}"] = float(np.interp((tp + tn) * 1e-9, t, vf) - vh)
        out[f"vc_err_{tag}"] = float(np.interp((tp + tn) * 1e-9, t, vc) - vh)
    if "i(vam)" not in data:
        raise GateError("the sequence run wrote no i(vam)")
    for tag, (a, b) in (("after", W_AFTER_NS), ("steady", W_STEADY_NS)):
        a, b = (tp + a) * 1e-9, (tp + b) * 1e-9
        m = (t >= a - 0.1e-9) & (t <= b + 0.1e-9)
        r = ron(voltage(data, "vcg")[m], vf[m], -data["i(vam)"][m])
        out[tag] = window_stats(t[m], r, (a, b))
    return out


def run_seq(corner, workdir, ramp_ns, full=True, wires=None, c_ldo=None):
    """Run the sequence deck from a supply ramp of ramp_ns in workdir and return seq_figures();
    full=False stops SEQ_SHORT_NS after POWERUP's start."""
    if c_ldo is None:
        c_ldo = regulator_input(corner, os.path.join(workdir, "cin"), wires)
    if not c_ldo > 0:
        raise GateError(f"regulator input capacitance {c_ldo!r}")
    devs = gate_devices()
    stop = T_HOLD_STOP_NS if full else SEQ_SHORT_NS
    step = MAXSTEP_PS if full else SEQ_SLOW_MAXSTEP_PS
    data = _run(lambda num: seq_deck(corner, devs, ramp_ns, stop, wires, num, c_ldo, step),
                workdir, "seq")
    return seq_figures(data, devs, spice.corner_values(corner)["vdd"], ramp_ns, full)


def _junc(nfin):
    from mirquad import junction
    return junction.text(nfin)


# ---- running and reading the decks ---------------------------------------------------------------
def _run(make_deck, workdir, name):
    """Run the deck that make_deck(numerics) builds, with each pair of NUMERICS in turn until one
    reaches its end; the rawfile's vectors. A run that fails otherwise raises at once."""
    os.makedirs(workdir, exist_ok=True)
    for k, num in enumerate(NUMERICS):
        try:
            spice.run(make_deck(num), workdir, name=name)
            break
        except spice.SimError:
            log = os.path.join(workdir, name + ".log")
            stopped = os.path.isfile(log) and "timestep too small" in open(log).read().lower()
            if not stopped or k == len(NUMERICS) - 1:
                raise
    path = os.path.join(workdir, name + ".raw")
    try:
        return raw.read(path)
    except raw.RawError as e:
        raise GateError(str(e)) from None


def ron_figures(data, levels, devices, vdd):
    """From a Ron run: per level (min, max, mean) of Ron over its window; the charge-measured
    capacitance of C3 and of the regulator's input on vc; the worst terminal pair, junction and
    gate-to-body voltage over all windows."""
    t = data["time"]
    for k in ("i(vam)", "i(vaml)", "i(vamc)"):
        if k not in data:
            raise GateError(f"the Ron run wrote no {k}")
    wins = level_windows(levels)
    per = []
    for (ramp, w), v in zip(wins, levels):
        a, b = w[0] * 1e-9, w[1] * 1e-9
        m = (t >= a - 0.1e-9) & (t <= b + 0.1e-9)
        r = ron(voltage(data, "vf")[m], voltage(data, "vcg")[m], data["i(vam)"][m])
        lo, hi, mean = window_stats(t[m], r, (a, b))
        per.append({"vf": v, "min": lo, "max": hi, "mean": mean, "window_ns": w})
    c3, cl = [], []
    for (ramp, w), (ramp0, w0) in zip(wins[1:], wins):
        a, b = w0[1] * 1e-9, w[0] * 1e-9          # from the previous window's end to this one's
        vc = voltage(data, "vc")
        dv = np.interp(b, t, vc) - np.interp(a, t, vc)
        if abs(dv) < 0.02:
            continue
        m = (t >= a) & (t <= b)
        # the charge less what the steady current before the step would carry (the
        # regulator's input pair draws a steady current: its gate leakage)
        i0c = float(np.interp(a, t, data["i(vamc)"]))
        i0l = float(np.interp(a, t, data["i(vaml)"]))
        c3.append(np.trapezoid(data["i(vamc)"][m] - i0c, t[m]) / dv)
        cl.append(np.trapezoid(data["i(vaml)"][m] - i0l, t[m]) / dv)
    if not c3:
        raise GateError("no vf step of 20 mV or more to measure the capacitance on vc by")
    # the regulator must be running, or its input is not the one the loop sees (ALPHA_MIN)
    vreg, vcv = voltage(data, "vreg"), voltage(data, "vc")
    lo_k = int(np.argmin(levels))
    hi_k = int(np.argmax(levels))

    def wmean(x, w):
        m = (t >= w[0] * 1e-9) & (t <= w[1] * 1e-9)
        return float(np.mean(x[m]))
    dreg = wmean(vreg, wins[hi_k][1]) - wmean(vreg, wins[lo_k][1])
    dvc = wmean(vcv, wins[hi_k][1]) - wmean(vcv, wins[lo_k][1])
    if not (abs(dvc) > 0.05 and dreg / dvc > ALPHA_MIN):
        raise GateError(f"the regulator does not follow vc (vreg moves {dreg * 1e3:.0f} mV for vc's "
                        f"{dvc * 1e3:.0f} mV): it is not running")

    ws = [(w[0] * 1e-9, w[1] * 1e-9) for _, w in wins]
    st = terminal_stress(devices, data, ws)
    fw = forward_bias(devices, data, ws)
    gb = gate_body(devices, data, ws)
    w_mid = wins[int(np.argmin([abs(v - 0.35) for v in levels]))][1]
    m = (t >= w_mid[0] * 1e-9) & (t <= w_mid[1] * 1e-9)
    i_ldo = float(np.mean(data["i(vaml)"][m]))
    return {"levels": per, "c3": float(np.mean(c3)), "c_ldo": float(np.mean(cl)), "i_ldo": i_ldo,
            "c_ldo_max": float(np.max(cl)), "stress": st, "forward": fw, "gate_body": gb,
            "vdd": vdd}


def run_ron(corner, workdir, levels=LEVELS_BENCH, wires=None):
    """Run the Ron deck in workdir and return ron_figures()."""
    devs = gate_devices()
    data = _run(lambda num: ron_deck(corner, levels, devs, wires, num), workdir, "ron")
    return ron_figures(data, levels, devs, spice.corner_values(corner)["vdd"])


CIN_LEVELS = ((0.0, 0.30), (40.0, 0.30), (40.5, 0.40), (48.0, 0.40), (48.5, 0.30), (56.0, 0.30))


def regulator_input(corner, workdir, wires=None):
    """The regulator's input capacitance (F) at the corner, with its bias block and the ring's
    stand-in load, from the charge into its vc pin over two 0.1 V steps of vc after its start-up
    (vc from a source through a 0 V source; the same as the Ron run's measure)."""
    pts = [(t, v) for t, v in CIN_LEVELS]
    body = f"""Vdd vdd 0 pwl(0 0 {RAMP_NS}n {{vdd}})
Vvc vc 0 {_pwl(pts)}
{_bias_regulator()}{_control("cin", CIN_LEVELS[-1][0], ["v(vc)", "v(vreg)", "i(vaml)"], NUMERICS[-1])}
"""
    deck = spice.assemble(body, corner, wires, title="the regulator's input capacitance")
    data = _run(lambda num: deck, workdir, "cin")
    t = data["time"]
    if "i(vaml)" not in data:
        raise GateError("the regulator-input run wrote no i(vaml)")
    cs = []
    for (a, _), (b, _), (c, _) in ((CIN_LEVELS[1], CIN_LEVELS[2], CIN_LEVELS[3]),
                                   (CIN_LEVELS[3], CIN_LEVELS[4], CIN_LEVELS[5])):
        m = (t >= (a - 1.0) * 1e-9) & (t <= c * 1e-9)
        vc = voltage(data, "vc")
        dv = np.interp(c * 1e-9, t, vc) - np.interp((a - 1.0) * 1e-9, t, vc)
        # the charge less what a steady input current would carry (gate leakage)
        i = data["i(vaml)"][m]
        i0 = float(np.interp((a - 0.5) * 1e-9, t, data["i(vaml)"]))
        cs.append((np.trapezoid(i - i0, t[m])) / dv)
    c = float(np.mean(cs))
    if not 0 < c < 1e-12:
        raise GateError(f"the regulator's input reads {c:.3g} F")
    return c


def c_vc(ron_result, corner, wires=None):
    """The capacitance that R3 drives: C3 and the regulator's input as the Ron run measured them
    (their charge over each vc step), and the wire on vc of the top level (cw * wgate * cscale)."""
    w = dict(spice.WIRES)
    w.update(wires or {})
    cw = float(w["cw"].rstrip("f")) * 1e-15 if str(w["cw"]).endswith("f") else float(w["cw"])
    wire = cw * float(w["wgate"]) * spice.corner_values(corner)["cscale"]
    return ron_result["c3"] + ron_result["c_ldo"] + wire


# ---- for the loop model's block benches ----------------------------------------------------------
FIT_LEVELS = (0.35, 0.20, 0.50)


def fit(corner, workdir, wires=None):
    """R3 and C3 for the loop model, from a Ron run at 0.35, 0.20 and 0.50 V (schematic):
    r3 the cycle mean at 0.35 V, r3_min and r3_max the extreme instants over the three levels
    (ohm), c3 the capacitance R3 drives (C3, the regulator's input and the wire on vc, F)."""
    r = run_ron(corner, workdir, FIT_LEVELS, wires)
    lv = r["levels"]
    mid = [x["mean"] for x in lv if abs(x["vf"] - 0.35) < 1e-6]
    return {"r3": mid[-1], "r3_min": min(x["min"] for x in lv),
            "r3_max": max(x["max"] for x in lv), "c3": c_vc(r, corner, wires)}


HOLD_FIT_MAXSTEP_PS = 500


def hold_fit_deck(corner, devices, c_ldo, wires=None, numerics=NUMERICS[0]):
    """The hold for the loop model's cold start (R11): the hold on from power-up (VDD/2) with
    vf and vc on the filter, C3 and the regulator's input, the gate open (close low) beside
    them; run to the close (T_CLOSE_NS) and no further. The reference is held low: with close
    low the gate's clock holds pa = pb = 0 whatever the reference does (only its own
    flip-flops would toggle), so this run leaves out nothing that moves vf or vc but those
    edges' feedthrough; without them the step is no longer held to the refresh's edges and
    the run takes seconds, not the cold start's minutes."""
    j1, j2 = _junc(1), _junc(2)
    body = _common(j1, j2, regulator=False, c_ldo=c_ldo)
    body = body.replace(f"Vrf rfs 0 pulse(0 {{vdd}} 2n 20p 20p 1.98n {PERIOD_NS}n)",
                        "Vrf rfs 0 dc 0")
    if "Vrf rfs 0 dc 0" not in body:
        raise GateError("the hold fit's deck could not hold the reference")
    body += f"""* hold from power-up, close low throughout; gen with the supply (the reference is held, so
* nothing refreshes either way)
{_hold_and_close(f"pwl(0 0 {RAMP_NS}n {{vdd}})", "0")}Vgn gns 0 pwl(0 0 {RAMP_NS}n {{vdd}})
Rgn gns gen {R_BIT}
"""
    chgtol, trtol = numerics
    body += "\n".join([f".options method=gear chgtol={chgtol} trtol={trtol}", ".control",
                       "set filetype=binary", "save v(vf) v(vc) v(xlf.vz)",
                       f"tran 2p {T_CLOSE_NS + 2:g}n 0 {HOLD_FIT_MAXSTEP_PS}p uic",
                       "write holdfit.raw", f"echo {spice.SENTINEL}", ".endc"])
    return spice.assemble(body, corner, wires, title="the hold from power-up, for the model")


def hold_fit(corner, workdir, wires=None):
    """vf's, vc's and C2's node's distances from VDD/2 (signed, volts) at the first count and at
    the close of a cold start, from hold_fit_deck (the loop model's block bench: R11)."""
    c_ldo = regulator_input(corner, os.path.join(workdir, "cin"), wires)
    if not c_ldo > 0:
        raise GateError(f"regulator input capacitance {c_ldo!r}")
    devs = gate_devices()
    data = _run(lambda num: hold_fit_deck(corner, devs, c_ldo, wires, num), workdir, "holdfit")
    t = data["time"]
    if t[-1] < T_CLOSE_NS * 1e-9 * 0.999:
        raise GateError(f"the hold run stops at {t[-1]:.3g} s")
    vh = spice.corner_values(corner)["vdd"] / 2
    out = {"v_hold": vh}
    for tag, tn in (("first", T_FIRST_NS), ("close", T_CLOSE_NS)):
        for node, key in (("vf", "vf"), ("vc", "vc")):
            out[f"{key}_err_{tag}"] = float(np.interp(tn * 1e-9, t, voltage(data, node)) - vh)
    out["vz_err_close"] = float(np.interp(T_CLOSE_NS * 1e-9, t, voltage(data, "xlf.vz")) - vh)
    return out
