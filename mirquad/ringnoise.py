"""Phase noise of the free-running ring, from its impulse sensitivity and its device noise at
the bias points of one cycle (the design review, R12). An estimate, not a simulation of noise:
ngspice has no periodic noise analysis and its devices are silent in transient.

Three runs, each built through mirquad.spice (so they run inside signoff on $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, and outside it on cells/):

1. period run: the ring group (below) from a vreg step with the ring's rst held over it; gives
   the period T, the ring's mean current from vreg and the charge q_tap = I_vreg / (8 f) that one
   tap swings a cycle (the scale of the kicks).
2. kick run: the same group, K charge kicks of dq into tap a0, one every (1 + 1/K) periods, so
   they step through the cycle by 1/K. Before the first kick the ring runs free for FREE_T
   periods; each of the sixteen tap crossings (eight taps, rising and falling) is fitted there
   to t = A_j + n*T. After each kick the crossings between SETTLE_T periods after it and the
   next kick give the edges' shift; the step in that shift from one kick to the next is the
   kick's dt, and h(x) = -2*pi*dt / (T*dq) (rad/C) at the kick's phase x in the cycle (x = 0 at
   a0's rising crossing of vreg/2). h = Gamma(x)/q_max in the usual notation.
3. bias-point noise: the ring alone, its eight taps held by ideal sources at their voltages at
   M phases of one free cycle of the kick run (vreg and the band as in the run); `.noise` of the
   current into tap a0's source gives each device's density at that phase, its 1/f part
   (ngspice's <device>_1overf) and the rest (thermal, gate shot) as white. The model cards'
   noise section is empty: BSIM-CMG's default noise parameters apply.

The eight taps are alike (same devices, same loads; their sensitivities are shifted by 1/8 of a
cycle), so the ring's phase noise is N_TAPS times that of tap a0. One-sided, rad^2/Hz:

    white:   S_w(f)  = N_TAPS * < h(x)^2 * Sw(x, f) >_x / (4 pi^2 f^2)
    flicker: S_fl(f) = N_TAPS * sum_d < h(x) * sqrt(Sfl_d(x, f)) >_x^2 / (4 pi^2 f^2)

with Sw the sum over devices of the white densities (A^2/Hz), Sfl_d device d's 1/f density and
<>_x the mean over the cycle. 1/f noise is slow beside the cycle, so only the mean of a device's
effective sensitivity h * sqrt(Sfl_d) turns it into phase; white noise folds through all of h^2.
Phase noise scales with f0^2 at a given timing jitter: `scale_to` gives S_phi at another carrier.

Jitter behind the loop: sigma_t = sqrt(int S_phi(f) |1 - H(f)|^2 df) / (2 pi f0), with the
planned loop (architecture, Loop plan) as a type-2 open loop
    G(s) = K (1 + s/wz) / (s^2 (1 + s/wp) (1 + s/wp3)),   |G(j 2 pi fc)| = 1,
fc 5.5 MHz, zero 0.93 MHz, C1 pole 32.5 MHz, third pole 160 MHz; the ring's noise sees the
high-pass 1 - H = 1 / (1 + G).

Use: phase_noise(corner, band, vreg, workdir, wires=None, scale_to=3e9) returns pn_f (Hz) and
pn_sphi (rad^2/Hz) from 10 kHz to 100 MHz, f0, the jitter behind the planned loop and the
sensitivities and bias-point densities it used; it raises NoiseError on any failure and prints
its wall time (about 2.5 minutes of one core: the kick run is most of it). From the shell:
python3 -m mirquad.ringnoise --corner ss_hot --band 5 --vreg 0.40 --scale-to 3e9.

The ring group: the ring, its eight phase buffers at VDD (their own source vddb, so that their
power is read apart from their loads'; phbufq on ph0, ph90, ph180, ph270, phbuf on the others,
R24), their tail bias from the bias cell (its output ibuf; the cell on a steady supply and enable
of its own, vddi and en, so that its operating point stands from the first instant: its loop
takes about 100 ns to start), each loaded with its next stage
(ph0, ph90, ph180, ph270 with 5 fF of wire and a kit BUFx2 input; ph45 and ph315 with a 2/3
divider cell; ph135 and ph225 with the duty-cycle corrector at its middle code; or, loads="buf"
(the default of phase_noise, lighter to run), 5 fF and a kit BUFx2 on all eight: the buffers
isolate the ring from what they drive, and only their input gates load the taps), vreg from an
ideal source (a block deck: the regulator is not in it), band bits and rst through 1 kOhm from
VDD-level sources. Every run starts from all nodes at 0 (no .ic): VDD ramps in 0.3 ns, vreg in
0.4 ns, rst is held high until 0.6 ns (R7).
"""
import math
import os
import time

