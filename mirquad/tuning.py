"""The ring group's tuning run, shared by the ring and loop benches.

The ring group is the regulator with its bias block, the ring and its eight phase buffers. Each
buffer is loaded by the input of its next stage only, as in the top level (the architecture,
section Blocks; the design review, R3 and R19):
  0, 90, 180, 270 degrees  5 fF of wire and one kit BUFx2 input (the quadrature outputs)
  45 degrees               the divider's first 2/3 cell: program bit low, as at N = 12, where
                           the first cell divides by 2 whatever its modin (held high)
  315 degrees              its copy, as in the top level (program bit low, modin high)
  225 degrees              the duty-cycle corrector, trim code 64
  135 degrees              its copy
The stages behind those inputs (the rest of the divider chain, the output buffer and ck_wr's
load) do not load a phase buffer and are left out; each next stage's output carries its wire
load. The bias block's pump and detector outputs carry their wire load only.

Control bits (en, band, ring_rst, trim, the 2/3 cells' program bits) come from DC or PWL levels
through R_BIT, a real source impedance; the levels ramp up with the supply. vc comes from a
staircase source through 100 ohm onto C3's 1.47 pF, as the filter would hold it.

A run is one start-up: a supply ramp with every node at 0 and no .ic, the ring's rst held over
the ramp (R7), run until the ring oscillates; then the bias block's and the regulator's nodes
set to where a run of those blocks alone leaves them after their own start-up (start_up,
regulator_preset); then the points of a sequence of (vc, band), the band bits switched during
the run. One walk of the sequence (walk) gives both the sources' waveforms and the measurement
windows, so that a window can never fall off its level. A window opens a settling time after
the change that set its point (SETTLE_VC_NS after a vc step, SETTLE_BAND_NS after a band switch;
the first once the regulator has settled after the start-up, start_up) and lasts one period at
a floor under its point's frequency (floor); the times, and what they cost in error, are in the
note on the bench's CI time.

The transient is one, continued in segments (segments): the start-up with the first point, then
one segment a vc level. Each segment takes its own maximum step from the rule, 50 steps a cycle
at the highest frequency that it measures, and the next one continues from every node voltage at
its end (checkpoint_ic; the note gives the check against an unbroken run). A segment's step comes
from a bound on its frequencies: the first from the caller, the others from the frequencies
measured so far (guess); a segment that measures more than its bound runs once more at its own
step, so no step is larger than the rule's and none needlessly smaller. The start-up alone runs
at START_STEP_PS at most until START_SPLIT_NS, where the regulator's start needs it.

At each point the run measures the ring's frequency from the rising edges of the four
quadrature outputs in the window (ring_frequency) and the regulator's mean output.
"""
import os

import numpy as np

from mirquad import kit, measure, raw, spice

# kit cells of the loop bench's deck (drivers and loads); the tuning run uses BUFx2 only
KIT_CELLS = ["INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"]
RUN_KIT_CELLS = ["BUFx2_ASAP7_75t_R"]
QUAD = ("ph0", "ph90", "ph180", "ph270")
GRAY = (0, 1, 3, 2, 6, 7, 5, 4)   # band order: one bit changes from each band to the next
RAMP_NS = 1.0        # supply ramp
RST_NS = 2.0         # ring reset held until here
VC_AT_NS = 3.0       # vc reaches the first level here (a 1 ns ramp from 0)
EDGE_NS = 0.02       # edge of a vc step and of a band bit's level
R_BIT = "{1k*rscale}"  # source impedance of every control bit
# Schedule (the note on the bench's CI time gives the runs that set these):
START_NS = 55.0      # walk's first window, unless given (run finds its own: start_up)
SETTLE_VC_NS = 3.5   # after a vc step
SETTLE_BAND_NS = 0.6  # after a band switch
WINDOW_NS = 1.2      # the first window, unless the caller gives one
# Bounds for a segment's step (guess): over a vc step dv a band's frequency rises by at most
# GROWTH_PER_V * dv of itself, at most GROWTH_MAX times, and at one vc the bands span at most
# BAND_SPREAD to one
GROWTH_PER_V = 4.0
GROWTH_MAX = 1.35
BAND_SPREAD = 4.0
W_MIN_NS = 0.3       # shortest window
# Steps that ngspice survives here (the note on the bench's CI time): the regulator's start stops
# the transient with "timestep too small" at vc at 10 ps, so the start-up runs at START_STEP_PS
# at most until START_SPLIT_NS; later segments stopped so at 15 ps and more (none at 9.5 ps or
# less), so no step exceeds MAX_STEP_PS. A part that stops so still runs again at half its step.
START_STEP_PS = 6.0
START_SPLIT_NS = 35.0
MAX_STEP_PS = 8.0
# The start-up (start_up): from START_SPLIT_NS the run goes on by CHUNK_NS at a time until the
# ring runs (three merged rising edges of the quadrature outputs in the last RUN_CHECK_NS; at
# ss_cold the ring starts after 35 ns), MAX_CHUNKS at most. The regulator and its bias block
# would then take another 32 (tt) to 48 ns (ss_cold) to settle (the Vb filter, charged through
# the start-up bypass until pulse 2 ends, 68 ns after the ramp at tt, 92 ns at ss_cold): their
# nodes are set instead to where a run of those blocks alone (regulator_preset: PRESET_NS from
# the same ramp, the ring replaced by a resistor that draws its current) leaves them, once both
# start-up pulses are over and Vb is held on its filter, as in the run from then on. The run
# then goes on by SETTLE_CHUNK_NS until vreg's mean over the last 2 ns of a chunk lies within
# SETTLED_V of that of the chunk before (of the preset's vreg for the first chunk), MAX_CHUNKS
# at most. The ring's current at the preset's vreg is known only after a chunk (it rises as
# vreg^3.6 to vreg^4.3 near the start: the first preset drew 0.21 mA at ss_cold, the ring then
# 0.30 mA): a chunk whose ring draws more than LOAD_TOL away from the preset's load sets the
# preset again at the current it measured, MAX_PRESETS at most (that light preset left vreg
# 0.3 mV low and rising 8 ns later, the first window 0.3 % slow).
CHUNK_NS = 8.0
SETTLE_CHUNK_NS = 4.0
SETTLED_V = 0.5e-3
MAX_CHUNKS = 12
RUN_CHECK_NS = 2.0
PRESET_NS = 200.0      # pulse 1 ends 85 ns after the ramp at tt, about 120 ns at ss_cold, ss_hot
PRESET_STEP_PS = 100.0  # no ring in that run: vreg within 10 uV of a 20 ps run's at tt
PRESET_SETTLED_V = 50e-6  # the preset's vreg may move at most this over its last 50 ns
LOAD_TOL = 0.05
MAX_PRESETS = 3
# nodes that the preset sets: the regulator's and the bias block's, and their outputs
PRESET_PREFIXES = ("xldo.", "xbias.")
PRESET_NETS = ("vreg", "vring", "iref_ldo", "iref_cp", "iref_dcd", "ibuf")


