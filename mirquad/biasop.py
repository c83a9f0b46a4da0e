"""The phase buffers' bias line at its operating point, for block decks that start from every node
at 0 (uic).

The bias cell (cells/bias.sp) makes ibuf, the gate line of the eight buffers' tails; from every
node at 0 its core and the 1 pF on ibuf take about 30 ns to settle (tt: ibuf 0.563 V at 10 ns,
0.372 at 20, 0.342 at 30, 0.3396 from 50 ns on), while the ring group's decks measure from a few
ns on. Such decks stand ibuf on an ideal source at the level that a .op of the bias cell gives at
the deck's corner (on a steady supply, enabled), written `{ibuf_op}` in the deck; spice.assemble
puts the parameter in. At DC the tails then carry what the bias cell gives them in the top level;
the bias's own noise and start-up are not in those decks (the top level's decks carry the cell).
"""
import os
import tempfile

from mirquad import spice

PARAM = "ibuf_op"
_LEVELS = {}            # corner (and wires) -> V, within one process


class BiasOpError(RuntimeError):
    """The bias cell's operating point gave no ibuf level, or one outside the rails."""


def deck_body():
    return "\n".join(["* the bias cell alone, enabled, on a steady supply: its ibuf at .op",
                      "Vddi vddi 0 {vdd}", "Ven en 0 {vdd}",
                      "Xbias en 0 0 0 ibuf vddi 0 bias",
                      ".control", "set num_threads=1", "op", "print v(ibuf)",
                      f"echo {spice.SENTINEL}", ".endc"])


def parse(stdout, vdd):
    """The level from ngspice's `print v(ibuf)` line; it must lie inside the rails."""
    for line in stdout.splitlines():
        tok = line.replace("=", " ").split()
        if len(tok) == 2 and tok[0] == "v(ibuf)":
            v = float(tok[1])
            if not 0.0 < v < vdd:
                raise BiasOpError(f"ibuf at {v} V, outside 0..{vdd} V")
            return v
    raise BiasOpError("the bias cell's .op printed no v(ibuf)")


def level(corner, wires=None):
    """ibuf at the corner's operating point (V), one .op run a corner and process."""
    key = (corner, tuple(sorted((wires or {}).items())))
    if key not in _LEVELS:
        vdd = spice.corner_values(corner)["vdd"]
        with tempfile.TemporaryDirectory(prefix="biasop-", dir=os.environ.get("TMPDIR")) as wd:
            out = spice.run(spice.assemble(deck_body(), corner, wires, title="bias op"),
                            wd, name="biasop", timeout=300)
        _LEVELS[key] = parse(out, vdd)
    return _LEVELS[key]