import numpy as np

from mirquad import kit, measure, raw, spice

N_TAPS = 8
TAPS = ["a0", "a1", "a2", "a3", "a0b", "a1b", "a2b", "a3b"]
F_LO, F_HI = 1e4, 1e8
KICKS = 32          # kicks in the kick run
SPACING_T = 1.0     # whole periods between kicks (plus 1/KICKS)
SETTLE_T = 0.6      # periods after a kick before its crossings count
FREE_T = 6.0        # free periods before the first kick
PHASES = 32         # bias points over one cycle
KICK_FRAC = 0.01    # kick charge as a share of q_tap
FIT_TOL = 1e-4      # largest rms straying of the free crossings from a steady period, of T
STEP_DIV = 200      # time points a period (the rule for jitter)
START_NS = 1.5      # vreg step and rst release, then settling, before the free periods
LOOP = {"fc": 5.5e6, "fz": 0.93e6, "fp": 32.5e6, "fp3": 160e6}
KIT_CELLS = ["BUFx2_ASAP7_75t_R"]


class NoiseError(RuntimeError):
    """A phase-noise estimate that cannot be made: a failed run, a dead ring, bad data."""


# ---------------------------------------------------------------- decks
QUAD_BUFS = ("Xb000", "Xb090", "Xb180", "Xb270")   # phbufq: the quadrature outputs (R24)


def buffer_cell(name):
    """The cell of a buffer instance of the ring group: phbufq for the four quadrature outputs,
    phbuf for the 45, 135, 225 and 315-degree ones."""
    return "phbufq" if name in QUAD_BUFS else "phbuf"