def step_for(f_hz, points=50):
    """The maximum time step in ps that gives `points` steps a cycle at f_hz."""
    if not f_hz > 0:
        raise ValueError(f"the step rule needs a positive frequency, not {f_hz!r}")
    return 1e12 / (points * f_hz)


def sequence(need, start_band=0):
    """Measurement order of the points asked: need is a list of (vc, bands). vc rises; at each
    level the bands asked come in Gray order, starting from the band in use (or the first of
    them met along the Gray cycle from it), so a level's first window follows its vc step with
    no band switch, and each later switch moves one band bit."""
    out, cur = [], start_band
    levels = {}
    for v, bands in need:
        bs = set(bands)
        if not bs or not bs <= set(GRAY):
            raise ValueError(f"bands of level {v} must be a non-empty set of 0..7, not {bands!r}")
        levels.setdefault(round(float(v), 6), set()).update(bs)
    if not levels:
        raise ValueError("a tuning run needs at least one point")
    for v in sorted(levels):
        i = GRAY.index(cur)
        order = [b for b in GRAY[i:] + GRAY[:i] if b in levels[v]]
        out += [(v, b) for b in order]
        cur = order[-1]
    return out


def walk(points, start=START_NS, settle_vc=SETTLE_VC_NS, settle_band=SETTLE_BAND_NS,
         window=WINDOW_NS):
    """One walk of the sequence: the staircase of vc, each band bit's levels and the windows.

    Returns (vc, bits, windows, t_end): vc as [(t_ns, V)]; bits as three lists [(t_ns, 0/1)],
    band bit k of the band in use; windows as [(vc, band, a_ns, b_ns)], one a point, in order.
    The first point's vc is reached at VC_AT_NS and its window opens at `start`; each later
    point changes vc and the band bits at the end of the window before it, and its window opens
    settle_vc after that (settle_band if only the band changed). window is one length for all
    points or a list of one a point."""
    if not points:
        raise ValueError("a tuning run needs at least one point")
    lengths = list(window) if isinstance(window, (list, tuple)) else [window] * len(points)
    if len(lengths) != len(points):
        raise ValueError(f"{len(lengths)} window lengths for {len(points)} points")
    if not start > VC_AT_NS or min([settle_vc, settle_band] + lengths) <= EDGE_NS:
        raise ValueError("start, settling times and windows must exceed the edges")
    v0, b0 = points[0]
    vc = [(0.0, 0.0), (VC_AT_NS - 1.0, 0.0), (VC_AT_NS, float(v0))]
    bits = [[(0.0, (b0 >> k) & 1)] for k in range(3)]
    windows = [(float(v0), b0, start, start + lengths[0])]
    t = start + lengths[0]
    cur_v, cur_b = v0, b0
    for (v, b), window in zip(points[1:], lengths[1:]):
        if v < cur_v:
            raise ValueError(f"vc must not fall within a run ({cur_v} then {v})")
        if v == cur_v and b == cur_b:
            raise ValueError(f"point ({v}, {b}) repeats the one before it")
        if v != cur_v:
            vc += [(t, float(cur_v)), (t + EDGE_NS, float(v))]
        for k in range(3):
            old, new = (cur_b >> k) & 1, (b >> k) & 1
            if old != new:
                bits[k] += [(t, old), (t + EDGE_NS, new)]
        a = t + (settle_vc if v != cur_v else settle_band)
        windows.append((float(v), b, a, a + window))
        t = a + window
        cur_v, cur_b = v, b
    vc.append((t, float(cur_v)))
    return vc, bits, windows, t


