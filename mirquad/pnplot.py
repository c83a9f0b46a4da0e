"""Phase noise by source: the output's L(f) from 10 kHz to 100 MHz at N f_ref (3.0 GHz), each
noise source's share and their sum, from the edge model's loop linearised on one fit
(mirquad.model.LinearLoop), and its plot (docs/img/phase_noise_<corner>.png, `make pn-plot`).

An estimate, as mirquad.model.jitter is: ngspice has no periodic noise analysis and its devices
are silent in transient, so each density is a simulated sensitivity times device noise that the
fit carries (the ring's phase noise from its impulse sensitivity and .noise, the regulator's
and the pump's .noise, R2 and R3 thermal noise, the divider's edge jitter).

One-sided output phase noise of each source (rad^2/Hz), with G, H, H_R2, H_R3 and P of
LinearLoop at the fit's own corner, 1/(1+G) the loop's high-pass, G/(1+G) its low-pass; the
same equations as mirquad.model.jitter, which integrates them and returns the figures alone:
  ring   S_ring(f) |1/(1+G)|^2                           (fit: ring.pn_f, ring.pn_sphi)
  ldo    v_n(f)^2 (Kvreg/f)^2 |1/(1+G)|^2                  (ldo.noise_f, ldo.noise_v: at vreg)
  r2     (4kT/R2) |H_R2 P|^2 |1/(1+G)|^2
  r3     (4kT/R3) |H_R3 P|^2 |1/(1+G)|^2
  cp     i_n^2 d |H P|^2 |1/(1+G)|^2,   d = cp.duty, default t_reset f_ref
  div    2 (2 pi f_ref sigma_div)^2 / f_ref N^2 |G/(1+G)|^2
  L(f) = 10 log10(S(f) / 2) dBc/Hz (the one-sided density's half: the single sideband);
  sigma = sqrt(integral S df) / (2 pi N f_ref), by trapezoids on the log grid of `points`.
tests/test_pnplot.py holds each source's integral to model.jitter's figure on the committed fits.

Usage:
  python3 -m mirquad.pnplot [--fit fits/ss_hot.json --fit fits/tt.json] [--out-dir docs/img]
"""
import argparse
import math
import os
import sys

import numpy as np

from mirquad import model

SOURCES = ("ring", "ldo", "r2", "r3", "cp", "div")
LABELS = {"ring": "ring", "ldo": "regulator", "r2": "R2 (filter)", "r3": "R3 (gate)",
          "cp": "pump", "div": "divider"}
DEFAULT_FITS = ("fits/ss_hot.json", "fits/tt.json")
MAX_BYTES = 100_000      # a committed plot stays small


def grid(points=4001):
    """The integration grid of model.jitter: `points` log-spaced over its band."""
    lo, hi = model.JITTER_BAND
    return np.logspace(math.log10(lo), math.log10(hi), int(points))


def densities(fit, f, *, sampling=True):
    """{source: S(f)}, one-sided output phase noise in rad^2/Hz at the frequencies f (Hz,
    inside the fit's noise tables: never extrapolated), and "total", their sum."""
    model.check_fit(fit)
    f = np.asarray(f, dtype=float)
    lp = model.LinearLoop(fit, sampling=sampling)
    p = lp.p
    g = lp.g(f)
    hp2 = np.abs(1 / (1 + g)) ** 2
    lp2 = np.abs(g / (1 + g)) ** 2
    pr = lp.p_ring(f)
    kt4 = 4 * model.K_BOLTZMANN * p.temp_k
    cp, ring, ldo = fit["cp"], fit["ring"], fit["ldo"]
    duty = float(cp["duty"]) if "duty" in cp else p.t_reset * p.f_ref
    s = {
        "ring": model._loglog(ring["pn_f"], ring["pn_sphi"], f, "fit['ring']['pn_f']") * hp2,
        "ldo": (model._loglog(ldo["noise_f"], ldo["noise_v"], f, "fit['ldo']['noise_f']") ** 2
                * (p.kvreg / f) ** 2 * hp2),
        "r2": kt4 / p.r2 * np.abs(lp.h_r2(f) * pr) ** 2 * hp2,
        "r3": kt4 / p.r3 * np.abs(lp.h_r3(f) * pr) ** 2 * hp2,
        "cp": float(cp["i_noise"]) * duty * np.abs(lp.h(f) * pr) ** 2 * hp2,
        "div": (2 * (2 * math.pi * p.f_ref * float(fit["div"]["jitter"])) ** 2 / p.f_ref
                * p.n ** 2 * lp2),
    }
    s["total"] = sum(s[k] for k in SOURCES)
    return s