def group_lines(band, vreg, ring="ring", phbuf=None, loads="next", vreg_pwl=None):
    """Netlist lines of the ring group (see the module's text). `phbuf` maps a buffer's
    instance name to the subcircuit it uses (mismatch copies); default phbuf for all.
    loads="next" puts each buffer's next stage on it; "buf" puts 5 fF and a kit BUFx2 on all
    eight (the quadrature outputs' load)."""
    if not 0 <= int(band) <= 7 or int(band) != band:
        raise NoiseError(f"band must be 0..7, not {band!r}")
    if not 0.1 <= float(vreg) <= 0.8:
        raise NoiseError(f"vreg {vreg!r} V is outside 0.1 to 0.8 V")
    phbuf = phbuf or {}
    out = ["Vdd vdd 0 pwl(0 0 0.3n {vdd})",
           "Vddb vddb 0 pwl(0 0 0.3n {vdd})",
           f"Vreg vreg 0 {vreg_pwl or f'pwl(0 0 0.4n {vreg:.6g})'}",
           "Vrst rst_s 0 pwl(0 0 0.3n {vdd} 0.6n {vdd} 0.62n 0)",
           "Rrst rst_s rst {1k*rscale}"]
    for i in range(3):
        bit = (int(band) >> i) & 1
        out += [f"Vb{i} b{i}_s 0 {{{bit}*vdd}}", f"Rb{i} b{i}_s b{i} {{1k*rscale}}"]
    # the buffers' tail bias line (ibuf) at the bias cell's operating point from the first
    # instant (mirquad.biasop: from every node at 0 the cell takes about 30 ns to settle); en
    # high, the buffers' enable
    out += ["Vibuf ibuf 0 dc {ibuf_op}", "Ven en 0 {vdd}"]
    out.append(f"Xring b0 b1 b2 rst a0 a1 a2 a3 a0b a1b a2b a3b vreg 0 {ring}")
    bufs = [("Xb000", "a0", "a0b", "ph0"), ("Xb045", "a1", "a1b", "ph45"),
            ("Xb090", "a2", "a2b", "ph90"), ("Xb135", "a3", "a3b", "ph135"),
            ("Xb180", "a0b", "a0", "ph180"), ("Xb225", "a1b", "a1", "ph225"),
            ("Xb270", "a2b", "a2", "ph270"), ("Xb315", "a3b", "a3", "ph315")]
    for name, p, n, o in bufs:
        out.append(f"{name} {p} {n} en ibuf {o} vddb 0 {phbuf.get(name, buffer_cell(name))}")
    quad = ["ph0", "ph90", "ph180", "ph270"]
    rest = ["ph45", "ph135", "ph225", "ph315"]
    for p in quad + (rest if loads == "buf" else []):
        out += [f"Cl_{p} {p} 0 {{5f*cscale}}", f"Xl_{p} 0 vdd {p} nc_{p} BUFx2_ASAP7_75t_R"]
    if loads == "next":
        out += ["Xdiv45 ph45 0 vdd md45 dv45 0 vdd 0 div23",
                "Xdiv315 ph315 0 vdd md315 dv315 0 vdd 0 div23",
                "Xdcc225 ph225 0 0 0 0 0 0 vdd dc225 vdd 0 dcc",
                "Xdcc135 ph135 0 0 0 0 0 0 vdd dc135 vdd 0 dcc"]
        for n in ("md45", "dv45", "md315", "dv315", "dc225", "dc135"):
            out.append(f"Cw_{n} {n} 0 {{cw*cscale}}")
    elif loads != "buf":
        raise NoiseError(f"loads must be 'next' or 'buf', not {loads!r}")
    return out


def control(tstop, tmax, vectors, rawname, uic=False):
    """A control block: one transient from the all-zero operating point (with uic, from every
    node at 0 with no operating point), vectors to a binary rawfile, then the sentinel."""
    return [".options method=trap abstol=1e-10 vntol=1e-5",
            ".control",
            "save " + " ".join(vectors),
            f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}" + (" uic" if uic else ""),
            "set filetype=binary",
            f"write {rawname} " + " ".join(vectors),
            f"echo {spice.SENTINEL}",
            ".endc"]


def kick_source(times, dq, width):
    """A current source into a0 holding triangular kicks of charge dq (C) and base `width` (s)
    centred on `times`."""
    peak = 2.0 * dq / width
    pts = [(0.0, 0.0)]
    for t in times:
        pts += [(t - width / 2, 0.0), (t, peak), (t + width / 2, 0.0)]
    return "Ikick 0 a0 pwl(" + " ".join(f"{a:.6e} {b:.6e}" for a, b in pts) + ")"


def _run(body, corner, workdir, name, wires):
    kit.write(KIT_CELLS, workdir)
    deck = spice.assemble("\n".join([".include kitcells.sp"] + body), corner, wires,
                          title=f"ring group: {name}")
    try:
        spice.run(deck, workdir, name=name)
    except spice.SimError as e:
        raise NoiseError(str(e)) from None
    try:
        return raw.read(os.path.join(workdir, name + ".raw"))
    except raw.RawError as e:
        raise NoiseError(str(e)) from None


# ---------------------------------------------------------------- edges and sensitivity
def tap_crossings(t, taps, level):
    """{(tap, 'rise'|'fall'): crossing times} of the eight taps at `level`."""
    out = {}
    for name in TAPS:
        v = taps.get(name)
        if v is None:
            raise NoiseError(f"no waveform of tap {name}")
        for e in ("rise", "fall"):
            out[(name, e)] = measure.crossings(t, v, level, e)
    return out


