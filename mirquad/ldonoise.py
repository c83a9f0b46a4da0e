"""The regulator's law, pole and output noise at one corner, for the loop model (the
architecture, sections Model and Budgets; the design review, R12).

`fit(corner, load_a, workdir, wires=None)` builds one ngspice deck through mirquad.spice (so
$SIGNOFF_HEADER and $SIGNOFF_NETLIST inside signoff, the corner table and cells/ outside it),
runs it in workdir and returns

  alpha, offset   vreg = alpha * vc + offset, least squares over vc 0.20 to 0.50 V (the
                  Vctrl window, the architecture's Loop plan), 0.01 V a point
  pole_hz         the -3 dB frequency of vreg / vc from an .ac run at vc = VDD/2 (both node
                  voltages, so the bench source's impedance does not enter)
  noise_f         10 kHz to 100 MHz, five points a decade (Hz)
  noise_v         the output noise density at vreg from .noise at vc = VDD/2 (V/sqrt(Hz))
  resid_v         the largest distance of vreg from the fitted line over the window (V)
  vreg_op         vreg at vc = VDD/2 (V)

The regulator is the cell `ldo` with its bias from the cell `bias` (iref_ldo), en high through
a 1 kohm source; vc comes from a DC/AC source through a 1 kohm resistor that carries no noise
(the loop filter's noise is the filter's entry in the jitter budget, not the regulator's). The
load is a resistor that draws load_a at vc = VDD/2, set from a first operating point, with a
capacitor of RING_C_PER_A times load_a beside it for the ring's own capacitance on its supply
(about its switched capacitance I / (V f) at 0.35 V and 3 GHz). The model cards' noise section is
empty, so BSIM-CMG's default noise parameters apply. The deck uses the default sparse solver:
KLU breaks .noise in ngspice.

`jitter(noise_f, noise_v, kvreg, ...)` integrates (kvreg * v_n / f)^2 behind the loop's
high-pass 1 / (1 + G) of a type-2 loop (crossover, zero and C1 pole of the architecture's Loop
plan) and gives the rms jitter in seconds: the regulator's entry in the jitter budget, an estimate
from .noise (ngspice has no periodic noise analysis).

Every failure raises LdoNoiseError (or mirquad.spice.SimError from the run itself).
"""
import math
import os

import numpy as np

from mirquad import spice

WINDOW_VC = (0.20, 0.50)        # the Vctrl window of the law fit (V)
VC_STEP = 0.01                  # its step (V)
NOISE_BAND = (1e4, 1e8)         # the noise band of the jitter row (Hz)
NOISE_PER_DECADE = 5
AC_BAND = (1e5, 1e10)           # the .ac run of the pole (Hz)
AC_PER_DECADE = 20
R_SRC = "{1k*rscale}"           # source impedance of vc and en (R19)
RING_C_PER_A = 1e-9             # the ring's capacitance on vreg: 1 pF a mA (F/A)
LOAD_TOL = 0.01                 # the load must draw load_a within 1 % at the operating point
# The loop of the architecture's Loop plan: type 2, crossover 5.5 MHz, zero 0.93 MHz, C1 pole
# 32.5 MHz. The third pole (R3 C3, 100 to 250 MHz), the regulator's own pole and the sampling
# delay sit far above the crossover and are left out of the high-pass.
LOOP = {"fc": 5.5e6, "fz": 0.93e6, "fp": 32.5e6}


class LdoNoiseError(RuntimeError):
    """A measurement of the regulator that could not give a figure."""