def pwl_volts(pts):
    """PWL text of [(t_ns, V)]."""
    return "pwl(" + " ".join(f"{a:.4f}n {b:.5f}" for a, b in pts) + ")"


def pwl_bit(pts, ramp=True):
    """PWL text of a control bit's level [(t_ns, 0/1)]; with ramp, a high level at time zero
    follows the supply's ramp from 0."""
    lv = {0: "0", 1: "{vdd}"}
    out = [f"0 {lv[pts[0][1]]}"]
    if ramp:
        out = ["0 0"] + ([f"{RAMP_NS:.4f}n {{vdd}}"] if pts[0][1] else [])
    for t, b in pts[1:]:
        out.append(f"{t:.4f}n {lv[b]}")
    return "pwl(" + " ".join(out) + ")"


def from_time(pts, t0, hold=False):
    """The part of a waveform [(t_ns, value)] from t0 on, shifted to start at 0: its value at
    t0 (linear between points, or, with hold, that of the last point at or before t0), then
    the later points."""
    if t0 <= 0:
        return list(pts)
    if hold:
        v0 = [p for p in pts if p[0] <= t0 + 1e-9][-1][1]
    else:
        v0 = float(np.interp(t0, [p[0] for p in pts], [p[1] for p in pts]))
    return [(0.0, v0)] + [(t - t0, v) for t, v in pts if t > t0 + 1e-9]


def bit(name, node, level):
    """A control bit: a DC or PWL level (a source spec) through R_BIT, with the net's wire."""
    return [f"V_{name} {name}_s 0 {level}", f"R_{name} {name}_s {node} {R_BIT}",
            f"Cw_{name} {node} 0 {{cw*cscale}}"]


def ring_group(bits, trim=64, ramp=True):
    """Netlist of the ring group (see the module's text) with its supplies, bit sources and
    loads; bits holds the PWL levels of band0, band1 and band2. With ramp the supplies and the
    static levels rise from 0 at time zero and rst is held over the ramp; without, they hold
    their final levels (a continued segment)."""
    hi = f"pwl(0 0 {RAMP_NS}n {{vdd}})" if ramp else "{vdd}"
    lines = ["* ring group: regulator with its bias, ring, phase buffers, next stages' inputs",
             f"Vvdd vdd 0 {hi}", f"Vddb vddb 0 {hi}",
             "Xbias en iref_cp iref_ldo iref_dcd ibuf vdd 0 bias",
             "Xldo vc en iref_ldo vreg vdd 0 ldo",
             # vring: vreg through an ammeter, the ring's current for the start-up's preset
             "Vring vreg vring dc 0",
             "Xring band0 band1 band2 ring_rst a0 a1 a2 a3 a0b a1b a2b a3b vring 0 ring",
             "Xb000 a0 a0b en ibuf ph0 vdd 0 phbufq", "Xb045 a1 a1b en ibuf ph45 vdd 0 phbuf",
             "Xb090 a2 a2b en ibuf ph90 vdd 0 phbufq", "Xb135 a3 a3b en ibuf ph135 vdd 0 phbuf",
             "Xb180 a0b a0 en ibuf ph180 vdd 0 phbufq", "Xb225 a1b a1 en ibuf ph225 vdd 0 phbuf",
             "Xb270 a2b a2 en ibuf ph270 vdd 0 phbufq", "Xb315 a3b a3 en ibuf ph315 vdd 0 phbuf",
             # next stages: the inputs that the phase buffers drive in the top level
             "Xd045 ph45 nsel0 vdd mo045 o045 0 vdd 0 div23",
             "Xd315 ph315 0 vdd mo315 o315 0 vdd 0 div23",
             "Xc225 ph225 trim0 trim1 trim2 trim3 trim4 trim5 trim6 ckd vdd 0 dcc",
             "Xc135 ph135 trim0 trim1 trim2 trim3 trim4 trim5 trim6 ckd135 vdd 0 dcc"]
    for n in ("vreg", "iref_cp", "iref_dcd", "ibuf", "ph45", "ph135", "ph225", "ph315", "mo045",
              "o045", "mo315", "o315", "ckd", "ckd135"):
        lines.append(f"Cw_{n} {n} 0 {{cw*cscale}}")
    for p in QUAD:
        lines += [f"Cl_{p} {p} 0 {{5f*cscale}}",
                  f"Xl_{p} 0 vddb {p} nc_{p} BUFx2_ASAP7_75t_R"]
    lines += bit("en", "en", hi)
    lines += bit("nsel0", "nsel0", "0")
    for k in range(3):
        lines += bit(f"band{k}", f"band{k}", bits[k])
    for k in range(7):
        lines += bit(f"trim{k}", f"trim{k}", hi if (trim >> k) & 1 else "0")
    # ring reset: high with the supply's ramp, low from RST_NS
    rst = f"pwl(0 0 {RAMP_NS}n {{vdd}} {RST_NS}n {{vdd}} {RST_NS + EDGE_NS}n 0)" if ramp else "0"
    lines += bit("ring_rst", "ring_rst", rst)
    return lines


