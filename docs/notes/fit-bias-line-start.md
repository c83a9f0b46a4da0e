# The ring group's decks and the buffers' bias line at the start

**Seen.** The first `make fits` at tt after the phase buffers took their tails from the bias cell
stopped in the ring part: "the 3.0 GHz level ran at 2.9006 GHz (more than 3 % off)". The fit's
ring run reads the eight bands and the picked band's levels from 1.6 to 26 ns, then runs the level
that its own table puts at 3.0 GHz.

**Cause.** The ring group's decks start from every node at 0 (uic: the ring has no DC point), the
bias cell among them. From all nodes at 0 the cell's core and the 1 pF on its ibuf line take about
30 ns to settle (a development run at tt: ibuf 0.680 V at 5 ns, 0.563 at 10, 0.372 at 20, 0.342 at
30, 0.3396 V from 50 ns on), so the buffers' tails came on while the fit read its levels: the
input pairs' gate load on the taps, and with it the ring's frequency, moved under the readings.
The same decks fed the ring tables (tools/sweep.py) and the quad and divider benches.

**Fix.** The decks that start from 0 stand ibuf on an ideal source at the level that a .op of the
bias cell gives at the deck's corner (mirquad.biasop; the deck names `{ibuf_op}` and
spice.assemble adds the parameter): 0.3396 V at tt, 0.3193 ss_hot, 0.3029 ss_cold, 0.3654
ff_cold, 0.3813 ff_hot. At DC the tails carry what the bias cell gives them in the top level; the
top level's decks (the loop's, the ring bench's with its preset, the gate's) keep the cell. The
ring tables were run again on it at every corner.

**Check.** `make fits` at every corner on the fixed decks, and the ring tables, in this change
(the README's run).

**Also seen (the divider bench).** Its ring points start from the regulator's preset by .ic with
the supplies held (no ramp); with uic the supplies' nodes start at 0 and step to VDD at the first
point, and the bias cell's 1 pF from ibuf to vdd carried ibuf up by VDD (1.01 V at tt): every
buffer's tail stayed off and the phases stood still ("the ring has not run within 16 ns" at band
7). The point's .ic now holds vdd and vddb at VDD (mirquad.divrange.ring_ic); the divider bench
at tt then passed (signoff sim, schematic: 0.328 GHz at band 0, vc 0; 6.60 GHz at band 7,
vc = VDD; N = 8 and 13 right at both).