# ============================================================ deck
def deck(corner, load_a, vc_op, r_load, c_load, wires=None):
    """The whole deck: operating point at vc_op, the law's DC sweep, the .ac run and .noise.
    Writes dc.txt, ac.txt and noise.txt in the run folder (two columns each)."""
    lo, hi = WINDOW_VC
    body = f"""Vdd vdd 0 {{vdd}}
Ven en_s 0 {{vdd}}
Ren en_s en {R_SRC}
Cw_en en 0 {{cw*cscale}}
Xbias en iref_cp iref_ldo iref_dcd ibuf vdd 0 bias
Rbcp iref_cp 0 {{25k*rscale}}
Rbdcd iref_dcd 0 {{25k*rscale}}
Cw_icp iref_cp 0 {{cw*cscale}}
Cw_ildo iref_ldo 0 {{cw*cscale}}
Cw_idcd iref_dcd 0 {{cw*cscale}}
Vvc vc_s 0 dc {vc_op:.6g} ac 1
Rvc vc_s vc {R_SRC} noisy=0
Cw_vc vc 0 {{cw*cscale}}
Xldo vc en iref_ldo vreg vdd 0 ldo
Rl vreg 0 {r_load:.6g}
Cl vreg 0 {c_load:.6g}
.control
set noaskquit
op
let iload = v(vreg)/{r_load:.6g}
echo "LDONOISE_OP vreg=$&v(vreg) iload=$&iload"
dc vvc {lo:.4f} {hi + VC_STEP / 2:.4f} {VC_STEP:.4f}
wrdata dc.txt v(vreg) v(vc)
ac dec {AC_PER_DECADE} {AC_BAND[0]:.6g} {AC_BAND[1]:.6g}
let hmag = mag(v(vreg)/v(vc))
wrdata ac.txt hmag
noise v(vreg) vvc dec {NOISE_PER_DECADE} {NOISE_BAND[0]:.6g} {NOISE_BAND[1]:.6g}
setplot previous
wrdata noise.txt onoise_spectrum
echo {spice.SENTINEL}
.endc"""
    return spice.assemble(body, corner, wires,
                          title=f"ldonoise: regulator at {corner}, load {load_a:.4g} A")


def op_deck(corner, vc_op, r_load, wires=None):
    """A first operating point only: vreg with a trial load, to size the load resistor."""
    body = f"""Vdd vdd 0 {{vdd}}
Ven en_s 0 {{vdd}}
Ren en_s en {R_SRC}
Xbias en iref_cp iref_ldo iref_dcd ibuf vdd 0 bias
Rbcp iref_cp 0 {{25k*rscale}}
Rbdcd iref_dcd 0 {{25k*rscale}}
Vvc vc_s 0 dc {vc_op:.6g}
Rvc vc_s vc {R_SRC}
Xldo vc en iref_ldo vreg vdd 0 ldo
Rl vreg 0 {r_load:.6g}
.control
op
echo "LDONOISE_OP vreg=$&v(vreg)"
echo {spice.SENTINEL}
.endc"""
    return spice.assemble(body, corner, wires, title=f"ldonoise: operating point at {corner}")


# ============================================================ readers
def read_columns(path, ncol):
    """The columns of an ngspice wrdata file: ncol numbers a line, every value finite, the first
    column strictly increasing. Raises LdoNoiseError on a missing, empty or garbled file."""
    if not os.path.isfile(path):
        raise LdoNoiseError(f"{path}: missing (the run did not write it)")
    rows = []
    with open(path) as f:
        for k, line in enumerate(f, 1):
            t = line.split()
            if not t:
                continue
            if len(t) != ncol:
                raise LdoNoiseError(f"{path}:{k}: {len(t)} columns, expected {ncol}")
            try:
                rows.append([float(x) for x in t])
            except ValueError:
                raise LdoNoiseError(f"{path}:{k}: not a number: '{line.strip()[:60]}'")
    if len(rows) < 2:
        raise LdoNoiseError(f"{path}: {len(rows)} rows: too few for a figure")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise LdoNoiseError(f"{path}: holds a non-finite value")
    if not np.all(np.diff(a[:, 0]) > 0):
        raise LdoNoiseError(f"{path}: the first column does not rise strictly")
    return [a[:, k] for k in range(ncol)]


