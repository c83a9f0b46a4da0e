#!/usr/bin/env python3
"""The datasheet: docs/datasheet.md from its hand-written part docs/datasheet.in.md and the
figures of one signoff run.

Reads, from the run's folder (default build/signoff/mirquad, which `signoff run
signoff/mirquad.toml` leaves; a `signoff sim` folder serves with --partial):
  spec/values.csv                  every row's figure by corner, as signoff writes it: a header
                                   `row,where,value,unit,netlist`, then one line a row and corner,
                                   e.g. `jitter,ss_hot,2.60074,ps,configured`
  report.json                      if there: the run's name, signoff's version, its verdict and
                                   the state of each check (`signoff sim` writes none)
  spec/model/CORNER/command.log    the model bench's printed figures (`name = value` lines): the
                                   jitter by source and the loop's operating point at 3.0 GHz
and from the project: signoff/mirquad.limits.toml (the corners and the locked rows),
signoff/mirquad.toml (the project's own rows) and signoff/pending (rows not met, parts not
built). It replaces each marker line of the template with its generated part:
  <!-- datasheet:run -->     the run the figures come from (date, verdict, commit if given)
  <!-- datasheet:rows -->    every row (locked, project, stretch) at each of its corners: the
                             figure, its margin to the limit (signed, in the row's unit, and as
                             a share of the limit where the unit is a physical one), the bench,
                             the source (model, schematic, RTL, flow) and, for a row on the
                             pending list, the first clause of its reason
  <!-- datasheet:jitter -->  the jitter by source at each corner (the model's estimate) and
                             the loop's operating point
  <!-- datasheet:open -->    the pending list's open items, by key, each with its first clause
A missing folder or file, a header without its columns, a value that is not a finite number, a
row that neither file holds, a unit that is not the row's, two values for one row and corner, a
marker missing or unknown, or a figure missing where a row (not pending) or the jitter table
needs it fails, naming what it found. --partial shows the figures that a partial run lacks as
"not in this run" instead (a `signoff sim` of some benches); the datasheet then says so.

Usage:
  python3 tools/datasheet.py [RUN_DIR] [--out docs/datasheet.md] [--template ...]
                             [--commit SHA] [--run "words naming the run"] [--partial]
"""
import argparse
import csv
import datetime
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "mirquad.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "mirquad.toml")
PENDING = os.path.join(ROOT, "signoff", "pending")
TEMPLATE = os.path.join(ROOT, "docs", "datasheet.in.md")
COMMAND = "tools/datasheet.py"
MARKERS = ("run", "rows", "jitter", "open")
MARK = re.compile(r"^<!-- datasheet:(\w+) -->\s*$")
TEMPLATE_NOTE = re.compile(r"^<!-- template:.*-->\s*$")
PREFIX = "mirquad:spec:"        # a pending row's key: the configuration's name, spec, the row
STRETCH_KEY = "stretch-"        # the project's key of a stretch row measured and missed

# where each bench's figures come from (the specification: every figure says whether it comes
# from the model, the schematic or a layout); a bench not here fails, so a new one is placed
SOURCE = {"ring": "schematic", "cbtg": "schematic", "quad": "schematic", "wires": "schematic",
          "divider": "schematic", "dcc": "schematic", "loop": "schematic", "model": "model",
          "logic": "RTL", "flow": "flow"}
FIGURE_SOURCE = {"loop.model_err_pct": "model vs schematic",
                 "loop.settle_locked": "schematic, fitted ring"}