def l_dbc(s):
    """L(f) in dBc/Hz of a one-sided phase-noise density S (rad^2/Hz)."""
    return 10 * np.log10(np.asarray(s, dtype=float) / 2)


def rms_ps(f, s, f_out):
    """RMS jitter (ps) of a density S over the grid f, by trapezoids, at the output f_out."""
    var = float(np.sum(np.diff(f) * (s[1:] + s[:-1]) / 2))
    return math.sqrt(var) / (2 * math.pi * f_out) * 1e12


def jitter_ps(fit, points=4001):
    """{source_ps: ...} and total_ps, integrated from densities() as model.jitter does."""
    f = grid(points)
    s = densities(fit, f)
    f_out = int(fit["n"]) * float(fit["f_ref"])
    out = {f"{k}_ps": rms_ps(f, s[k], f_out) for k in SOURCES}
    out["total_ps"] = math.sqrt(sum(out[f"{k}_ps"] ** 2 for k in SOURCES))
    return out


def title(fit, fit_name):
    """The plot's title: the corner, the fit and that the figure is the model's estimate."""
    f_out = int(fit["n"]) * float(fit["f_ref"])
    return (f"Phase noise by source at {f_out / 1e9:.1f} GHz, {fit['corner']}: an ESTIMATE\n"
            f"from the edge model's linearised loop on {fit_name} (band "
            f"{fit['ring']['band']}), not a measurement")


def plot(fit, path, fit_name, points=4001):
    """L(f) of each source and the sum on one corner's fit, to the PNG `path`; returns
    jitter_ps(fit). The title says that it is an estimate from the model."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = grid(points)
    s = densities(fit, f)
    jit = jitter_ps(fit, points)
    fig, ax = plt.subplots(figsize=(7.6, 4.0), dpi=85)
    for k in SOURCES:
        ax.semilogx(f, l_dbc(s[k]), lw=1.1, label=f"{LABELS[k]}: {jit[k + '_ps']:.2f} ps")
    ax.semilogx(f, l_dbc(s["total"]), "k", lw=2.0, label=f"sum: {jit['total_ps']:.2f} ps rms")
    top = float(np.max(l_dbc(s["total"])))
    ax.set_ylim(top - 70, top + 8)
    ax.set_xlim(f[0], f[-1])
    ax.grid(True, which="both", lw=0.3)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title(fit, fit_name), fontsize=9)
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0),
              title="rms jitter,\n10 kHz to 100 MHz", title_fontsize=7)
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise RuntimeError(f"{path} is {size} bytes, over {MAX_BYTES}")
    return jit


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--fit", action="append", default=None,
                    help="a committed fit (repeatable; default fits/ss_hot.json, fits/tt.json)")
    ap.add_argument("--out-dir", default=os.path.join("docs", "img"))
    a = ap.parse_args(argv)
    for path in a.fit or DEFAULT_FITS:
        try:
            fit = model.load_fit(path)
        except (OSError, ValueError) as e:
            print(f"pnplot: {path}: {e}", file=sys.stderr)
            return 1
        out = os.path.join(a.out_dir, f"phase_noise_{fit['corner']}.png")
        jit = plot(fit, out, path)
        figs = " ".join(f"{k} = {v:.4g}" for k, v in jit.items())
        print(f"pnplot: wrote {out} ({fit['corner']}, estimated from the model): {figs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