def read_density(path):
    """Frequencies and output noise density of a .noise run's wrdata file (V/sqrt(Hz));
    every density must be positive."""
    f, v = read_columns(path, 2)
    if np.any(f <= 0) or np.any(v <= 0):
        raise LdoNoiseError(f"{path}: a frequency or a density is not positive")
    return f, v


def read_op(stdout):
    """The values echoed after the tag LDONOISE_OP, by name."""
    for line in stdout.splitlines():
        if line.startswith("LDONOISE_OP"):
            out = {}
            for tok in line.split()[1:]:
                k, _, v = tok.partition("=")
                try:
                    out[k] = float(v)
                except ValueError:
                    raise LdoNoiseError(f"operating point: '{tok}' is not a number")
                if not math.isfinite(out[k]):
                    raise LdoNoiseError(f"operating point: {k} is {v}")
            return out
    raise LdoNoiseError("the run printed no operating point (LDONOISE_OP)")


# ============================================================ figures
def law_fit(vc, vreg, window=WINDOW_VC):
    """alpha, offset and the largest residual of vreg = alpha vc + offset over the window.
    Raises when the window holds fewer than five points."""
    vc = np.asarray(vc, float)
    vreg = np.asarray(vreg, float)
    if vc.shape != vreg.shape:
        raise LdoNoiseError("vc and vreg differ in length")
    w = (vc >= window[0] - 1e-9) & (vc <= window[1] + 1e-9)
    if w.sum() < 5:
        raise LdoNoiseError(f"{w.sum()} points in the window {window}: too few for the law")
    alpha, offset = np.polyfit(vc[w], vreg[w], 1)
    resid = float(np.max(np.abs(vreg[w] - (alpha * vc[w] + offset))))
    return float(alpha), float(offset), resid


def pole(f, mag):
    """The -3 dB frequency of a low-pass magnitude response: where |H| first falls below
    |H| at the lowest frequency over sqrt(2) and stays below it to the end, interpolated in
    log frequency. Raises when the response never falls that far or the start is not flat."""
    f = np.asarray(f, float)
    mag = np.asarray(mag, float)
    if f.shape != mag.shape or f.size < 3:
        raise LdoNoiseError("the .ac response is too short or garbled")
    if np.any(mag <= 0) or np.any(f <= 0):
        raise LdoNoiseError("the .ac response holds a non-positive value")
    if abs(mag[1] / mag[0] - 1) > 0.01:
        raise LdoNoiseError("the .ac response is not flat at its lowest frequency")
    lim = mag[0] / math.sqrt(2)
    above = np.nonzero(mag >= lim)[0]
    last = above[-1]
    if last == mag.size - 1:
        raise LdoNoiseError(f"|H| never falls 3 dB below its low-frequency value by {f[-1]:.3g} Hz")
    x0, x1 = math.log(f[last]), math.log(f[last + 1])
    y0, y1 = mag[last], mag[last + 1]
    return float(math.exp(x0 + (lim - y0) / (y1 - y0) * (x1 - x0)))


def loop_highpass(f, loop=LOOP):
    """|1 / (1 + G(j 2 pi f))| of the type-2 loop G = K (1 + s/wz) / (s^2 (1 + s/wp)) whose
    |G| is 1 at the crossover fc. loop=None gives 1 (no loop)."""
    f = np.asarray(f, float)
    if loop is None:
        return np.ones_like(f)
    fc, fz, fp = loop["fc"], loop["fz"], loop["fp"]
    if not (0 < fz < fc < fp):
        raise LdoNoiseError(f"the loop needs 0 < fz < fc < fp, not {loop}")

    def shape(x):
        s = 2j * math.pi * x
        return (1 + s / (2 * math.pi * fz)) / (s * s * (1 + s / (2 * math.pi * fp)))

    k = 1 / abs(shape(fc))
    return np.abs(1 / (1 + k * shape(f)))


