#!/usr/bin/env python3
"""The doubled-wire-load report: docs/wires.md and docs/img/wires.png, from one signoff run.

Reads a signoff run's folder (default build/signoff/mirquad, which `signoff run
signoff/mirquad.toml` leaves):
  report.json       the run's name, signoff's version and its verdict, which name the run
  spec/values.csv   the value of every specification row by corner
and the locked limits file (signoff/mirquad.limits.toml) for the corners, the rows' figures and
their bounds. It sets each figure at single wire loads (the ring, cbtg and quad benches' rows)
beside the same figure with the ring, tap and gate wire loads doubled (the wires bench's rows),
by corner, with how far it moved, in one table and one small plot.

spec/values.csv as signoff writes it (seen in a `signoff sim` run's folder): a header
`row,where,value,unit,netlist`, then one line a row and corner, e.g.
`quadrature,tt,3.11598,deg,schematic`. A row is found by its name in the limits file, and its
unit must be the limits file's. A header without row, where and value, a row or corner missing,
a value that is not a finite number, a unit that is not the row's, or two different values for
one row at one corner fails, naming what it found.

Usage:
  python3 tools/wires_report.py [RUN_DIR] [--out docs/wires.md] [--img docs/img/wires.png]
                                [--run "words naming the run"]
"""
import argparse
import csv
import json
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "mirquad.limits.toml")
COMMAND = "tools/wires_report.py"
# (label, figure at single wire loads, figure with the loads doubled, how a move is given)
FIGURES = [
    ("range low: band 0 at vc 0.20 V", "ring.fmin_ghz", "wires.fmin_ghz", "pct"),
    ("range high: band 7 at vc 0.50 V", "ring.fmax_ghz", "wires.fmax_ghz", "pct"),
    ("third pole, lowest", "cbtg.pole_min_mhz", "wires.pole_min_mhz", "pct"),
    ("third pole, highest", "cbtg.pole_max_mhz", "wires.pole_max_mhz", "pct"),
    ("quadrature, worst of 16 seeds", "quad.err_deg", "wires.quad_err_deg", "abs"),
]


class ReportError(RuntimeError):
    """A run folder, file, figure or value from which the report cannot be made."""


def read_limits(path=LIMITS):
    """(corners in the file's order, {figure: row}) of the locked limits file."""
    try:
        with open(path, "rb") as f:
            lim = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise ReportError(f"the limits file {path}: {e}") from None
    corners = [c["name"] for c in lim.get("corner", [])]
    rows = {s["figure"]: s for s in lim.get("spec", []) if "figure" in s}
    if not corners:
        raise ReportError(f"the limits file {path} names no corner")
    return corners, rows


def read_run(run_dir):
    """{name, version, verdict} of a run's report.json; a missing or garbled file fails."""
    path = os.path.join(run_dir, "report.json")
    try:
        with open(path) as f:
            rep = json.load(f)
    except OSError as e:
        raise ReportError(f"no report of a signoff run: {e}") from None
    except json.JSONDecodeError as e:
        raise ReportError(f"{path} is not JSON: {e}") from None
    if not isinstance(rep, dict):
        raise ReportError(f"{path} holds no report object")
    missing = [k for k in ("name", "version", "verdict") if not rep.get(k)]
    if missing:
        raise ReportError(f"{path} gives no {', '.join(missing)}")
    return {k: str(rep[k]) for k in ("name", "version", "verdict")}


def _number(text, where):
    try:
        v = float(str(text).strip())
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(v):
        raise ReportError(f"{where}: {text!r} is not a finite number")
    return v