def segments(points):
    """The run's segments as index ranges of the points: the start-up with the first point,
    then one segment a vc level (so each later segment opens with its vc step)."""
    if not points:
        raise ValueError("a tuning run needs at least one point")
    cuts = {0, 1} | {i for i in range(1, len(points)) if points[i][0] != points[i - 1][0]}
    cuts = sorted(c for c in cuts if c < len(points)) + [len(points)]
    return [range(a, b) for a, b in zip(cuts, cuts[1:])]


def guess(points, seg, measured):
    """A bound on the highest frequency of a segment's points from the frequencies measured so
    far ({band: (vc, f_hz)}, the latest of each band): a band already measured rises by at most
    GROWTH_PER_V of itself a volt of vc, and at most GROWTH_MAX times; a band not yet measured
    lies within BAND_SPREAD of the fastest one measured. Raises ValueError when nothing has
    been measured."""
    if not measured:
        raise ValueError("no frequency measured yet to bound a segment's step")
    top = max(f for _, f in measured.values())
    out = 0.0
    for i in seg:
        v, b = points[i]
        if b in measured:
            v0, f0 = measured[b]
            out = max(out, f0 * min(1 + GROWTH_PER_V * max(v - v0, 0.0), GROWTH_MAX))
        else:
            out = max(out, top * BAND_SPREAD)
    return out


def floor(points, i, measured):
    """A frequency under that of point i, from those measured so far ({band: (vc, f_hz)}, the
    latest of each band, all at lower or equal vc): the band's own (frequency rises with vc),
    else that of the fastest lower band measured (it rises with the band code); None if
    neither was measured."""
    v, b = points[i]
    if b in measured:
        return measured[b][1]
    lower = [f for bb, (_, f) in measured.items() if bb < b]
    return max(lower) if lower else None


def checkpoint_ic(path):
    """The .ic lines that continue a run: every node voltage of a rawfile written with
    `write FILE all`, at its last time point. The devices' internal nodes (named with '#') are
    left to the operating point that these nodes force."""
    data = raw.read(path)
    if "time" not in data or data["time"].size < 2:
        raise raw.RawError(f"{path}: no transient to continue from")
    items = [f"{k}={v[-1]:.10g}" for k, v in data.items()
             if k.startswith("v(") and "#" not in k]
    if not items:
        raise raw.RawError(f"{path}: no node voltage to continue from")
    return [".ic " + items[0]] + ["+ " + x for x in items[1:]]


def vc_source(vc):
    """vc's source: the PWL points vc through 100 ohm onto C3's 1.47 pF, as the filter would
    hold it; the same in the run's segments and in the regulator's preset."""
    return ["Vvc vcs 0 " + pwl_volts(vc), "Rvc vcs vc {100*rscale}", "Cvc vc 0 {1.47p*cscale}"]


def segment_body(vc, bits, t_len, step_ps, name, ic=None, checkpoint=False):
    """Body of one segment's deck: sources from vc and bits (shifted to the segment's start),
    the ring group and the transient. The first segment (ic None) starts from a supply ramp
    with every node at 0 and no .ic; a later one from the .ic lines of its predecessor's end.
    With checkpoint, every node voltage is written to NAME_end.raw for the next segment."""
    first = ic is None
    body = vc_source(vc) + [".include kitcells.sp"]
    body += ring_group([pwl_bit(b, ramp=first) for b in bits], ramp=first)
    body += list(ic or [])
    # abstol 100 pA and vntol 10 uV: far below the ring's milliamps and millivolts, and they stop
    # the Newton loop chasing the leakage of the regulator's and the ring's wide off devices
    # (the note on the bench's CI time)
    body += [".options klu abstol=1e-10 vntol=1e-5",
             f".tran {step_ps:.4g}p {t_len:.4f}n 0 {step_ps:.4g}p" + (" uic" if first else ""),
             ".control", "set filetype=binary", "run", "rusage all",
             f"write {name}.raw " + " ".join(f"v({p})" for p in QUAD) + " v(vreg) v(vc) i(vring)"]
    if checkpoint:
        body.append(f"write {name}_end.raw all")
    body += [f"echo {spice.SENTINEL}", ".endc"]
    return "\n".join(body)