def jitter(noise_f, noise_v, kvreg, f0=3.0e9, band=NOISE_BAND, loop=LOOP, points=4000):
    """rms jitter (s) of a ring at f0 whose frequency moves kvreg (Hz/V) with its supply, from
    the supply's noise density (noise_f, noise_v): the phase noise (kvreg v_n / f)^2 behind the
    loop's high-pass, integrated over band. The density is interpolated in log-log between its
    points and must cover the band."""
    fn = np.asarray(noise_f, float)
    vn = np.asarray(noise_v, float)
    if fn.shape != vn.shape or fn.size < 2:
        raise LdoNoiseError("noise_f and noise_v differ in length or hold fewer than 2 points")
    if not (np.all(np.isfinite(fn)) and np.all(np.isfinite(vn))):
        raise LdoNoiseError("the noise density holds a non-finite value")
    if np.any(fn <= 0) or np.any(vn <= 0) or not np.all(np.diff(fn) > 0):
        raise LdoNoiseError("the noise density needs positive values and rising frequencies")
    if kvreg <= 0 or f0 <= 0:
        raise LdoNoiseError(f"kvreg {kvreg} and f0 {f0} must be positive")
    lo, hi = band
    if fn[0] > lo * (1 + 1e-9) or fn[-1] < hi * (1 - 1e-9):
        raise LdoNoiseError(f"the density covers {fn[0]:.3g} to {fn[-1]:.3g} Hz, not the band "
                            f"{lo:.3g} to {hi:.3g} Hz")
    f = np.geomspace(lo, hi, points)
    v = np.exp(np.interp(np.log(f), np.log(fn), np.log(vn)))
    s_phi = (kvreg * v / f) ** 2 * loop_highpass(f, loop) ** 2
    var = np.trapezoid(s_phi, f) if hasattr(np, "trapezoid") else np.trapz(s_phi, f)
    return float(math.sqrt(var) / (2 * math.pi * f0))


# ============================================================ the run
def fit(corner, load_a, workdir, wires=None):
    """The regulator's law, pole and output noise at a corner with a load of load_a (A)."""
    if not (isinstance(load_a, (int, float)) and math.isfinite(load_a) and load_a > 0):
        raise LdoNoiseError(f"load_a must be a positive current, not {load_a!r}")
    c = spice.corner_values(corner)
    vc_op = float(c["vdd"]) / 2
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    # a first operating point with a trial resistor gives vreg, hence the load resistor
    r_try = 0.4 / load_a
    out = spice.run(op_deck(corner, vc_op, r_try, wires), os.path.join(workdir, "op"), name="op")
    vreg0 = read_op(out)["vreg"]
    if not (0.05 < vreg0 < float(c["vdd"])):
        raise LdoNoiseError(f"vreg = {vreg0:.4g} V at vc = {vc_op:.3g} V: the regulator is not up")
    r_load = vreg0 / load_a
    c_load = RING_C_PER_A * load_a
    for f in ("dc.txt", "ac.txt", "noise.txt"):
        p = os.path.join(workdir, f)
        if os.path.exists(p):
            os.remove(p)
    out = spice.run(deck(corner, load_a, vc_op, r_load, c_load, wires), workdir, name="ldonoise")
    op = read_op(out)
    if abs(op["iload"] / load_a - 1) > LOAD_TOL:
        raise LdoNoiseError(f"the load draws {op['iload']:.4g} A, not {load_a:.4g} A")
    vreg, vc = read_columns(os.path.join(workdir, "dc.txt"), 4)[1::2]
    alpha, offset, resid = law_fit(vc, vreg)
    fa, ha = read_columns(os.path.join(workdir, "ac.txt"), 2)
    pole_hz = pole(fa, ha)
    fn, vn = read_density(os.path.join(workdir, "noise.txt"))
    return {"alpha": alpha, "offset": offset, "pole_hz": pole_hz,
            "noise_f": [float(x) for x in fn], "noise_v": [float(x) for x in vn],
            "resid_v": resid, "vreg_op": float(op["vreg"]), "load_a": float(load_a),
            "r_load": float(r_load), "c_load": float(c_load)}