def parse_values(text, rows, where="spec/values.csv"):
    """({(figure, corner): value}, netlists) from the text of spec/values.csv (see the module's
    text): each line's row named by the limits file's rows {figure: row} and given under its
    figure; lines of other rows are left out. netlists: the set of the netlist column's words
    over the lines taken."""
    lines = list(csv.reader(line for line in text.splitlines() if line.strip()))
    if len(lines) < 2:
        raise ReportError(f"{where} holds no header and lines")
    head = [h.strip().lower() for h in lines[0]]
    col = {h: k for k, h in enumerate(head)}
    if not {"row", "where", "value"} <= set(col):
        raise ReportError(f"{where}: a header of {lines[0]} has no row, where and value columns")
    by_name = {r["name"]: (fig, r) for fig, r in rows.items()}
    out, netlists = {}, set()
    for n, line in enumerate(lines[1:], 2):
        at = f"{where}:{n}"
        if len(line) != len(head):
            raise ReportError(f"{at}: {len(line)} fields under a header of {len(head)}")
        cell = {h: line[k].strip() for h, k in col.items()}
        if not cell["row"] or not cell["where"]:
            raise ReportError(f"{at}: a line with no row or corner")
        if cell["row"] not in by_name:
            continue
        fig, row = by_name[cell["row"]]
        v = _number(cell["value"], at)
        if cell.get("unit") and row.get("unit") and cell["unit"] != row["unit"]:
            raise ReportError(f"{at}: {cell['row']} in {cell['unit']!r}, not the row's "
                              f"{row['unit']!r}")
        key = (fig, cell["where"])
        if key in out and out[key] != v:
            raise ReportError(f"{at}: {cell['row']} at {cell['where']} has two values, "
                              f"{out[key]:g} and {v:g}")
        out[key] = v
        if cell.get("netlist"):
            netlists.add(cell["netlist"])
    return out, netlists


def read_values(run_dir, rows):
    path = os.path.join(run_dir, "spec", "values.csv")
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise ReportError(f"no figures of a signoff run: {e}") from None
    return parse_values(text, rows, path)


def table(values, corners, rows):
    """[(label, fig1, fig2, kind, [(corner, v1, v2, move)])]: every figure of FIGURES at single
    and doubled wire loads at every corner, with its move (percent of v1, or v2 - v1 for
    'abs'). A figure that has no row, or no value at any corner, fails, naming every one."""
    norow = [fig for _, f1, f2, _ in FIGURES for fig in (f1, f2) if fig not in rows]
    if norow:
        raise ReportError("the limits file has no row of " + ", ".join(norow))
    missing = [f"{fig} (row {rows[fig]['name']}) at {c}" for _, f1, f2, _ in FIGURES
               for fig in (f1, f2) for c in corners if (fig, c) not in values]
    if missing:
        raise ReportError("the run has no figure " + ", ".join(missing))
    out = []
    for label, f1, f2, kind in FIGURES:
        per = []
        for c in corners:
            v1, v2 = values[(f1, c)], values[(f2, c)]
            if kind == "pct":
                if v1 == 0:
                    raise ReportError(f"{f1} at {c} is 0: no move in percent")
                move = 100.0 * (v2 - v1) / v1
            else:
                move = v2 - v1
            per.append((c, v1, v2, move))
        out.append((label, f1, f2, kind, per))
    return out


def bound_text(row):
    """'>= 3.25 GHz', '<= 2.5 deg' from a limits row."""
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    return " and ".join(parts) or "none"


def misses(row, per):
    """The corners where the doubled-load figure is past its row's bound."""
    return [c for c, _, v2, _ in per if ("min" in row and v2 < row["min"]) or
            ("max" in row and v2 > row["max"])]