def ring_frequency(t, phases, level, a, b, nmin=3):
    """Frequency of the ring from the rising edges of its m equally spaced outputs in [a, b].

    phases holds the outputs' waveforms in phase order (here 0, 90, 180 and 270 degrees, each
    lagging the one before by 1/m of a period). Their rising crossings of `level` in the
    window, merged, come 1/m of a period apart and in that order: for n merged edges,
    f = (n - 1) / (m * (t_last - t_first)). So a window needs to hold (nmin - 1)/m of a period
    only, not two whole periods of one output. Returns 0.0 for fewer than nmin merged edges
    (a stopped ring, or one far slower than the window allows). Raises MeasureError if the
    merged edges break the phases' order (a ring running backwards, a lost or an extra edge)
    or on garbled input."""
    if not b > a:
        raise measure.MeasureError(f"window [{a}, {b}] is empty")
    m = len(phases)
    if m < 1:
        raise measure.MeasureError("no phase given")
    times, which = [], []
    for k, v in enumerate(phases):
        e = measure.crossings(t, v, level, "rise")
        e = e[(e >= a) & (e <= b)]
        times.append(e)
        which.append(np.full(e.size, k))
    times, which = np.concatenate(times), np.concatenate(which)
    if times.size < max(nmin, 2):
        return 0.0
    order = np.argsort(times, kind="stable")
    times, which = times[order], which[order]
    if np.any((np.diff(which) - 1) % m != 0):
        raise measure.MeasureError(
            f"the outputs' rising edges in [{a:.4g}, {b:.4g}] s break the phase order: "
            f"{which.tolist()}")
    return (times.size - 1) / (m * (times[-1] - times[0]))


def mean_over(t, v, a, b):
    """Time average of v over [a, b] (trapezoidal, on the samples inside)."""
    m = (t >= a) & (t <= b)
    if np.count_nonzero(m) < 2:
        raise measure.MeasureError(f"fewer than two samples in [{a}, {b}]")
    tt, vv = t[m], v[m]
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (tt[-1] - tt[0]))


def run_part(corner, workdir, name, vc, bits, t0, t1, step, ic, checkpoint, info, wires=None,
             timeout=3600):
    """One part of a run, from t0 to t1 (ns) of the walk's waveforms vc and bits, at maximum
    step `step` (ps), from the .ic lines ic (None: the start-up). A part that stops with
    "timestep too small" runs again at half its step, twice at most. Returns (data, step,
    ic of its end or None): data the rawfile's time, quadrature outputs, vreg and the ring's
    current from it (i(vring))."""
    def deck_of(step):
        body = segment_body(from_time(vc, t0), [from_time(b, t0, hold=True) for b in bits],
                            t1 - t0, step, name, ic, checkpoint=checkpoint)
        return spice.assemble(body, corner, wires, title=f"ring group tuning, {name}")

    log, step = run_halving(deck_of, step, workdir, name, timeout, info)
    for key, val in run_counts(log).items():
        info[key] += val
    data = raw.read(os.path.join(workdir, name + ".raw"),
                    ["time"] + [f"v({p})" for p in QUAD] + ["v(vreg)", "i(vring)"])
    end = None
    if checkpoint:
        path = os.path.join(workdir, name + "_end.raw")
        end = checkpoint_ic(path)
        os.remove(path)
    return data, step, end


def running(data, vdd, span=RUN_CHECK_NS):
    """True if the ring runs at the end of a part's record: three merged rising edges of the
    quadrature outputs (ring_frequency) in its last `span` ns."""
    t = data["time"]
    return ring_frequency(t, [data[f"v({p})"] for p in QUAD], vdd / 2,
                          t[-1] - span * 1e-9, t[-1]) > 0


def preset_body(v0, r_load, name):
    """Body of the preset's deck: the bias block and the regulator as in ring_group (supply,
    en and vc as the run's start-up drives them, the outputs' wires), vreg loaded by r_load
    (ohm) in place of the ring, PRESET_NS from the ramp with every node at 0 (uic); every node
    voltage is written to NAME.raw."""
    if not (0 < v0 < 2 and 0 < r_load < 1e9):
        raise ValueError(f"preset: vc {v0!r} V and load {r_load!r} ohm")
    vc = [(0.0, 0.0), (VC_AT_NS - 1.0, 0.0), (VC_AT_NS, float(v0))]
    body = ["* bias block and regulator alone, the ring's mean current drawn by Rload",
            f"Vvdd vdd 0 pwl(0 0 {RAMP_NS}n {{vdd}})",
            *vc_source(vc),
            "Xbias en iref_cp iref_ldo iref_dcd ibuf vdd 0 bias",
            "Xldo vc en iref_ldo vreg vdd 0 ldo",
            f"Rload vreg 0 {r_load:.6g}"]
    body += [f"Cw_{n} {n} 0 {{cw*cscale}}" for n in ("vreg", "iref_cp", "iref_dcd", "ibuf")]
    body += bit("en", "en", f"pwl(0 0 {RAMP_NS}n {{vdd}})")
    body += [".options klu abstol=1e-10 vntol=1e-5",
             f".tran {PRESET_STEP_PS / 10:.4g}p {PRESET_NS:.4f}n 0 {PRESET_STEP_PS:.4g}p uic",
             ".control", "set filetype=binary", "run", f"write {name}.raw all",
             f"echo {spice.SENTINEL}", ".endc"]
    return "\n".join(body)


