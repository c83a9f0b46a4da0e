"""Run-time copies of ASAP7 kit cells for bench loads and drivers.

The kit's cell netlist (asap7sc7p5t_28_R.sp, the extracted .sp) names its transistors M...,
while ngspice's OSDI BSIM-CMG instances must start with N. This copies the requested
subcircuits into a run folder with the device letter changed; the kit itself is not touched and
nothing is copied into the repository.
"""
import os
import re

from mirquad import junction

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7", "netlist",
                   "asap7sc7p5t_28_R.sp")


class KitError(RuntimeError):
    pass


def _subckts(kit):
    """Every subcircuit of the kit netlist, by name, as a list of lines."""
    subs = {}
    cur = None
    with open(kit) as f:
        for line in f:
            m = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
            if m:
                cur = m.group(1)
                subs[cur] = []
            if cur:
                subs[cur].append(line)
                if re.match(r"\s*\.ends", line, re.I):
                    cur = None
    return subs


def extract(names, kit=KIT):
    """The text of the named kit subcircuits and the parasitic subcircuits that they call,
    with M devices renamed to N and given the junction areas of mirquad.junction."""
    if not os.path.isfile(kit):
        raise KitError(f"kit cell netlist not found: {kit}")
    subs = _subckts(kit)
    missing = [n for n in names if n not in subs]
    if missing:
        raise KitError(f"kit cells not found: {', '.join(missing)}")
    order, todo = [], list(names)
    while todo:
        n = todo.pop()
        if n in order:
            continue
        if n not in subs:
            raise KitError(f"kit subcircuit {n} is called but not defined")
        order.append(n)
        text = "".join(subs[n]).replace("\n+", " ")
        for line in text.splitlines():
            if re.match(r"\s*x", line, re.I):
                body = line.split("$")[0].split()
                todo.append(body[-1])
    out = []
    for n in reversed(order):
        for line in subs[n]:
            if re.match(r"\s*M", line):
                line = re.sub(r"^(\s*)M", r"\1NM", line)
                line = re.sub(r"\s\$[XY]=\S+", "", line)
                line = re.sub(r"\s[Ww]=\S+", "", line)
                line = junction.apply(line)
            out.append(line)
    return "".join(out)


def write(names, workdir, fname="kitcells.sp"):
    """Write the named kit cells to workdir/fname and return its path."""
    path = os.path.join(workdir, fname)
    os.makedirs(workdir, exist_ok=True)
    with open(path, "w") as f:
        f.write("* ASAP7 kit cells, copied at run time by mirquad.kit (M devices renamed N)\n")
        f.write(extract(names))
    return path