def period_of(edges, t0, t1, nmin=4):
    """Mean period of a train of like edges within [t0, t1]."""
    e = np.asarray(edges, dtype=float)
    e = e[(e >= t0) & (e <= t1)]
    if e.size < nmin:
        raise NoiseError(f"{e.size} edges from {t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns: the ring "
                         f"is too slow or dead ({nmin} needed)")
    return (e[-1] - e[0]) / (e.size - 1)


def fit_free(cross, t0, t1):
    """Fit every crossing train within the free window [t0, t1] to t = A_j + n*T with one
    common T. Returns (T, {key: A_j}) with A_j the first crossing's fitted time."""
    rows, ys, keys = [], [], list(cross)
    for j, k in enumerate(keys):
        e = np.asarray(cross[k])
        e = e[(e >= t0) & (e <= t1)]
        if e.size < 3:
            raise NoiseError(f"crossing {k} has {e.size} edges in the free window (3 needed)")
        for n, t in enumerate(e):
            r = np.zeros(len(keys) + 1)
            r[j] = 1.0
            r[-1] = n
            rows.append(r)
            ys.append(t)
    a = np.array(rows)
    sol, *_ = np.linalg.lstsq(a, np.array(ys), rcond=None)
    T = float(sol[-1])
    if not T > 0:
        raise NoiseError(f"fitted period {T} is not positive")
    res = np.array(ys) - a @ sol
    if np.sqrt(np.mean(res ** 2)) > FIT_TOL * T:
        raise NoiseError(f"the free crossings stray {np.sqrt(np.mean(res ** 2)) * 1e15:.1f} fs rms "
                         f"from a steady period ({FIT_TOL:g} of it allowed): the ring has not "
                         "settled before the kicks")
    return T, {k: float(sol[j]) for j, k in enumerate(keys)}


def edge_shifts(cross, T, anchors, windows):
    """Mean shift (s) of the crossings inside each window from their free-running times
    A_j + n*T; windows is a list of (t0, t1). A window with fewer than 4 crossings raises."""
    out = []
    for a, b in windows:
        d = []
        for k, e in cross.items():
            e = np.asarray(e)
            e = e[(e >= a) & (e <= b)]
            n = np.round((e - anchors[k]) / T)
            d.extend(e - anchors[k] - n * T)
        if len(d) < 4:
            raise NoiseError(f"{len(d)} crossings from {a * 1e9:.3f} to {b * 1e9:.3f} ns "
                             "(4 needed)")
        d = np.array(d)
        if np.ptp(d) > 0.25 * T:
            raise NoiseError(f"crossings from {a * 1e9:.3f} to {b * 1e9:.3f} ns spread "
                             f"{np.ptp(d) * 1e12:.2f} ps: the ring has not settled or the kick "
                             "is too large")
        out.append(float(np.mean(d)))
    return np.array(out)


def sensitivity(cross, kick_times, dq, free, settle=SETTLE_T):
    """Impulse sensitivity from the kick run's crossings.

    free = (t0, t1), the free window before the first kick. Returns (x, h, T): the kicks'
    phases in the cycle (0 at a0's rising crossing, 0 <= x < 1), h = -2 pi dt / (T dq) in
    rad/C (a positive h is an advance: edges come earlier), and the free period T."""
    if not dq or not math.isfinite(dq):
        raise NoiseError(f"kick charge {dq!r} must be finite and non-zero")
    kt = np.asarray(kick_times, dtype=float)
    if kt.size < 2 or np.any(np.diff(kt) <= 0):
        raise NoiseError("kick times must be at least two and rising")
    if kt[0] <= free[1]:
        raise NoiseError("the first kick lies inside the free window")
    T, anchors = fit_free(cross, *free)
    ends = list(kt[1:]) + [kt[-1] + (kt[-1] - kt[-2])]
    wins = [(t + settle * T, e - 0.05 * T) for t, e in zip(kt, ends)]
    shift = edge_shifts(cross, T, anchors, wins)
    before = np.concatenate([[0.0], shift[:-1]])
    dt = shift - before
    a0 = anchors[("a0", "rise")]
    x = np.mod((kt - before - a0) / T, 1.0)
    h = -2.0 * math.pi * dt / (T * dq)
    return x, h, T