def preset_levels(data, vdd):
    """The preset nodes' voltages {node: V} (PRESET_PREFIXES, PRESET_NETS; vring = vreg) at the
    last point of the preset's record, once its start-up is over: both of the regulator's
    start-up pulses ended (its pulse gates pcb1 and pcb2 high) and vreg moved under
    PRESET_SETTLED_V over the last 50 ns. Raises ValueError otherwise."""
    t = data.get("time")
    vr = data.get("v(vreg)")
    if t is None or vr is None or t.size < 2 or t[-1] < 60e-9:
        raise ValueError("preset: no record of vreg over 60 ns and more")
    for g in ("pcb1", "pcb2"):
        v = data.get(f"v(xldo.{g})")
        if v is None or not v[-1] > 0.9 * vdd:
            raise ValueError(f"preset: the regulator's start-up pulse ({g}) is not over")
    moved = abs(float(vr[-1]) - float(np.interp(t[-1] - 50e-9, t, vr)))
    if moved > PRESET_SETTLED_V:
        raise ValueError(f"preset: vreg still moves {moved * 1e6:.0f} uV in its last 50 ns")
    out = {}
    for k, v in data.items():
        if not (k.startswith("v(") and k.endswith(")")) or "#" in k:
            continue
        n = k[2:-1]
        if n.startswith(PRESET_PREFIXES) or n in PRESET_NETS:
            out[n] = float(v[-1])
    out["vring"] = out["vreg"]
    return out


def preset_ic(ic, levels):
    """The .ic lines ic (checkpoint_ic's form: `.ic v(n)=V`, then `+ v(n)=V` a line) with the
    nodes of levels {node: V} set to those levels. Raises ValueError on a line of another form
    or a node of levels that ic does not hold (the two decks' nodes would differ)."""
    out, seen = [], set()
    for k, line in enumerate(ic):
        head = ".ic " if k == 0 else "+ "
        if not line.startswith(head) or line.count("=") != 1:
            raise ValueError(f"not a checkpoint's .ic line: {line!r}")
        key, val = line[len(head):].split("=")
        if not (key.startswith("v(") and key.endswith(")")):
            raise ValueError(f"not a node voltage: {line!r}")
        float(val)
        n = key[2:-1]
        if n in levels:
            seen.add(n)
            line = f"{head}{key}={levels[n]:.10g}"
        out.append(line)
    missing = set(levels) - seen
    if not out or missing:
        raise ValueError(f"the checkpoint holds no node {sorted(missing)[:5]}")
    return out


def regulator_preset(corner, workdir, name, v0, r_load, wires=None, timeout=600):
    """Run the preset's deck (preset_body) at the first point's vc v0 and return its levels
    (preset_levels). Raises SimError when the run fails or its start-up is not over."""
    text = spice.assemble(preset_body(v0, r_load, name), corner, wires,
                          title=f"ring group tuning, {name}: bias block and regulator alone")
    spice.run(text, workdir, name=name, timeout=timeout)
    path = os.path.join(workdir, name + ".raw")
    try:
        return preset_levels(raw.read(path), spice.corner_values(corner)["vdd"])
    except ValueError as e:
        raise spice.SimError(f"{name}: {e}")
    finally:
        if os.path.exists(path):
            os.remove(path)