def markdown(tab, rows, run, run_dir, img_rel, netlists):
    corners = [c for c, *_ in tab[0][4]]
    nets = ", ".join(sorted(netlists)) or "not named"
    lines = [f"<!-- Generated by {COMMAND} from {run_dir} (report.json, spec/values.csv); do not "
             "edit: run it again on a new signoff run. -->",
             f"*Generated by `{COMMAND}` from a signoff run's figures; do not edit.*", "",
             "# Doubled wire loads: range, third pole and quadrature", "",
             f"Figures of the run: {run}; its netlist: {nets}. They come from the schematic "
             "(ASAP7 models, pre-layout) with its estimated wire loads: the `ring`, `cbtg` and "
             "`quad` benches at single "
             "loads, and the `wires` bench with the ring, tap and gate wire loads doubled "
             "(wring = wtap = wgate = 2: every local net of the ring and the gate 0.30 fF, every "
             "ring tap net 2.0 fF). ASAP7 draws no analog block, so the doubled loads stand in "
             "for layout; no layout was drawn or extracted. Each cell gives the figure at single "
             "loads, then doubled, then how far it moved (percent; the quadrature error in "
             "degrees). The ring bench reads range high 3.5 ns after a 75 mV step of vc, the "
             "wires bench 12 ns after its one 0.30 V step (its text): the ring bench's reading "
             "carries up to about 1 % of settling error, low (the note on the ring bench's CI "
             "time), which range high's move holds beside the wires' own. Against the wires "
             "bench's own procedure run at single loads (development runs outside signoff at "
             "the five corners, not this run), doubling the wires moved range low by -0.53 to "
             "-0.73 %, range high by -0.57 to -0.77 % and the poles by under 0.4 %; that "
             "single-load run is not part of the bench (listed, wires-range-procedure).", "",
             "| figure | row with loads doubled | " + " | ".join(corners) + " | doubled: holds |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for label, f1, f2, kind, per in tab:
        row = rows[f2]
        cells = []
        for c, v1, v2, mv in per:
            m = f"{mv:+.2f} %" if kind == "pct" else f"{mv:+.2f}"
            cells.append(f"{v1:.4g} / {v2:.4g} ({m})")
        miss = misses(row, per)
        held = "yes" if not miss else "no: " + ", ".join(miss)
        if row.get("stretch"):
            held += " (stretch)"
        name = row["name"]
        lines.append(f"| {label} (`{f1}`, `{f2}`) | {name} {bound_text(row)} | " +
                     " | ".join(cells) + f" | {held} |")
    lines += ["", f"![single and doubled wire loads by corner]({img_rel})", "",
              f"The plot: each figure by corner, single loads (circles) and doubled (crosses), "
              f"with the doubled-load row's bound dashed. Run folder: `{run_dir}`.", ""]
    return "\n".join(lines)


def plot(tab, rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(tab), figsize=(2.1 * len(tab), 2.4), dpi=80)
    for ax, (label, f1, f2, kind, per) in zip(axes, tab):
        x = range(len(per))
        ax.plot(x, [p[1] for p in per], "o", mfc="none", label="single")
        ax.plot(x, [p[2] for p in per], "x", label="doubled")
        row = rows.get(f2, {})
        for key in ("min", "max"):
            if key in row:
                ax.axhline(row[key], ls="--", lw=0.8, color="gray")
        ax.set_xticks(list(x))
        ax.set_xticklabels([p[0] for p in per], rotation=60, fontsize=6)
        ax.set_title(f2.split(".", 1)[1], fontsize=7)
        ax.tick_params(labelsize=6)
    axes[0].legend(fontsize=6)
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run_dir", nargs="?", default=os.path.join("build", "signoff", "mirquad"))
    ap.add_argument("--out", default=os.path.join("docs", "wires.md"))
    ap.add_argument("--img", default=os.path.join("docs", "img", "wires.png"))
    ap.add_argument("--run", default=None, help="words naming the run (default: from report.json)")
    ap.add_argument("--limits", default=LIMITS)
    a = ap.parse_args(argv)
    try:
        corners, rows = read_limits(a.limits)
        rep = read_run(a.run_dir)
        values, netlists = read_values(a.run_dir, rows)
        tab = table(values, corners, rows)
    except ReportError as e:
        print(f"wires_report: {e}", file=sys.stderr)
        return 1
    run = a.run or (f"signoff {rep['version']} run of {rep['name']}, verdict "
                    f"SIGNOFF {rep['verdict']}")
    img_rel = os.path.relpath(a.img, os.path.dirname(os.path.abspath(a.out)))
    text = markdown(tab, rows, run, a.run_dir, img_rel, netlists)
    plot(tab, rows, a.img)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, "w") as f:
        f.write(text)
    print(f"wires_report: wrote {a.out} and {a.img}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