def periodic_interp(x, y, xq):
    """Linear interpolation of samples y(x) of a function of period 1 at the points xq."""
    x = np.mod(np.asarray(x, float), 1.0)
    y = np.asarray(y, float)
    if x.size < 2 or x.size != y.size:
        raise NoiseError("periodic_interp needs at least two samples, x and y alike")
    o = np.argsort(x)
    xs = np.concatenate([x[o][-1:] - 1.0, x[o], x[o][:1] + 1.0])
    ys = np.concatenate([y[o][-1:], y[o], y[o][:1]])
    return np.interp(np.mod(np.asarray(xq, float), 1.0), xs, ys)


# ---------------------------------------------------------------- bias-point noise
def noise_deck(band, vreg, points, freqs, ring="ring"):
    """Body of the bias-point deck: the ring alone, taps held by sources at each point's
    voltages ({tap: V}), `.noise` of the current into a0's source at `freqs`, one rawfile a
    point (noise_K.raw)."""
    fd = np.asarray(freqs, float)
    if fd.size < 2 or np.any(fd <= 0):
        raise NoiseError("noise frequencies must be positive, at least two")
    ppd = max(1, int(round((fd.size - 1) / math.log10(fd[-1] / fd[0]))))
    out = ["Vreg vreg 0 {:.6g}".format(vreg), "Vrst rst 0 0"]
    for i in range(3):
        out.append(f"Vb{i} b{i} 0 {{{(int(band) >> i) & 1}*vdd}}")
    # the buffers' tail bias from the bias cell (ibuf), on a steady supply and enable of its own
    # so that its operating point stands from the first instant (its loop takes about 100 ns to
    # start); its other outputs sink into vss
    out += ["Vddi vddi 0 {vdd}", "Ven en 0 {vdd}",
            "Xbias en 0 0 0 ibuf vddi 0 bias"]
    out.append(f"Xring b0 b1 b2 rst a0 a1 a2 a3 a0b a1b a2b a3b vreg 0 {ring}")
    for tp in TAPS:
        out.append(f"Vt_{tp} {tp} 0 dc {points[0][tp]:.6g}")
    out += ["Hsense nout 0 Vt_a0 1", "Vin nin 0 dc 0 ac 1", "Rin nin 0 1k",
            ".control", "set filetype=binary"]
    for k, p in enumerate(points):
        for tp in TAPS:
            out.append(f"alter @vt_{tp}[dc] = {p[tp]:.6g}")
        out += [f"noise v(nout) vin dec {ppd} {fd[0]:.6g} {fd[-1]:.6g} 1",
                "setplot noise1", f"write noise_{k}.raw all", "destroy all"]
    out += [f"echo {spice.SENTINEL}", ".endc"]
    return out


def device_densities(vecs):
    """Split a bias-point rawfile's vectors into per-device densities at the output:
    returns (f, {device: (white A^2/Hz, flicker A^2/Hz)}). A device's total is the vector
    onoise_<device>; its 1/f part onoise_<device>_1overf; white = total^2 - flicker^2."""
    f = vecs.get("frequency")
    if f is None:
        raise NoiseError("bias-point rawfile has no frequency scale")
    out = {}
    for k, v in vecs.items():
        if k.startswith("onoise_") and k + "_1overf" in vecs:
            fl = vecs[k + "_1overf"] ** 2
            tot = v ** 2
            out[k[len("onoise_"):]] = (np.maximum(tot - fl, 0.0), fl)
    if not out:
        raise NoiseError("bias-point rawfile holds no device noise (onoise_<device>_1overf)")
    return f, out