def start_up(corner, workdir, name, point, step, info, wires=None, timeout=3600):
    """The start-up of a run, in band and vc of its first point. From a supply ramp with every
    node at 0 and no .ic to START_SPLIT_NS at START_STEP_PS at most, then CHUNK_NS at a time at
    `step` until the ring runs (running). Then the bias block's and the regulator's nodes are
    set to their levels after their own start-up (regulator_preset, the ring's load from its
    current and vreg over the last RUN_CHECK_NS) and the run goes on by SETTLE_CHUNK_NS until
    vreg has settled (SETTLED_V), the preset set again at the load that a chunk measures if it
    lies more than LOAD_TOL off (MAX_PRESETS at most). Returns (t_ns, ic): the time at which
    the first window may open and the .ic lines of the run at that time; info gets the time at
    which the ring was seen running (run_ns), the number of presets (presets) and the last
    one's load (r_load). Raises SimError if the ring has not started or vreg has not settled
    within MAX_CHUNKS chunks."""
    vdd = spice.corner_values(corner)["vdd"]
    # the sources hold their first levels from VC_AT_NS until the first window's end
    horizon = START_SPLIT_NS + MAX_CHUNKS * (CHUNK_NS + SETTLE_CHUNK_NS) + CHUNK_NS
    vc, bits, _, _ = walk([point], start=horizon)

    def mean_end(data, key, span):
        return mean_over(data["time"], data[key], data["time"][-1] - span * 1e-9,
                         data["time"][-1])

    data, _, ic = run_part(corner, workdir, f"{name}_start", vc, bits, 0.0, START_SPLIT_NS,
                           min(step, START_STEP_PS), None, True, info, wires, timeout)
    t = START_SPLIT_NS
    for n in range(MAX_CHUNKS + 1):
        if running(data, vdd):
            break
        if n == MAX_CHUNKS:
            raise spice.SimError(f"the ring has not started {t:.0f} ns after the ramp")
        data, _, ic = run_part(corner, workdir, f"{name}_wait{n}", vc, bits, t, t + CHUNK_NS,
                               step, ic, True, info, wires, timeout)
        t += CHUNK_NS

    def load_of(data):
        current = mean_end(data, "i(vring)", RUN_CHECK_NS)
        if not current > 0:
            raise spice.SimError(f"the running ring draws {current!r} A from vreg")
        return mean_end(data, "v(vreg)", RUN_CHECK_NS) / current

    def preset(ic, r_load):
        levels = regulator_preset(corner, workdir, f"{name}_preset{len(loads)}", point[0],
                                  r_load, wires)
        loads.append(r_load)
        try:
            return preset_ic(ic, levels), levels["vreg"]
        except ValueError as e:
            raise spice.SimError(f"{name}: {e}")

    loads = []
    info["run_ns"] = t
    ic, prev = preset(ic, load_of(data))
    for n in range(MAX_CHUNKS):
        data, _, ic = run_part(corner, workdir, f"{name}_settle{n}", vc, bits, t,
                               t + SETTLE_CHUNK_NS, step, ic, True, info, wires, timeout)
        t += SETTLE_CHUNK_NS
        cur, r_ring = mean_end(data, "v(vreg)", 2.0), load_of(data)
        info["r_load"], info["presets"] = loads[-1], len(loads)
        if abs(loads[-1] / r_ring - 1) > LOAD_TOL and len(loads) < MAX_PRESETS:
            ic, prev = preset(ic, r_ring)
            continue
        if abs(cur - prev) < SETTLED_V:
            return t, ic
        prev = cur
    raise spice.SimError(f"vreg still moved {abs(cur - prev) * 1e3:.2f} mV in the "
                         f"{SETTLE_CHUNK_NS} ns before {t:.0f} ns: the regulator has not settled")


def run(corner, points, workdir, f_first, window=WINDOW_NS, name="tune", wires=None,
        timeout=3600, bounds=None, **schedule):
    """One tuning run of the ring group over the points [(vc, band)] in that order (see
    sequence), continued in segments. f_first bounds the frequency of the first point, for the
    first segment's step; bounds ({segment index: Hz}) may bound a later segment's highest
    frequency in place of guess's bound (a segment that measures more still runs again at its
    own step); `window` is the first point's window (ns). Every later window lasts
    one period at its point's floor (floor), at least W_MIN_NS. The first window opens when
    the start-up has settled (start_up); schedule may set settle_vc and settle_band. Returns
    (results, info): results as [(vc, band, f_hz, vreg_v)], one a point; info with each
    segment's step (steps_ps) and the smallest (step_ps), the time points, Newton iterations and
    analysis seconds of all parts, the parts run again (reruns), the first window's opening
    (start_ns) and the simulated length (sim_ns)."""
    os.makedirs(workdir, exist_ok=True)
    kit.write(RUN_KIT_CELLS, workdir)
    vdd = spice.corner_values(corner)["vdd"]
    segs = segments(points)
    lengths = [window] * len(points)
    out, measured, ic = [], {}, None
    info = {"steps_ps": [], "timepoints": 0.0, "iterations": 0.0, "analysis_s": 0.0,
            "reruns": 0}
    for k, seg in enumerate(segs):
        for i in seg[(1 if k == 0 else 0):]:
            f = floor(points, i, measured)
            lengths[i] = max(W_MIN_NS, 1e9 / f) if f else window
        if k == 0:
            bound = f_first
        elif bounds and k in bounds:
            bound = bounds[k]
        else:
            bound = guess(points, seg, measured)
        step = min(step_for(bound), MAX_STEP_PS)
        if k == 0:
            start, ic = start_up(corner, workdir, name, points[0], step, info, wires, timeout)
            info["start_ns"] = start
        vc, bits, windows, t_end = walk(points[:seg.stop], start=start,
                                        window=lengths[:seg.stop], **schedule)
        t0 = start if k == 0 else windows[seg[0] - 1][3]
        last = k == len(segs) - 1
        seg_name = f"{name}_s{k}"
        for _ in range(2):
            data, step, end = run_part(corner, workdir, seg_name, vc, bits, t0, t_end, step, ic,
                                       not last, info, wires, timeout)
            t = data["time"]
            phases = [data[f"v({p})"] for p in QUAD]
            res = []
            for i in seg:
                v, b, a, z = windows[i]
                a, z = (a - t0) * 1e-9, (z - t0) * 1e-9
                res.append((v, b, ring_frequency(t, phases, vdd / 2, a, z),
                            mean_over(t, data["v(vreg)"], a, z)))
            top = max(f for _, _, f, _ in res)
            if step <= step_for(top):
                break
            info["reruns"] += 1
            step = step_for(top * 1.02)
        else:
            raise spice.SimError(f"{seg_name}: the step rule is still not met at {step:.3g} ps "
                                 f"({top / 1e9:.3f} GHz measured)")
        ic = end
        info["steps_ps"].append(step)
        out += res
        measured.update({b: (v, f) for v, b, f, _ in res if f > 0})
    info["step_ps"] = min(info["steps_ps"])
    info["sim_ns"] = t_end
    return out, info


