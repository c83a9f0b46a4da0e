# Phase buffer: a mirrored tail carries a share of its own, and a larger one settles too slowly

**Seen.** With the tail biased from the bias cell (a weak-inversion mirror of a PMOS diode stack
on the shared line ibuf, the design review's R24), one sigma of delvtrand on each device of the
90-degree quadrature buffer in turn (from the quad bench's nominal state, 2 periods of settling
and 4 measured, as its seeds; scratch script `build/phbuf/shares.py`, schematic) moved ph90 - ph0
by 0.13 (rail-side tail device) and 0.23 degree (pair-side) at ss_hot with the tail at 2 x 192
fins and 0.79 mA: 0.27 degree in all, the largest share of any stage but the mirror and the first
inverter (0.32 each), against 0.11 and 0.20 for the 16-fin tail with its gate at vss that it
replaced (the note on the quadrature's mismatch spread). At tt: 0.12 and 0.21.

**Cause.** The old tail ran in triode with its gate at vss: its current moved little with its own
threshold (about 1/(Vsg - Vt) a volt), but it followed the corner (-32 % at ss_hot) and t. A
mirrored tail that holds the bias cell's current must stay saturated in the 0.25 to 0.29 V that
the pair leaves it (VDD less t, t about 0.37 to 0.43 V); at that headroom only weak inversion
fits, where gm/I is at its largest, so a threshold offset moves the current by about 25 %/V: 2 x
192 fins (1.5 mV effective) gives about 3.8 % a sigma, and the delay follows the current through
node o's slew and the pair's gm. Strong inversion did not fit: a stack of four or six at 2 to 3
fins a diode device ran the bias cell's gate line to 0.03 to 0.09 V and the tails into triode
(0.18 and 0.53 mA at tt against 0.26 and 0.79 asked, -31 % at ss_hot).

**Fix, and its limit.** The share falls as 1/sqrt(area) at a fixed gm/I: the quadrature buffer
at four times (2 x 256 fins) read 0.11 and 0.21 degree at ss_hot. Four times that area again (2 x
1024 fins in phbufq, 2 x 256 in phbuf, a 2 x 32-fin diode) failed the quad bench at ss_hot and
ss_cold: seed 1 moved 0.21 degree between the halves of its window (0.15 allowed: not settled in
the bench's two periods), the systematic error rose to 0.09 (ss_hot) and 0.15 degree (ss_cold),
and the ring ran 3.5 to 3.9 % fast at the fit's vreg: the tail's gate and drain capacitance on t
and on the gate line changed the taps' load and slowed the tail's own node. The cell keeps 2 x
64 fins (phbuf) and 2 x 256 (phbufq) at 4 uA a fin; the tail's share stays the largest single
device's at ss_hot.

**Off state (R23).** en low turns ibuf to vdd (every tail off) and holds node o at 0 through a
1-fin rvt NMOS driven by a local inverter, so o2 is high and out low and no stage sits at
mid-rail: the figures are in the note on the quadrature's mismatch spread, section Power.
