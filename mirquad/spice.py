"""Assemble and run ngspice decks of mirquad, inside and outside `signoff`.

Inside a signoff command bench the environment gives $SIGNOFF_HEADER (models, temperature,
vdd, rscale, cscale) and $SIGNOFF_NETLIST (the leaf cells). Outside it (make loop, the
development decks) the same header is written from the corner table of the locked limits
file, and the leaf cells are read from cells/. The levels above the leaves (the divider chain
and the top level) are always included from cells/, as the signoff configuration says.
"""
import os
import subprocess
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
SENTINEL = "MIRQUAD_DECK_DONE"
# Leaf cells in the order of the signoff configuration; the upper levels are included after them.
LEAVES = ["bias", "pfd", "cp", "lf", "cbtg", "cbtg_clk", "vhold", "ldo", "ring", "phbuf", "phbufq",
          "div23", "dcc", "outbuf", "dcd"]
UPPER = ["div", "mirquad"]
# Wire loads of the architecture: 0.15 fF a local net, 1.0 fF a ring tap net, each times its
# group's factor (1, or 2 in the doubled-load report).
WIRES = {"cw": "0.15f", "ctap": "1.0f", "wring": "1", "wtap": "1", "wgate": "1"}


class SimError(RuntimeError):
    """An ngspice run that failed, stopped early or printed no sentinel."""


def corners():
    """The corner table of the locked limits file, by name."""
    with open(os.path.join(ROOT, "signoff", "mirquad.limits.toml"), "rb") as f:
        lim = tomllib.load(f)
    return {c["name"]: c for c in lim["corner"]}


def current_corner(default="tt"):
    return os.environ.get("SIGNOFF_CORNER", default)


def corner_values(name):
    """vdd, temp, process, rscale, cscale of a corner: from signoff's environment if set."""
    if os.environ.get("SIGNOFF_CORNER") == name:
        return {"vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"]),
                "process": os.environ["SIGNOFF_PROCESS"],
                "rscale": float(os.environ.get("SIGNOFF_RSCALE", "1")),
                "cscale": float(os.environ.get("SIGNOFF_CSCALE", "1"))}
    table = corners()
    if name not in table:
        raise SimError(f"unknown corner '{name}' (corners: {', '.join(table)})")
    c = table[name]
    p = c.get("params", {})
    return {"vdd": c["vdd"], "temp": c["temp"], "process": c["process"],
            "rscale": p.get("rscale", 1.0), "cscale": p.get("cscale", 1.0)}


def header_lines(name, wires=None):
    """The lines that go ahead of a deck's circuit: models, corner, wire loads, cells."""
    w = dict(WIRES)
    w.update(wires or {})
    out = []
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_CORNER") == name:
        out.append(f".include {os.environ['SIGNOFF_HEADER']}")
        net = os.environ.get("SIGNOFF_NETLIST")
        if not net or not os.path.isfile(net):
            raise SimError("SIGNOFF_NETLIST is not set or missing")
        out.append(f".include {net}")
    else:
        c = corner_values(name)
        if c["process"] not in MODELS:
            raise SimError(f"no models for process '{c['process']}'")
        out += [f"* corner {name}",
                f".include {PDK}/asap7/models/ngspice/{MODELS[c['process']]}",
                f".temp {c['temp']}",
                f".param vdd={c['vdd']}",
                f".param rscale={c['rscale']}",
                f".param cscale={c['cscale']}"]
        for leaf in LEAVES:
            path = os.path.join(ROOT, "cells", leaf + ".sp")
            if os.path.isfile(path):
                out.append(f".include {path}")
    out.append(".param " + " ".join(f"{k}={v}" for k, v in w.items()))
    for up in UPPER:
        path = os.path.join(ROOT, "cells", up + ".sp")
        if os.path.isfile(path):
            out.append(f".include {path}")
    return out


def spiceinit(workdir):
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")


def run(deck, workdir, name="deck", timeout=3600):
    """Run one deck in batch mode in workdir. The deck's control block must echo SENTINEL
    after its last analysis. Returns stdout; raises SimError on any failure."""
    os.makedirs(workdir, exist_ok=True)
    spiceinit(workdir)
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    try:
        p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=workdir, capture_output=True,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError(f"{name}: ngspice timed out after {timeout} s")
    except FileNotFoundError:
        raise SimError("ngspice is not installed")
    with open(os.path.join(workdir, name + ".log"), "w") as f:
        f.write(p.stdout)
        f.write(p.stderr)
    if p.returncode != 0:
        raise SimError(f"{name}: ngspice exited with {p.returncode}; see {workdir}/{name}.log")
    check_output(p.stdout + "\n" + p.stderr, f"{workdir}/{name}.log")
    return p.stdout


def check_output(stdout, where="ngspice output"):
    """ngspice can abort with exit code 0: demand the sentinel and no error line."""
    if SENTINEL not in stdout:
        raise SimError(f"ngspice stopped before the end of its deck (no sentinel); see {where}")
    for line in stdout.splitlines():
        low = line.strip().lower()
        if low.startswith("error") or "timestep too small" in low or " failed!" in low:
            raise SimError(f"ngspice reported '{line.strip()}'; see {where}")


def assemble(body, corner, wires=None, title="mirquad deck"):
    """A whole deck: title, header lines, then the body (circuit and control block). A body that
    names {ibuf_op} gets it as a .param: the buffers' bias line at the bias cell's operating
    point at this corner (mirquad.biasop)."""
    head = [title] + header_lines(corner, wires)
    if "{ibuf_op}" in body:
        from mirquad import biasop
        head.append(f".param ibuf_op={biasop.level(corner, wires):.6f}")
    return "\n".join(head + [body, ".end", ""])