SOURCE_TEXT = [
    ("model", "the edge model (mirquad/model.py) fitted at the corner to the schematic's block "
              "benches, which the `model` bench runs afresh"),
    ("schematic", "ngspice runs of the transistor schematic (ASAP7 BSIM-CMG models, pre-layout, "
                  "estimated wire loads)"),
    ("schematic, fitted ring", "the settling run: pllcore on transistors with the ring and "
                               "divider behavioural, fitted at the corner (the two-run form)"),
    ("model vs schematic", "the model's phase-error trajectory against the transistor loop's "
                           "(the whole loop at tt, the settling run elsewhere)"),
    ("RTL", "the controller's RTL in Icarus (cocotb) closed around the model on the five "
            "committed fits"),
    ("flow", "the controller through the kit's OpenROAD flow (routed layout, its own slow and "
             "fast corners)")]
UNIT_NO_SHARE = {"", "%", "dB", "dBc"}   # a share of these is no help

# the model bench's figures by corner: (printed name, label, design budget in ps or None)
JITTER = [("jitter_ring_ps", "ring (impulse sensitivity and .noise)", "2"),
          ("jitter_ldo_ps", "regulator (.noise at vreg)", "1.5"),
          ("jitter_r2_ps", "R2, filter (thermal)", None),
          ("jitter_r3_ps", "R3, the gate's channel (thermal)", None),
          ("jitter_cp_ps", "pump (.noise)", None),
          ("jitter_div_ps", "divider (edge jitter)", None)]
RSS_PAIRS = [("R2 and R3, root sum of squares", ("jitter_r2_ps", "jitter_r3_ps"), "2"),
             ("pump and divider, root sum of squares", ("jitter_cp_ps", "jitter_div_ps"), "1")]
LOOP = [("band", "band (search for N = 12 on the fit's run at the hold)", "{:.0f}"),
        ("icp_code", "pump code (5 uA a step)", "{:.0f}"),
        ("nominal_icp_ua", "Icp at lock, uA", "{:.1f}"),
        ("nominal_kvco_ghz_per_v", "Kvco from vc at 3.0 GHz, GHz/V", "{:.2f}"),
        ("nominal_v_lock", "vc at lock, V", "{:.3f}"),
        ("nominal_fc_mhz", "crossover (nominal R, C), MHz", "{:.2f}"),
        ("nominal_bw_mhz", "closed-loop -3 dB bandwidth (nominal R, C), MHz", "{:.2f}"),
        ("nominal_pm_deg", "phase margin (nominal R, C), degrees", "{:.1f}")]


class DatasheetError(RuntimeError):
    """A run folder, file, row, figure or template from which the datasheet cannot be made."""


