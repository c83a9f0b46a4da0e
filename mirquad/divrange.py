"""The divider's range (the design review, R9): the ring group's lowest and highest frequencies,
and the 45-degree phase buffer with the divider chain driven at them.

Ring points (ring_point). The ring group of the ring bench (mirquad.tuning: the regulator with
its bias block, the ring, its eight phase buffers, each on its next stage's input) at
  lo  band 0, vc = 0    (below the window, the slowest the ring runs: R9's lowest frequency)
  hi  band 7, vc = VDD  (the regulator's top: R9's highest)
one short run each. A run does not start from a supply ramp (the ring bench's start-up, R7,
which runs 35 ns at a 6 ps step before the ring is known to run): the bias block's and the
regulator's nodes start where a run of those blocks alone leaves them at the point's vc
(regulator_preset: tuning.preset_body's deck, the ring's current drawn by a resistor, run to
PRESET_LONG_NS since at vc = 0 and VDD the regulator settles slower than in the window), every
other node at 0 but the tap pair a0, a0b, which start as the ring's rst leaves them (a0 low, a0b
at vreg), so the ring never starts latched (uic); the preset's load is the ring's, R_LOAD, from
the bench's runs. Once the ring runs, the regulator's nodes are set again from the preset (the
start from 0 knocks its slow nodes far off), or from a new one if the ring draws more than
LOAD_TOL away from its load, and the run goes on by parts, each continued from the last one's
node voltages (tuning.run_part), until vreg holds within SETTLED_V from one part to the next.
The last part is read if its step meets the rule (50 steps a cycle), else one more window at
the rule's step. tuning.preset_body refuses vc = 0, so the lo point's preset runs at
PRESET_VC_MIN (10 uV: 5 uV on vreg), while the run itself holds vc at 0.

Chain runs (chain_body, run_chain). The 45-degree buffer (phbuf) and the divider chain (div) as
the top level holds them (cells/mirquad.sp): ph45 drives the chain and its wire; div_clk drives
the PFD's div input and its wire (the PFD held clear, as while the controller counts in the
search; the controller's own input is not in the top level); the 225-degree buffer sits on the
same tap pair (its gates are half the taps' buffer load), its output on its wire only (the
corrector behind it is left out). The tap pair a1, a1b is driven by a differential source through
a real source impedance: two trapezoids in opposite phase swinging 0 to vtap, the regulator's
vreg at that ring point (the ring's taps swing rail to rail on vreg), edges EDGE_FRAC of the
period (0 to 100 %), each through 100 ohm onto a tap that carries the ring's tap capacitor
(65 fF) and its wire. Their edges are the ring's own, a little slower: at tt, the ring on an
ideal vreg at the points' levels (a scratch run) gave taps rising 20 to 80 % in 9.4 % (lo) and
11.5 % (hi) of a period and crossing at 1.1 and 44 mV/ps (a1 - a1b); the trapezoids rise in
12 % and cross at 0.75 and 36 mV/ps (at f_hi), before their 100 ohm and 66 fF. Kit inverters on
a supply at vreg were tried first: rvt ones can't swing the taps at vreg = 0.23 V (a1 stayed
within 43 to 55 mV at tt); slvt ones stopped the run with "timestep too small" at a 12 ps step
and more (not tried at 8 ps). The chain starts from
zero (uic: it has no DC operating point, the note on the divider's DC start), the program bits
N - 8 = 4 n2 + 2 n1 + n0 through 1 kOhm; each run stops at the output's fifth rising edge.
Every run's maximum step is at most tuning.MAX_STEP_PS (8 ps): the chain deck also stops with
"timestep too small" at 15 ps and more (the buffer's input, tt, at f_lo).

The measurement (ratios, duty): each output period against N input periods, from crossings.
"""
import os

import numpy as np

from mirquad import kit, measure, raw, spice, tuning

# ---- the measurement ------------------------------------------------------------------------
TOL = 0.25        # ratio tolerance, in input periods (a quarter period either way)
EVEN_TOL = 0.05   # the input's periods between the output edges used: each within 5 % of their
                  # median, else the input is garbled (a skipped or doubled edge)


class NoOutput(measure.MeasureError):
    """Fewer output edges than the measurement needs: the divider does not divide."""