def sphi_parts(f, h, white, flicker, n_taps=N_TAPS):
    """One-sided S_phi (rad^2/Hz) of the white and 1/f sources, by the module's formulas.

    h: sensitivity at the M bias points (rad/C); white: [M, F] sum of white densities
    (A^2/Hz); flicker: [D, M, F] 1/f density of each device. Returns (S_w, S_fl) over f."""
    f = np.asarray(f, float)
    h = np.asarray(h, float)
    white = np.asarray(white, float)
    flicker = np.asarray(flicker, float)
    if white.shape != (h.size, f.size) or flicker.ndim != 3 or \
            flicker.shape[1:] != (h.size, f.size):
        raise NoiseError(f"shapes disagree: h {h.shape}, f {f.shape}, white {white.shape}, "
                         f"flicker {flicker.shape}")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("a noise density is negative")
    w = 4.0 * math.pi ** 2 * f ** 2
    s_w = n_taps * np.mean(h[:, None] ** 2 * white, axis=0) / w
    c0 = np.mean(h[None, :, None] * np.sqrt(flicker), axis=1)   # [D, F]
    s_fl = n_taps * np.sum(c0 ** 2, axis=0) / w
    return s_w, s_fl


# ---------------------------------------------------------------- loop and jitter
def loop_highpass(f, fc=LOOP["fc"], fz=LOOP["fz"], fp=LOOP["fp"], fp3=LOOP["fp3"]):
    """|1 - H(f)|^2 = |1 / (1 + G)|^2 of the type-2 loop of the module's text."""
    f = np.asarray(f, float)
    if not (0 < fz < fc < fp and fp3 > 0):
        raise NoiseError(f"loop shape needs 0 < fz < fc < fp: {fz}, {fc}, {fp}")

    def g(ff, k=1.0):
        s = 2j * math.pi * ff
        return k * (1 + s / (2 * math.pi * fz)) / (s ** 2 * (1 + s / (2 * math.pi * fp)) *
                                                    (1 + s / (2 * math.pi * fp3)))
    k = 1.0 / abs(g(fc))
    return np.abs(1.0 / (1.0 + g(f, k))) ** 2


def jitter(f, sphi, f0, weight=None, f_lo=F_LO, f_hi=F_HI, ppd=200):
    """rms timing jitter (s): sqrt(int S_phi(f) * weight(f) df over [f_lo, f_hi]) / (2 pi f0).

    S_phi is interpolated log-log between its points (they must span f_lo to f_hi); weight is
    an array over f, a function of f, or None (1: the free-running ring)."""
    f = np.asarray(f, float)
    s = np.asarray(sphi, float)
    if f.size < 2 or f.size != s.size or np.any(np.diff(f) <= 0):
        raise NoiseError("jitter needs rising frequencies and as many densities")
    if np.any(s <= 0) or not np.all(np.isfinite(s)):
        raise NoiseError("S_phi must be positive and finite")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise NoiseError(f"S_phi spans {f[0]:.3g} to {f[-1]:.3g} Hz, not {f_lo:.3g} to "
                         f"{f_hi:.3g} Hz")
    if not f0 > 0:
        raise NoiseError(f"carrier {f0!r} must be positive")
    n = int(ppd * math.log10(f_hi / f_lo)) + 1
    fg = np.logspace(math.log10(f_lo), math.log10(f_hi), n)
    sg = np.exp(np.interp(np.log(fg), np.log(f), np.log(s)))
    if weight is not None:
        wg = weight(fg) if callable(weight) else \
            np.interp(np.log(fg), np.log(f), np.asarray(weight, float))
        sg = sg * wg
    var = float(np.sum(0.5 * (sg[1:] + sg[:-1]) * np.diff(fg)))
    return math.sqrt(var) / (2 * math.pi * f0)