# ---------------------------------------------------------------------------- inputs
def _toml(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except OSError as e:
        raise DatasheetError(f"{path}: {e}") from None
    except tomllib.TOMLDecodeError as e:
        raise DatasheetError(f"{path} is not TOML: {e}") from None


def read_rows(limits=LIMITS, config=CONFIG):
    """(corners, rows): the limits file's corners in its order, and every row of the limits
    file (origin "locked") then of the configuration (origin "project"), each a dict with
    name, figure, bench, origin, corners (its own, else all), and min, max, unit, stretch,
    about as the file gives them."""
    lim, cfg = _toml(limits), _toml(config)
    corners = [c.get("name") for c in lim.get("corner", [])]
    if not corners or not all(isinstance(c, str) and c for c in corners):
        raise DatasheetError(f"{limits} names no corners")
    rows, seen = [], set()
    for origin, path, data in (("locked", limits, lim), ("project", config, cfg)):
        for k, r in enumerate(data.get("spec", [])):
            name, fig = r.get("name"), r.get("figure")
            if not isinstance(name, str) or not isinstance(fig, str) or "." not in fig:
                raise DatasheetError(f"{path}: spec row {k + 1} has no name or no BENCH.NAME "
                                     "figure")
            if name in seen:
                raise DatasheetError(f"{path}: row {name} is given twice")
            if "min" not in r and "max" not in r:
                raise DatasheetError(f"{path}: row {name} has no min and no max")
            bench = fig.split(".", 1)[0]
            if bench not in SOURCE:
                raise DatasheetError(f"{path}: row {name}'s bench {bench!r} has no source "
                                     f"(model, schematic, RTL, flow) in {COMMAND}")
            own = r.get("corners") or corners
            bad = [c for c in own if c not in corners]
            if bad:
                raise DatasheetError(f"{path}: row {name} names corners {bad} that the limits "
                                     "file does not hold")
            seen.add(name)
            rows.append({"name": name, "figure": fig, "bench": bench, "origin": origin,
                         "corners": list(own), "unit": r.get("unit", ""),
                         "stretch": bool(r.get("stretch", False)), "about": r.get("about", ""),
                         **{b: float(r[b]) for b in ("min", "max") if b in r}})
    return corners, rows


CLAUSE_MAX = 140


def first_clause(reason):
    """The reason up to its first colon, semicolon or sentence's end, and before a bracket
    that it leaves open; one longer than CLAUSE_MAX characters is cut at a word and ends in
    '...'."""
    m = re.split(r":\s|;\s|\.\s", reason.strip(), maxsplit=1)[0].strip().rstrip(".")
    if m.count("(") > m.count(")"):
        m = m[:m.rfind(" (")].strip() if " (" in m else m.replace("(", "")
    if len(m) > CLAUSE_MAX:
        m = m[:CLAUSE_MAX].rsplit(" ", 1)[0].rstrip(",") + " ..."
    return m


def parse_pending(text, row_names, where="signoff/pending"):
    """({row: (key, reason)}, [(key, reason)] of the other items) from the pending list's
    text: `KEY  reason` lines, '#' comments. A key mirquad:spec:ROW or stretch-ROW names a row;
    a mirquad:spec: key whose row neither file holds fails."""
    rows, items = {}, []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.strip().split(None, 1)
        key, reason = parts[0], (parts[1].strip() if len(parts) > 1 else "")
        if not reason:
            raise DatasheetError(f"{where}:{n}: {key} has no reason")
        name = None
        if key.startswith(PREFIX):
            name = key[len(PREFIX):]
            if name not in row_names:
                raise DatasheetError(f"{where}:{n}: {key} names no row of the configuration")
        elif key.startswith(STRETCH_KEY) and key[len(STRETCH_KEY):] in row_names:
            name = key[len(STRETCH_KEY):]
        if name is not None:
            rows[name] = (key, reason)
        else:
            items.append((key, reason))
    return rows, items


def read_pending(row_names, path=PENDING):
    try:
        with open(path) as f:
            return parse_pending(f.read(), row_names, path)
    except OSError as e:
        raise DatasheetError(f"the pending list: {e}") from None


def _number(text, where):
    try:
        v = float(str(text).strip())
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(v):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return v


def parse_values(text, rows, corners, where="spec/values.csv"):
    """{(row name, corner): value} from the text of spec/values.csv (see the module's text)."""
    lines = list(csv.reader(line for line in text.splitlines() if line.strip()))
    if len(lines) < 2:
        raise DatasheetError(f"{where} holds no header and lines")
    head = [h.strip().lower() for h in lines[0]]
    col = {h: k for k, h in enumerate(head)}
    need = ("row", "where", "value", "unit")
    if not set(need) <= set(col):
        raise DatasheetError(f"{where}: the header {lines[0]} lacks a column of "
                             f"{', '.join(c for c in need if c not in col)}")
    by_name = {r["name"]: r for r in rows}
    out = {}
    for n, line in enumerate(lines[1:], 2):
        at = f"{where}:{n}"
        if len(line) != len(head):
            raise DatasheetError(f"{at}: {len(line)} fields under a header of {len(head)}")
        cell = {h: line[k].strip() for h, k in col.items()}
        name, corner = cell["row"], cell["where"]
        if name not in by_name:
            raise DatasheetError(f"{at}: row {name!r} is in neither the limits file nor the "
                                 "configuration")
        if corner not in corners:
            raise DatasheetError(f"{at}: corner {corner!r} is not one of {corners}")
        row = by_name[name]
        v = _number(cell["value"], at)
        if cell["unit"] != row["unit"]:
            raise DatasheetError(f"{at}: {name} in {cell['unit']!r}, not the row's "
                                 f"{row['unit']!r}")
        if (name, corner) in out and out[(name, corner)] != v:
            raise DatasheetError(f"{at}: {name} at {corner} has two values, "
                                 f"{out[(name, corner)]:g} and {v:g}")
        out[(name, corner)] = v
    return out


def read_values(run_dir, rows, corners):
    path = os.path.join(run_dir, "spec", "values.csv")
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise DatasheetError(f"no figures of a signoff run: {e}") from None
    return parse_values(text, rows, corners, path), path


def read_report(run_dir):
    """report.json's {name, version, verdict, states: {state: [check]}, mtime}, or None when
    the folder has none (a `signoff sim` run); a garbled one fails."""
    path = os.path.join(run_dir, "report.json")
    if not os.path.exists(path):
        return None
    try:
        with open(path) as f:
            rep = json.load(f)
    except (OSError, json.JSONDecodeError) as e:
        raise DatasheetError(f"{path} can't be read as JSON: {e}") from None
    if not isinstance(rep, dict) or not all(rep.get(k) for k in ("name", "version", "verdict")):
        raise DatasheetError(f"{path} gives no name, version or verdict")
    states = {}
    for name, chk in (rep.get("checks") or {}).items():
        st = chk.get("status") if isinstance(chk, dict) else None
        if not isinstance(st, str):
            raise DatasheetError(f"{path}: check {name} has no status")
        states.setdefault(st, []).append(name)
    return {"name": str(rep["name"]), "version": str(rep["version"]),
            "verdict": str(rep["verdict"]), "states": states,
            "mtime": os.path.getmtime(path)}


FIG_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def parse_figures(text, where):
    """{name: value} of a bench's `name = value` lines (other lines are its log); a value that
    is not a number, or a name printed twice with two values, fails."""
    out = {}
    for n, line in enumerate(text.splitlines(), 1):
        m = FIG_LINE.match(line)
        if not m:
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            raise DatasheetError(f"{where}:{n}: {m.group(1)} = {m.group(2)!r} is not a "
                                 "number") from None
        if m.group(1) in out and out[m.group(1)] != v:
            raise DatasheetError(f"{where}:{n}: {m.group(1)} printed twice, "
                                 f"{out[m.group(1)]:g} and {v:g}")
        out[m.group(1)] = v
    return out


def read_model(run_dir, corners, values, partial):
    """{corner: {name: value} or None}: the model bench's figures that the jitter table needs
    at each corner (None, with --partial, where the run has no model log). Where the run's
    values hold row jitter at a corner, the log's jitter_ps must be that value."""
    need = [k for k, _, _ in JITTER] + ["jitter_ps"] + [k for k, _, _ in LOOP]
    out = {}
    for c in corners:
        path = os.path.join(run_dir, "spec", "model", c, "command.log")
        if not os.path.exists(path):
            if partial:
                out[c] = None
                continue
            raise DatasheetError(f"no model bench log at {c}: {path} is missing")
        with open(path) as f:
            figs = parse_figures(f.read(), path)
        missing = [k for k in need if k not in figs]
        if missing:
            raise DatasheetError(f"{path} prints no {', '.join(missing)}")
        bad = [k for k in need if not math.isfinite(figs[k])]
        if bad:
            raise DatasheetError(f"{path}: {', '.join(bad)} not finite")
        row = values.get(("jitter", c))
        if row is not None and abs(row - figs["jitter_ps"]) > 1e-6 * max(1.0, abs(row)):
            raise DatasheetError(f"{path}: jitter_ps = {figs['jitter_ps']:g}, but the run's row "
                                 f"jitter at {c} is {row:g}: the log is not this run's")
        out[c] = figs
    return out


# ---------------------------------------------------------------------------- figures
def margin(row, v):
    """(margin, share): how far v lies inside the row's bound (negative: past it), in the
    row's unit, and as a share of the limit in percent (None where the unit has no share or
    the limit is 0). With both bounds, the nearer one counts."""
    ms = []
    if "min" in row:
        ms.append((v - row["min"], row["min"]))
    if "max" in row:
        ms.append((row["max"] - v, row["max"]))
    m, lim = min(ms, key=lambda x: x[0])
    share = None
    if row["unit"] not in UNIT_NO_SHARE and lim != 0:
        share = 100.0 * m / abs(lim)
    return m, share


def fmt(v):
    if v == int(v) and abs(v) < 1e6:
        return str(int(v))
    return f"{v:.4g}"


def fmt_margin(m, share, unit):
    s = "+0" if m == 0 else (f"{int(m):+d}" if m == int(m) and abs(m) < 1e6 else f"{m:+.3g}")
    s += f" {unit}" if unit else ""
    if share is not None:
        s += f", {share:+.0f} %" if abs(share) >= 10 else f", {share:+.1f} %"
    return s


def bound_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    parts = []
    if "min" in row:
        parts.append(f">= {fmt(row['min'])}{unit}")
    if "max" in row:
        parts.append(f"<= {fmt(row['max'])}{unit}")
    return " and ".join(parts)


def row_table(rows, corners, values, pending, partial):
    """[(row, {corner: cell text}, state text)]; a row not pending that lacks a figure at one
    of its corners fails (without --partial), naming every such figure."""
    missing = [f"{r['name']} ({r['figure']}) at {c}" for r in rows for c in r["corners"]
               if (r["name"], c) not in values and r["name"] not in pending]
    if missing and not partial:
        raise DatasheetError("the run has no figure " + ", ".join(missing))
    out = []
    for r in rows:
        cells, past, absent = {}, [], []
        for c in corners:
            if c not in r["corners"]:
                cells[c] = "-"
            elif (r["name"], c) in values:
                v = values[(r["name"], c)]
                m, share = margin(r, v)
                cells[c] = f"{fmt(v)} ({fmt_margin(m, share, r['unit'])})"
                if m < 0:
                    past.append(c)
            else:
                cells[c] = "pending" if r["name"] in pending else "not in this run"
                absent.append(c)
        if r["name"] in pending:
            key, reason = pending[r["name"]]
            state = f"listed (`{key}`): {first_clause(reason)}"
        elif absent and len(absent) == len(r["corners"]):
            state = "not in this run"
        elif past:
            state = "past its limit at " + ", ".join(past)
        else:
            state = "within its limit" + (" where run" if absent else "")
        out.append((r, cells, state))
    return out


# ---------------------------------------------------------------------------- sections
def run_section(run_dir, report, values_path, commit, words, partial):
    if words:
        what = words
    elif report:
        st = report["states"]
        parts = [f"{len(st.get('pass', []))} checks passed"]
        for s in ("fail", "error", "open", "n/a"):
            if st.get(s):
                parts.append(f"{s}: {', '.join(sorted(st[s]))}")
        what = (f"signoff {report['version']} run of {report['name']}, verdict SIGNOFF "
                f"{report['verdict']} ({'; '.join(parts)})")
    else:
        what = "a `signoff sim` run (no report.json: no verdict; not a sign-off)"
    when = datetime.datetime.fromtimestamp(report["mtime"] if report else
                                           os.path.getmtime(values_path),
                                           datetime.timezone.utc)
    made = "report.json" if report else "spec/values.csv"
    line = (f"**Figures of:** {what}; run folder `{run_dir}`, {made} written "
            f"{when:%Y-%m-%d %H:%M} UTC; commit: "
            f"{commit if commit else 'not recorded in the run folder'}.")
    if partial:
        line += (" This datasheet was made with `--partial`: figures that the run lacks read "
                 "\"not in this run\"; it is not a datasheet of the IP's state.")
    return line


def rows_section(table, corners):
    lines = ["| row | limit | " + " | ".join(corners) + " | bench | source | state |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for r, cells, state in table:
        kind = "stretch" if r["stretch"] else r["origin"]
        src = FIGURE_SOURCE.get(r["figure"], SOURCE[r["bench"]])
        lines.append(f"| `{r['name']}` ({kind}) | {bound_text(r)} | " +
                     " | ".join(cells[c] for c in corners) +
                     f" | `{r['bench']}` | {src} | {state} |")
    lines += ["", "Each cell: the figure (its margin to the limit, signed, negative past it; "
              "then as a share of the limit where the unit is a physical one). \"-\": the row "
              "does not stand at that corner. Kinds: locked (the specification's rows, in the "
              "locked limits file), project (the project's own rows, in the sign-off "
              "configuration), stretch (printed, gates nothing). The state is read from the "
              "margins and the pending list; the run's own verdict on each row is signoff's, "
              "in its `spec/table.md`. Sources:", ""]
    lines += [f"- {k}: {t}." for k, t in SOURCE_TEXT]
    lines += ["", "What each row holds:", ""]
    lines += [f"- `{r['name']}` (`{r['figure']}`"
              f"{', ' + ', '.join(r['corners']) if len(r['corners']) < len(corners) else ''}):"
              f" {r['about']}" for r, _, _ in table]
    return "\n".join(lines)


def jitter_section(model_figs, corners, rows):
    lim = next((r for r in rows if r["figure"] == "model.jitter_ps"), None)
    have = [c for c in corners if model_figs.get(c)]
    head = ("| source, ps rms, 10 kHz to 100 MHz at 3.0 GHz | design budget | " +
            " | ".join(corners) + " |")
    lines = ["Estimated: the edge model's linearised loop, fitted at each corner, with each "
             "source's simulated noise (the `model` bench's `jitter_*_ps` figures of this run). "
             "ngspice has no periodic noise analysis and its devices are silent in transient, "
             "so none of this is a transient measurement; the phase buffers' own noise is not "
             "in it; the model cards' noise section is empty, so BSIM-CMG's default noise "
             "parameters apply.", "", head, "|---|---|" + "---|" * len(corners)]

    def cell(c, f):
        return "not in this run" if not model_figs.get(c) else f(model_figs[c])

    for k, label, budget in JITTER:
        lines.append(f"| {label} | {budget or ''} | " +
                     " | ".join(cell(c, lambda m: f"{m[k]:.2f}") for c in corners) + " |")
    for label, keys, budget in RSS_PAIRS:
        lines.append(f"| {label} | {budget} | " + " | ".join(
            cell(c, lambda m: f"{math.sqrt(sum(m[k] ** 2 for k in keys)):.2f}")
            for c in corners) + " |")
    lim_text = bound_text(lim) + " at " + ", ".join(lim["corners"]) if lim else ""
    lines.append(f"| **total** (row jitter: {lim_text}) | 3.4 | " +
                 " | ".join(cell(c, lambda m: f"**{m['jitter_ps']:.2f}**") for c in corners) +
                 " |")
    lines += ["", "The loop at 3.0 GHz in the same runs (model, on the corner's fresh fit):", "",
              "| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for k, label, f in LOOP:
        lines.append(f"| {label} | " +
                     " | ".join(cell(c, lambda m: f.format(m[k])) for c in corners) + " |")
    if not have:
        lines += ["", "This run holds no model bench log: no jitter figure is given."]
    return "\n".join(lines)


def open_section(pending_rows, items, rows):
    by_name = {r["name"]: r for r in rows}
    lines = ["Rows on the pending list (not met, or their bench not built):", ""]
    for name, (key, reason) in pending_rows.items():
        kind = "stretch" if by_name[name]["stretch"] else by_name[name]["origin"]
        lines.append(f"- `{key}` ({kind} row {name}): {first_clause(reason)}")
    lines += ["", "Parts not built and design items open:", ""]
    lines += [f"- `{key}`: {first_clause(reason)}" for key, reason in items]
    if not pending_rows and not items:
        lines = ["The pending list is empty."]
    return "\n".join(lines)


def fill(template, sections, where="the template"):
    """The template's text with each marker line replaced by its section; each of MARKERS must
    stand exactly once, and no other marker may."""
    out, seen = [], []
    for n, line in enumerate(template.splitlines(), 1):
        if TEMPLATE_NOTE.match(line):
            continue
        m = MARK.match(line)
        if m:
            if m.group(1) not in sections:
                raise DatasheetError(f"{where}:{n}: unknown marker {m.group(1)!r}")
            if m.group(1) in seen:
                raise DatasheetError(f"{where}:{n}: marker {m.group(1)!r} stands twice")
            seen.append(m.group(1))
            out.append(sections[m.group(1)])
        else:
            if "<!-- datasheet:" in line:
                raise DatasheetError(f"{where}:{n}: a marker must stand alone on its line")
            out.append(line)
    lost = [k for k in sections if k not in seen]
    if lost:
        raise DatasheetError(f"{where} has no marker {', '.join(lost)}")
    return "\n".join(out) + "\n"


def make(run_dir, template=TEMPLATE, limits=LIMITS, config=CONFIG, pending=PENDING,
         commit=None, words=None, partial=False):
    """The datasheet's text from a run folder (see the module's text)."""
    if not os.path.isdir(run_dir):
        raise DatasheetError(f"no run folder {run_dir}")
    corners, rows = read_rows(limits, config)
    pend_rows, items = read_pending({r["name"] for r in rows}, pending)
    report = read_report(run_dir)
    values, vpath = read_values(run_dir, rows, corners)
    table = row_table(rows, corners, values, pend_rows, partial)
    model_figs = read_model(run_dir, corners, values, partial)
    try:
        with open(template) as f:
            tmpl = f.read()
    except OSError as e:
        raise DatasheetError(f"the template: {e}") from None
    sections = {"run": run_section(run_dir, report, vpath, commit, words, partial),
                "rows": rows_section(table, corners),
                "jitter": jitter_section(model_figs, corners, rows),
                "open": open_section(pend_rows, items, rows)}
    head = (f"<!-- Generated by {COMMAND} from {os.path.relpath(template, ROOT)} and the "
            f"signoff run in {run_dir}; do not edit: edit the template and run "
            "`make datasheet`. -->\n"
            f"*Generated by `{COMMAND}` from `{os.path.relpath(template, ROOT)}` and a signoff "
            "run's figures; do not edit.*\n\n")
    return head + fill(tmpl, sections, template)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run_dir", nargs="?", default=os.path.join("build", "signoff", "mirquad"))
    ap.add_argument("--out", default=os.path.join("docs", "datasheet.md"))
    ap.add_argument("--template", default=TEMPLATE)
    ap.add_argument("--limits", default=LIMITS)
    ap.add_argument("--config", default=CONFIG)
    ap.add_argument("--pending", default=PENDING)
    ap.add_argument("--commit", default=None, help="the commit the run was made on")
    ap.add_argument("--run", default=None, help="words naming the run (default: report.json)")
    ap.add_argument("--partial", action="store_true",
                    help="figures that the run lacks read 'not in this run' instead of failing")
    a = ap.parse_args(argv)
    try:
        text = make(a.run_dir, a.template, a.limits, a.config, a.pending, a.commit, a.run,
                    a.partial)
    except DatasheetError as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, "w") as f:
        f.write(text)
    print(f"datasheet: wrote {a.out} from {a.run_dir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