def ratios(t, v_in, v_out, n, level_in=0.0, level_out=0.35, skip=1, count=3):
    """Each output period against the input's mean period, after `skip` output edges, over
    `count` output periods.

    Input edges are the rising crossings of v_in through level_in (the tap pair's difference
    through 0, the crossing that the phase buffer senses); output edges the rising crossings of
    v_out through level_out (div_clk through VDD/2: the PFD's and the controller's timing edge).
    T_in is the mean spacing of the input edges that lie between the first and the last output
    edge used; ratio_k = (t_out[k+1] - t_out[k]) / T_in. A dropped or an extra input edge, or a
    divider at another modulus, moves a ratio by a whole number.

    Returns {"ratios": [ratio_k], "t_in": T_in (s), "edges": the output edges used, "worst":
    the ratio farthest from n, "right": 1 if every ratio lies within TOL of n, else 0}.
    Raises NoOutput (a MeasureError) for fewer than skip + count + 1 output edges, and
    MeasureError for n outside 2..64, skip < 0 or count < 1, fewer than two input edges between
    the output edges used, input periods there more than EVEN_TOL off their median, or garbled
    samples (NaN, time going backwards, unequal lengths)."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or not 2 <= n <= 64:
        raise measure.MeasureError(f"modulus must be an integer 2..64, not {n!r}")
    if skip < 0 or count < 1:
        raise measure.MeasureError(f"skip {skip} and count {count}: need skip >= 0, count >= 1")
    e_in = measure.crossings(t, v_in, level_in, "rise")
    e_out = measure.crossings(t, v_out, level_out, "rise")
    need = skip + count + 1
    if e_out.size < need:
        raise NoOutput(
            f"{e_out.size} rising output edges, {need} needed (skip {skip}, count {count}): "
            "the chain stopped or the run was too short")
    used = e_out[skip:need]
    inside = e_in[(e_in >= used[0]) & (e_in <= used[-1])]
    if inside.size < 2:
        raise measure.MeasureError(f"{inside.size} input edges between the output edges used")
    gaps = np.diff(inside)
    mid = float(np.median(gaps))
    off = np.abs(gaps / mid - 1)
    if np.any(off > EVEN_TOL):
        k = int(np.argmax(off))
        raise measure.MeasureError(
            f"uneven input: a period of {gaps[k]:.4g} s against a median of {mid:.4g} s "
            "(a skipped or doubled input edge)")
    t_in = (inside[-1] - inside[0]) / (inside.size - 1)
    r = [float(x) for x in np.diff(used) / t_in]
    return {"ratios": r, "t_in": float(t_in), "edges": used,
            "worst": max(r, key=lambda x: abs(x - n)),
            "right": int(all(abs(x - n) <= TOL for x in r))}


def duty(t, v_out, edges, level_out=0.35):
    """Mean duty cycle of the output over the periods between consecutive rising `edges`
    (ratios()["edges"]): (first falling crossing of level_out after the rising edge - the
    rising edge) / period. Raises MeasureError for fewer than two edges or a period with no
    falling edge."""
    e = measure._edges(edges, "duty: rising edges", 2)
    falls = measure.crossings(t, v_out, level_out, "fall")
    out = []
    for a, b in zip(e[:-1], e[1:]):
        f = falls[(falls > a) & (falls < b)]
        if f.size == 0:
            raise measure.MeasureError(f"no falling output edge between {a:.4g} and {b:.4g} s")
        out.append((f[0] - a) / (b - a))
    return float(np.mean(out))


def all_right(results):
    """1 if every result (ratios()' dicts) divides right, else 0; 0 for no result at all."""
    results = list(results)
    return int(bool(results) and all(r["right"] == 1 for r in results))


# ---- ring points ----------------------------------------------------------------------------
PRESET_VC_MIN = 1e-5  # the preset's vc at the lo point (tuning.preset_body needs vc > 0)
# the preset's length at R9's points (regulator_preset): 500 ns left vreg moving 60 uV in its
# last 50 ns at ss_cold, vc = VDD
PRESET_LONG_NS = {"lo": 500.0, "hi": 800.0}
LOAD_TOL = 0.10      # the regulator is preset again when the ring's current lies more than
MAX_PRESETS = 3      # LOAD_TOL from the last preset's load; MAX_PRESETS presets at most
# The ring's load at each point and corner (ohm: vreg over the ring's current, from the bench's
# runs), the first preset's load; the bench says on stderr when a run needs another preset.
R_LOAD = {"tt": {"lo": 2085.0, "hi": 59.3}, "ss_cold": {"lo": 4329.0, "hi": 79.5},
          "ss_hot": {"lo": 1322.0, "hi": 82.7}, "ff_cold": {"lo": 1888.0, "hi": 43.4},
          "ff_hot": {"lo": 758.0, "hi": 45.1}}
# Parts (ns) by point: until the ring runs (the first from the preset, read but for its first
# START_SKIP_NS: down to 0.09 GHz at lo), and each later one (at least 1.5 periods)
START_NS = {"lo": 8.0, "hi": 1.5}
START_SKIP_NS = 2.0
CHUNK_NS = {"lo": 4.0, "hi": 1.0}
MAX_CHUNKS = 10
SETTLED_V = 0.5e-3   # vreg settled: its mean over a part's last whole periods within this of
                     # the last part's (of the preset's vreg for the first part after a preset)
RING_I_EXP = 4.0     # the ring's current goes about as vreg^3.6 to vreg^4.3 (the note on the
                     # ring bench's CI time)
WINDOW_NS = 1.0      # the hi point's window, at the step rule's step, once vreg has settled


def ring_ic(levels, vc_v, vdd):
    """.ic lines of a point's first part: the preset's levels {node: V}, vc and its source at
    the point's vc, the supplies vdd and vddb at VDD (without them uic starts the supplies at 0
    and their first step couples the buffers' bias line, 1 pF to vdd in the bias cell, up by
    VDD: the tails stay off for tens of ns), and the tap pair a0, a0b as the ring's rst leaves
    them (a0 low, a0b at vreg); every other node starts at 0 (uic)."""
    vals = dict(levels)
    vals.update({"vc": vc_v, "vcs": vc_v, "vdd": vdd, "vddb": vdd, "a0": 0.0,
                 "a0b": levels["vreg"]})
    items = [f"v({k})={v:.10g}" for k, v in sorted(vals.items())]
    return [".ic " + items[0]] + ["+ " + x for x in items[1:]]


def ring_start_body(vc_v, band, t_len, step_ps, name, ic):
    """Body of a point's first part: vc held at vc_v, the band's bits at their levels, the ring
    group with its supplies at VDD (no ramp), the .ic lines ic and a transient from them (uic);
    every node voltage is written to NAME_end.raw for the next part (tuning.checkpoint_ic)."""
    vc = [(0.0, vc_v), (1.0, vc_v)]
    body = tuning.vc_source(vc) + [".include kitcells.sp"]
    body += tuning.ring_group(["{vdd}" if (band >> k) & 1 else "0" for k in range(3)],
                              ramp=False)
    body += list(ic)
    body += [".options klu abstol=1e-10 vntol=1e-5",
             f".tran {step_ps:.4g}p {t_len:.4f}n 0 {step_ps:.4g}p uic",
             ".control", "set filetype=binary", "run", "rusage all",
             f"write {name}.raw " + " ".join(f"v({p})" for p in tuning.QUAD)
             + " v(vreg) v(vc) i(vring)",
             f"write {name}_end.raw all", f"echo {spice.SENTINEL}", ".endc"]
    return "\n".join(body)


def _level_edges(data, vdd, a, b):
    """Merged rising edges of the quadrature outputs through VDD/2 in [a, b]."""
    t = data["time"]
    out = [e for p in tuning.QUAD for e in measure.crossings(t, data[f"v({p})"], vdd / 2, "rise")
           if a <= e <= b]
    return np.sort(np.array(out))


def reading(data, vdd, span_ns):
    """The ring's frequency, vreg and current over the last whole quarter periods in the last
    span_ns of a part: from the first to the last merged rising edge of the quadrature outputs
    there (tuning.ring_frequency on that span). Returns (f_hz, vreg_v, i_a); f is 0 and the
    means are over the whole span when under three merged edges lie there."""
    t = data["time"]
    b = float(t[-1])
    a = b - span_ns * 1e-9
    e = _level_edges(data, vdd, a, b)
    if e.size >= 3:
        a, b = float(e[0]), float(e[-1])
        f = tuning.ring_frequency(t, [data[f"v({p})"] for p in tuning.QUAD], vdd / 2, a, b)
    else:
        f = 0.0
    return (f, tuning.mean_over(t, data["v(vreg)"], a, b),
            tuning.mean_over(t, data["i(vring)"], a, b))


def preset_body(vc_v, r_load, name, t_ns):
    """tuning.preset_body at vc_v (at least PRESET_VC_MIN) and r_load, its transient run to
    t_ns. Raises ValueError if that deck holds no transient line of the form expected."""
    body = tuning.preset_body(max(vc_v, PRESET_VC_MIN), r_load, name)
    step = tuning.PRESET_STEP_PS
    old = f".tran {step / 10:.4g}p {tuning.PRESET_NS:.4f}n 0 {step:.4g}p uic"
    if body.count(old) != 1:
        raise ValueError(f"the preset deck holds no line {old!r}")
    return body.replace(old, f".tran {step / 10:.4g}p {t_ns:.4f}n 0 {step:.4g}p uic")


def regulator_preset(corner, workdir, name, vc_v, r_load, t_ns, wires=None, timeout=600):
    """The bias block and the regulator alone at vc_v with vreg loaded by r_load (preset_body:
    tuning.preset_body's deck run for t_ns in place of tuning.PRESET_NS); their
    levels (tuning.preset_levels, which demands both start-up pulses over and vreg moving under
    tuning.PRESET_SETTLED_V, 50 uV, over the last 50 ns). At R9's points the regulator settles
    slower than in the window (tt, the same deck run to 1.5 us): at vc = 0 (2.5 kOhm) vreg is
    225.82 mV at 200 ns, 225.66 at 400 ns, 225.65 at 500 ns and 225.62 at 1.2 us; at vc = VDD
    (70 Ohm) 565.11, 565.79, 565.82 and 565.85 mV: 82 and 882 uV in the 50 ns before 200 ns,
    about 20 uV before 500 ns (PRESET_LONG_NS). Raises spice.SimError when the run fails or its
    start-up is not over."""
    text = spice.assemble(preset_body(vc_v, r_load, name, t_ns), corner, wires,
                          title=f"divider bench, {name}: bias block and regulator alone")
    spice.run(text, workdir, name=name, timeout=timeout)
    path = os.path.join(workdir, name + ".raw")
    try:
        return tuning.preset_levels(raw.read(path), spice.corner_values(corner)["vdd"])
    except ValueError as e:
        raise spice.SimError(f"{name}: {e}")
    finally:
        if os.path.exists(path):
            os.remove(path)


def _first_part(corner, workdir, name, vc_v, band, t_len, levels, info, wires, timeout):
    """Run a point's first part (ring_start_body), twice more at half the step if it stops
    with "timestep too small". Returns (data, ic of its end, step)."""
    def deck_of(step):
        body = ring_start_body(vc_v, band, t_len, step, name,
                               ring_ic(levels, vc_v, spice.corner_values(corner)["vdd"]))
        return spice.assemble(body, corner, wires,
                              title=f"divider bench, ring group at band {band}, vc {vc_v} V")

    log, step = tuning.run_halving(deck_of, tuning.MAX_STEP_PS, workdir, name, timeout, info)
    for key, val in tuning.run_counts(log).items():
        info[key] += val
    data = raw.read(os.path.join(workdir, name + ".raw"),
                    ["time"] + [f"v({p})" for p in tuning.QUAD] + ["v(vreg)", "i(vring)"])
    path = os.path.join(workdir, name + "_end.raw")
    ic = tuning.checkpoint_ic(path)
    os.remove(path)
    return data, ic, step


def ring_point(corner, workdir, which, wires=None, timeout=1800):
    """The ring group's frequency at R9's lowest ("lo": band 0, vc = 0) or highest ("hi":
    band 7, vc = VDD) point, one short run (see the module's text).

    Returns (f_hz, vreg_v, info): info with the ring group's simulated length (sim_ns; the
    presets' runs of the regulator alone, PRESET_LONG_NS[which] each, apart), its time points,
    Newton iterations and analysis seconds, the presets made (presets) and the last one's load
    (r_load), the parts run again at a smaller step (reruns), the step of the part read
    (step_ps), and the ring's current (i_ring_ma) and load (r_ring, ohm) there. Raises
    spice.SimError when a run fails, the ring does not run within MAX_CHUNKS parts, or vreg
    does not settle within MAX_CHUNKS parts after a preset."""
    if which not in START_NS:
        raise ValueError(f"ring point must be one of {sorted(START_NS)}, not {which!r}")
    os.makedirs(workdir, exist_ok=True)
    kit.write(tuning.RUN_KIT_CELLS, workdir)
    vdd = spice.corner_values(corner)["vdd"]
    vc_v, band = (0.0, 0) if which == "lo" else (round(vdd, 4), 7)
    name = f"ring_{which}"
    info = {"timepoints": 0.0, "iterations": 0.0, "analysis_s": 0.0, "reruns": 0}
    loads = []

    def preset(r_load):
        lv = regulator_preset(corner, workdir, f"{name}_preset{len(loads)}", vc_v, r_load,
                              PRESET_LONG_NS[which], wires, timeout)
        loads.append(r_load)
        return lv

    levels = preset(R_LOAD.get(corner, R_LOAD["tt"])[which])
    data, ic, step = _first_part(corner, workdir, f"{name}_p0", vc_v, band, START_NS[which],
                                 levels, info, wires, timeout)
    vc = [(0.0, vc_v), (1.0, vc_v)]
    bits = [[(0.0, (band >> k) & 1)] for k in range(3)]
    t, k = START_NS[which], 1

    def part(ic, t, length, step, k):
        return tuning.run_part(corner, workdir, f"{name}_p{k}", vc, bits, t, t + length, step,
                               ic, True, info, wires, timeout)

    def load_of(i_a, vr):
        if not i_a > 0:
            raise spice.SimError(f"{name}: the running ring draws {i_a!r} A from vreg")
        return vr / i_a

    def span(data):
        """The span read in a part until the ring runs: all of it but its first START_SKIP_NS,
        and at least its second half (the start from 0 may leave edges out of order)."""
        length = float(data["time"][-1]) * 1e9
        return max(length / 2, length - START_SKIP_NS)

    def runs(data):
        """The ring runs: three merged rising edges of the quadrature outputs, in phase order,
        in span(data)."""
        try:
            return reading(data, vdd, span(data))[0] > 0
        except measure.MeasureError:
            return False

    # until the ring runs
    while not runs(data):
        if k > MAX_CHUNKS:
            raise spice.SimError(f"{name}: the ring has not run within {t:.0f} ns")
        data, step, ic = part(ic, t, START_NS[which], step, k)
        t, k = t + START_NS[which], k + 1
    f, vr, i_a = reading(data, vdd, span(data))
    # the start from 0 (uic) leaves the regulator's slow nodes far from where it settles (at tt,
    # vc = 0, vreg fell 23 mV over the next 40 ns): its nodes are set again from the preset, or
    # from a new one if the ring's current (taken to the preset's vreg by RING_I_EXP) lies more
    # than LOAD_TOL from its load, and the run goes on until vreg holds; from here each part
    # runs at the rule's step (50 a cycle) at the frequency read
    r_est = load_of(i_a, vr) * (vr / levels["vreg"]) ** (RING_I_EXP - 1)
    if abs(loads[-1] / r_est - 1) > LOAD_TOL:
        levels = preset(r_est)
    ic, prev = tuning.preset_ic(ic, levels), levels["vreg"]
    for _ in range(MAX_CHUNKS):
        step = min(tuning.MAX_STEP_PS, tuning.step_for(f * 1.02))
        length = max(CHUNK_NS[which], 1.5e9 / f)
        data, step, ic = part(ic, t, length, step, k)
        t, k = t + length, k + 1
        f, vr, i_a = reading(data, vdd, length)
        if f == 0:
            raise spice.SimError(f"{name}: the ring stopped before {t:.1f} ns")
        if abs(loads[-1] / load_of(i_a, vr) - 1) > LOAD_TOL and len(loads) < MAX_PRESETS:
            levels = preset(load_of(i_a, vr))
            ic, prev = tuning.preset_ic(ic, levels), levels["vreg"]
            continue
        if abs(vr - prev) < SETTLED_V:
            break
        prev = vr
    else:
        raise spice.SimError(f"{name}: vreg still moved {abs(vr - prev) * 1e3:.2f} mV in the "
                             f"part before {t:.1f} ns: the regulator has not settled")
    # the reading: this part if its step meets the rule (50 steps a cycle), else a window at
    # the rule's step, run once more at its own step if it reads faster than its bound
    for _ in range(3):
        if step <= tuning.step_for(f):
            break
        step = tuning.step_for(f * 1.02)
        data, step, ic = part(ic, t, WINDOW_NS, step, k)
        t, k = t + WINDOW_NS, k + 1
        f, vr, i_a = reading(data, vdd, WINDOW_NS)
    else:
        raise spice.SimError(f"{name}: the step rule is still not met at {step:.3g} ps")
    info.update({"sim_ns": t, "presets": len(loads), "r_load": loads[-1], "step_ps": step,
                 "i_ring_ma": i_a * 1e3, "r_ring": vr / i_a})
    return f, vr, info


# ---- chain runs -----------------------------------------------------------------------------
R_SRC = "{100*rscale}"  # the tap source's impedance
EDGE_FRAC = 0.2        # the tap source's edges (0 to 100 %), as a share of its period
SKIP, COUNT = 1, 3     # output edges left out after the chain's start; output periods read
RUN_PERIODS = 6        # the run lasts RUN_PERIODS * N + 4 input periods: the first output edge
                       # comes within N + 4 of them (the chain and the buffer start from zero)
MODULI = (8, 13)       # the modulus extremes (the architecture, Loop plan)


def program_bits(n):
    """The chain's program bits (n0, n1, n2) for N = 8 + 4 n2 + 2 n1 + n0, N = 8..13 (the
    register refuses 14 and 15)."""
    if isinstance(n, bool) or not isinstance(n, int) or not 8 <= n <= 13:
        raise ValueError(f"N must be an integer 8..13, not {n!r}")
    return tuple(((n - 8) >> k) & 1 for k in range(3))


def chain_body(f_hz, n, vtap, vdd, step_ps, t_ns, name):
    """Body of a chain run (see the module's text): the tap source at f_hz swinging 0 to vtap,
    the 45- and 225-degree buffers on its tap pair, the divider chain at modulus n on ph45,
    the PFD's div input on div_clk; from zero (uic), t_ns long at maximum step step_ps. The
    chain (the 45-degree buffer and the divider) has its own supply, Vvdd, for its power."""
    if not (f_hz > 0 and 0 < vtap < vdd < 1.0 and step_ps > 0 and t_ns > 0):
        raise ValueError(f"chain run: f {f_hz!r} Hz, vtap {vtap!r} V, vdd {vdd!r} V, step "
                         f"{step_ps!r} ps, length {t_ns!r} ns")
    bits = program_bits(n)
    per = 1.0 / f_hz
    edge = EDGE_FRAC * per
    width = per / 2 - edge
    vh = f"{vdd / 2:.6g}"
    lines = [f"* 45-degree buffer and divider chain at N = {n}, input {f_hz / 1e9:.6g} GHz",
             "Vvdd vdd 0 {vdd}",
             "Vddb vddb 0 {vdd}",
             f"Vsp sp 0 pulse(0 {vtap:.6g} 0 {edge:.6e} {edge:.6e} {width:.6e} {per:.6e})",
             f"Vsn sn 0 pulse({vtap:.6g} 0 0 {edge:.6e} {edge:.6e} {width:.6e} {per:.6e})"]
    for side, src, tap in (("p", "sp", "a1"), ("n", "sn", "a1b")):
        lines += [f"Rs{side} {src} {tap} {R_SRC}",
                  f"Ct_{tap} {tap} 0 {{65f*cscale}}",
                  f"Cw_{tap} {tap} 0 {{ctap*wtap*cscale}}"]
    lines += ["* the buffers' tail bias line at the bias cell's operating point (mirquad.biasop)",
              "Vibuf ibuf 0 dc {ibuf_op}", "Ven en 0 {vdd}",
              "Xb045 a1 a1b en ibuf ph45 vdd 0 phbuf",
              "Xb225 a1b a1 en ibuf ph225 vddb 0 phbuf",
              "Cw_ph45 ph45 0 {cw*cscale}",
              "Cw_ph225 ph225 0 {cw*cscale}",
              "Xdiv ph45 nsel0 nsel1 nsel2 vdd div_clk vdd 0 div",
              "Cw_div div_clk 0 {cw*cscale}",
              "Xpfd ref div_clk pfd_rst up upb dn dnb vddb 0 pfd"]
    lines += [f"Cw_{x} {x} 0 {{cw*cscale}}" for x in ("up", "upb", "dn", "dnb")]
    for k in range(3):
        lines += tuning.bit(f"nsel{k}", f"nsel{k}", "{vdd}" if bits[k] else "0")
    lines += tuning.bit("ref", "ref", "0") + tuning.bit("pfd_rst", "pfd_rst", "{vdd}")
    lines += [".options method=trap klu",
              ".control", "set filetype=binary",
              # stop at the output's first rising edge, then edge by edge until the last one
              # read; the run's end (t_ns) bounds it when the chain gives fewer edges
              f"stop when v(div_clk) > {vh}",
              f"tran {step_ps / 10:.4g}p {t_ns:.4f}n 0 {step_ps:.4g}p uic",
              f"let qend = {t_ns * 0.9999:.6f}e-9",
              "let qk = 1",
              f"while qk lt {SKIP + COUNT + 1}",
              "  if time[length(time) - 1] ge qend", "    break", "  end",
              "  delete all", f"  stop when v(div_clk) < {vh}", "  resume",
              "  if time[length(time) - 1] ge qend", "    break", "  end",
              "  delete all", f"  stop when v(div_clk) > {vh}", "  resume",
              "  let qk = qk + 1",
              "end",
              "rusage all",
              f"write {name}.raw v(a1) v(a1b) v(ph45) v(div_clk) i(vvdd)",
              f"echo {spice.SENTINEL}", ".endc"]
    return "\n".join(lines)


def rise_time(t, v, lo, hi, a, b):
    """Mean time from a rising crossing of lo to the next rising crossing of hi (lo < hi), for
    the crossings of hi in [a, b] that have a crossing of lo after the last crossing of hi
    before them. Raises MeasureError if there is none."""
    if not lo < hi:
        raise measure.MeasureError(f"rise time needs lo < hi, not {lo!r}, {hi!r}")
    up = measure.crossings(t, v, hi, "rise")
    low = measure.crossings(t, v, lo, "rise")
    out, prev = [], -np.inf
    for e in up:
        before = low[(low > prev) & (low < e)]
        if a <= e <= b and before.size:
            out.append(e - before[-1])
        prev = e
    if not out:
        raise measure.MeasureError(f"no rising edge through {lo:.4g} and {hi:.4g} in [{a}, {b}]")
    return float(np.mean(out))


def run_chain(corner, workdir, f_hz, n, vtap, name, wires=None, timeout=1800):
    """One chain run (chain_body) at input frequency f_hz and modulus n with the taps at vtap,
    RUN_PERIODS * n + 4 input periods at 50 steps a cycle (a run stopped by "timestep too
    small" runs again at half its step, twice at most), and its figures: ratios() over COUNT
    output periods after SKIP output edges, with the output's duty, the chain's power from
    its supply over those periods (chain_uw), the taps' 20-80 % rise time (tap_rise_ps), ph45's
    lowest and highest level over them, the simulated length (sim_ns: the run stops at the
    last output edge read), step_ps and the run's time points. Raises
    NoOutput when the chain gives too few output edges, spice.SimError on a failed run and
    MeasureError on a garbled record."""
    vdd = spice.corner_values(corner)["vdd"]
    os.makedirs(workdir, exist_ok=True)
    step = min(tuning.step_for(f_hz), tuning.MAX_STEP_PS)
    t_ns = (RUN_PERIODS * n + 4) / f_hz * 1e9

    def deck_of(step):
        return spice.assemble(chain_body(f_hz, n, vtap, vdd, step, t_ns, name), corner, wires,
                              title=f"divider bench, {name}")

    log, step = tuning.run_halving(deck_of, step, workdir, name, timeout)
    data = raw.read(os.path.join(workdir, name + ".raw"),
                    ["v(a1)", "v(a1b)", "v(ph45)", "v(div_clk)", "i(vvdd)"])
    t = data["time"]
    res = ratios(t, data["v(a1)"] - data["v(a1b)"], data["v(div_clk)"], n, 0.0, vdd / 2, SKIP,
                 COUNT)
    a, b = float(res["edges"][0]), float(res["edges"][-1])
    inside = (t >= a) & (t <= b)
    res.update({"duty": duty(t, data["v(div_clk)"], res["edges"], vdd / 2),
                "chain_uw": -tuning.mean_over(t, data["i(vvdd)"], a, b) * vdd * 1e6,
                "tap_rise_ps": rise_time(t, data["v(a1)"], 0.2 * vtap, 0.8 * vtap, a, b) * 1e12,
                "ph45_min": float(data["v(ph45)"][inside].min()),
                "ph45_max": float(data["v(ph45)"][inside].max()),
                "sim_ns": float(t[-1]) * 1e9, "step_ps": step})
    res.update(tuning.run_counts(log))
    return res