# ---------------------------------------------------------------- the estimate
def phase_noise(corner, band, vreg, workdir, wires=None, scale_to=None, kicks=KICKS,
                phases=PHASES, kick_frac=KICK_FRAC, loads="buf", ring="ring"):
    """The free-running ring's one-sided S_phi(f) from 10 kHz to 100 MHz at `corner`, `band`
    and an ideal vreg (V), estimated as the module's text says.

    Returns a dict: pn_f (Hz), pn_sphi (rad^2/Hz, total), pn_white, pn_flicker (its parts),
    f0 (Hz, the frequency it ran at), f_carrier (the carrier S_phi refers to: f0, or scale_to),
    jitter_free_s and jitter_loop_s (10 kHz to 100 MHz, free and behind the planned loop),
    kick_x, kick_h (rad/C), dq (C), q_tap (C), i_vreg (A), bias_x, bias_taps ({tap: [V]}),
    noise_f, white_a2hz ([M, F]), flicker_a2hz ({device: [M, F]}), corner, band, vreg, wall_s.
    Raises NoiseError on any failed run or measurement."""
    t_start = time.time()
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    taps_v = [f"v({t})" for t in TAPS]
    # 1. period run
    pre_ns = START_NS + 3.0
    body = group_lines(band, vreg, ring=ring, loads=loads)
    body += control(pre_ns * 1e-9, 5e-12, taps_v + ["i(vreg)"], "period.raw")
    v = _run(body, corner, os.path.join(workdir, "period"), "period", wires)
    t = v["time"]
    rises = measure.crossings(t, v["v(a0)"], vreg / 2, "rise")
    T1 = period_of(rises, START_NS * 1e-9, pre_ns * 1e-9)
    sel = (t >= rises[-1] - 3 * T1) & (t <= rises[-1])
    if sel.sum() < 10:
        raise NoiseError("period run: too few points over its last three periods")
    ts, iv = t[sel], -v["i(vreg)"][sel]
    i_vreg = float(np.sum(0.5 * (iv[1:] + iv[:-1]) * np.diff(ts)) / (ts[-1] - ts[0]))
    if not i_vreg > 0:
        raise NoiseError(f"period run: ring current {i_vreg} A is not positive")
    q_tap = i_vreg * T1 / N_TAPS
    dq = kick_frac * q_tap
    # 2. kick run
    tmax = T1 / STEP_DIV
    t_free0 = START_NS * 1e-9
    t_free1 = t_free0 + FREE_T * T1
    spacing = (SPACING_T + 1.0 / kicks) * T1
    kt = t_free1 + 0.5 * T1 + spacing * np.arange(kicks)
    tstop = kt[-1] + spacing + 0.1 * T1
    body = group_lines(band, vreg, ring=ring, loads=loads)
    body.append(kick_source(kt, dq, T1 / 64))
    body += control(tstop, tmax, taps_v, "kick.raw")
    v = _run(body, corner, os.path.join(workdir, "kick"), "kick", wires)
    t = v["time"]
    taps = {tp: v[f"v({tp})"] for tp in TAPS}
    cross = tap_crossings(t, taps, vreg / 2)
    x, h, T = sensitivity(cross, kt, dq, (t_free0, t_free1))
    # bias points: one free cycle, M phases from a0's rising crossing
    r0 = cross[("a0", "rise")]
    r0 = r0[(r0 >= t_free1 - 2.2 * T) & (r0 <= t_free1)]
    if r0.size < 1:
        raise NoiseError("no rising crossing of a0 near the end of the free window")
    xb = np.arange(phases) / phases
    tb = r0[0] + xb * T
    points = [{tp: float(np.interp(tt, t, taps[tp])) for tp in TAPS} for tt in tb]
    hb = periodic_interp(x, h, xb)
    # 3. bias-point noise
    freqs = np.logspace(math.log10(F_LO), math.log10(F_HI), 17)
    nd = os.path.join(workdir, "noise")
    os.makedirs(nd, exist_ok=True)
    body = noise_deck(band, vreg, points, freqs, ring=ring)
    deck = spice.assemble("\n".join(body), corner, wires, title="ring: bias-point noise")
    try:
        spice.run(deck, nd, name="noise")
    except spice.SimError as e:
        raise NoiseError(str(e)) from None
    white, flick, fn, devs = [], {}, None, None
    for k in range(phases):
        try:
            vecs = raw.read(os.path.join(nd, f"noise_{k}.raw"))
        except raw.RawError as e:
            raise NoiseError(str(e)) from None
        f, dd = device_densities(vecs)
        if fn is None:
            fn, devs = f, sorted(dd)
        elif f.size != fn.size or sorted(dd) != devs:
            raise NoiseError(f"bias point {k}: frequencies or devices differ from point 0")
        white.append(sum(dd[d][0] for d in devs))
        for d in devs:
            flick.setdefault(d, []).append(dd[d][1])
    white = np.array(white)
    fl = np.array([flick[d] for d in devs])
    s_w, s_fl = sphi_parts(fn, hb, white, fl)
    f0 = 1.0 / T
    fc = float(scale_to) if scale_to else f0
    k2 = (fc / f0) ** 2
    s_w, s_fl = s_w * k2, s_fl * k2
    tot = s_w + s_fl
    res = {"corner": corner, "band": int(band), "vreg": float(vreg),
           "pn_f": list(map(float, fn)), "pn_sphi": list(map(float, tot)),
           "pn_white": list(map(float, s_w)), "pn_flicker": list(map(float, s_fl)),
           "f0": f0, "f_carrier": fc,
           "jitter_free_s": jitter(fn, tot, fc),
           "jitter_loop_s": jitter(fn, tot, fc, weight=loop_highpass),
           "jitter_loop_white_s": jitter(fn, s_w, fc, weight=loop_highpass),
           "jitter_loop_flicker_s": jitter(fn, s_fl, fc, weight=loop_highpass),
           "kick_x": list(map(float, x)), "kick_h": list(map(float, h)), "dq": dq,
           "q_tap": q_tap, "i_vreg": i_vreg, "bias_x": list(map(float, xb)),
           "bias_h": list(map(float, hb)),
           "bias_taps": {tp: [p[tp] for p in points] for tp in TAPS},
           "noise_f": list(map(float, fn)), "white_a2hz": white.tolist(),
           "flicker_a2hz": {d: np.array(flick[d]).tolist() for d in devs}}
    res["wall_s"] = time.time() - t_start
    print(f"ringnoise: {corner} band {band} vreg {vreg} V: f0 {f0 / 1e9:.4f} GHz, "
          f"wall {res['wall_s']:.0f} s")
    return res