def run_halving(deck_of, step, workdir, name, timeout, info=None):
    """Run the deck that deck_of(step) writes; a run that stops with "timestep too small"
    runs again at half its step, twice at most (info["reruns"] counts them, if given).
    Returns (ngspice's log, the step that ran)."""
    for attempt in range(3):
        deck = deck_of(step)
        try:
            return spice.run(deck, workdir, name=name, timeout=timeout), step
        except spice.SimError:
            if not stalled(os.path.join(workdir, name + ".log")) or attempt == 2:
                raise
            if info is not None:
                info["reruns"] += 1
            step /= 2


def stalled(log_path):
    """True if an ngspice log tells of a transient stopped by "timestep too small"."""
    try:
        with open(log_path) as f:
            return "timestep too small" in f.read().lower()
    except OSError:
        return False


def run_counts(log):
    """Newton iterations, time points and analysis seconds of a run, from ngspice's `rusage
    all` report: {"iterations", "timepoints", "analysis_s"}, each only where reported."""
    keys = {"Transient iterations": "iterations", "Transient timepoints": "timepoints",
            "Transient analysis time": "analysis_s"}
    out = {}
    for line in log.splitlines():
        k, _, v = line.partition("=")
        if k.strip() in keys:
            try:
                out[keys[k.strip()]] = float(v)
            except ValueError:
                pass
    return out


def curves_of(results):
    """Tuning curves by band from a run's results: {band: [(vc, f_hz, vreg_v)]}, vc rising."""
    curves = {}
    for v, b, f, vr in results:
        curves.setdefault(b, []).append((v, f, vr))
    return {b: sorted(c) for b, c in sorted(curves.items())}


def run_band(corner, band, levels, workdir, f_first=4e9, name=None, wires=None):
    """Tuning of one band over the vc levels, one start-up: list of (vc, f_hz, vreg)."""
    res, _ = run(corner, sequence([(v, [band]) for v in levels], band), workdir, f_first,
                 name=name or f"tune_b{band}", wires=wires)
    return [(v, f, vr) for v, _, f, vr in res]


# ---- drivers and loads of the loop bench's whole deck (benches/pll.py) ----------------------

def drive(name, node, high_, supply="vddb"):
    """A VDD-level control bit through a kit inverter from an ideal DC level (loop deck)."""
    level = "0" if high_ else "{vdd}"
    return [f"V_{name} {name}_s 0 {level}",
            f"Xd_{name} 0 {supply} {name}_s {node} INVx1_ASAP7_75t_R"]


def pulse_drive(name, node, pulse, supply="vddb"):
    """A control waveform through a kit inverter; `pulse` is the inverted source's spec."""
    return [f"V_{name} {name}_s 0 {pulse}",
            f"Xd_{name} 0 {supply} {name}_s {node} INVx1_ASAP7_75t_R"]


def supplies(vdd_node="vdd"):
    """The DUT supply (ramped from 0) and the bench drivers' own supply (loop deck)."""
    return [f"V{vdd_node} {vdd_node} 0 pwl(0 0 {RAMP_NS}n {{vdd}})",
            "Vddb vddb 0 pwl(0 0 0.5n {vdd})"]


def output_loads():
    """Loads of the quadrature outputs and ck_wr, powered by the bench supply (loop deck)."""
    out = []
    for p in QUAD:
        out += [f"Cl_{p} {p} 0 {{5f*cscale}}",
                f"Xl_{p} 0 vddb {p} nc_{p} BUFx2_ASAP7_75t_R"]
    out += ["Cl_ckwr ck_wr 0 {10f*cscale}",
            "Xl_ckwr 0 vddb ck_wr nc_ckwr BUFx4_ASAP7_75t_R"]
    return out