def main(argv=None):
    """Command line: python3 -m mirquad.ringnoise --corner ss_hot --band 4 --vreg 0.39
    [--scale-to 3e9] [--dir build/ringnoise] [--json out.json]; prints the figures."""
    import argparse
    import json
    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("--corner", default="ss_hot")
    ap.add_argument("--band", type=int, default=4)
    ap.add_argument("--vreg", type=float, required=True)
    ap.add_argument("--scale-to", type=float, default=None)
    ap.add_argument("--dir", default=None)
    ap.add_argument("--json", default=None)
    ap.add_argument("--loads", default="next")
    ap.add_argument("-P", action="append", default=[], help="wire parameter, e.g. wring=2")
    a = ap.parse_args(argv)
    wires = dict(p.split("=", 1) for p in a.P)
    d = a.dir or os.path.join(spice.ROOT, "build", "ringnoise",
                              f"{a.corner}_b{a.band}_{a.vreg:g}")
    r = phase_noise(a.corner, a.band, a.vreg, d, wires=wires, scale_to=a.scale_to,
                    loads=a.loads)
    for k in ("f0", "f_carrier", "i_vreg", "q_tap", "dq", "jitter_free_s", "jitter_loop_s",
              "jitter_loop_white_s", "jitter_loop_flicker_s", "wall_s"):
        print(f"{k} = {r[k]:.6g}")
    for fm in (1e4, 1e5, 1e6, 1e7, 1e8):
        i = int(np.argmin(np.abs(np.array(r["pn_f"]) - fm)))
        print(f"S_phi({r['pn_f'][i]:.3g} Hz) = {10 * math.log10(r['pn_sphi'][i]):.1f} dB "
              f"rad^2/Hz (white {10 * math.log10(r['pn_white'][i]):.1f}, flicker "
              f"{10 * math.log10(r['pn_flicker'][i]):.1f})")
    if a.json:
        with open(a.json, "w") as f:
            json.dump(r, f)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
