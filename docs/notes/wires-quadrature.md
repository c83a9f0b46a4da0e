# Wires: quadrature past its row with the wire loads doubled, as it is at single loads

**Seen.** The `wires` bench's quadrature (mirquad.quad with the ring and tap wires doubled: 3.0 GHz
in the band that the search picks, vreg corrected once from the run without mismatch, seeds 1 to
16, schematic) prints quad_err_deg 3.10 (tt), 3.68 (ss_cold), 4.03 (ss_hot), 2.35 (ff_cold) and
2.47 degrees (ff_hot) against the stretch row quadrature_wires2x (2.5 degrees): missed at tt,
ss_cold and ss_hot. The rms of the pairs is 1.03, 1.21, 1.42, 0.88 and 0.95 degree; seed 11 is
the worst at every corner; the error without mismatch stays under 0.001 degree.

**Cause.** Not the wires. The `quad` bench at single loads, on the same seeds, read 3.12, 3.68,
4.05, 2.34 and 2.47 degrees (rms 1.03, 1.21, 1.42, 0.89, 0.95): doubling the ring's and the taps'
wires moves the worst pair by -0.017 to +0.006 degree and the rms by under 0.01 degree. A ring
tap carries the buffers' inputs and the ring's own devices, against which 2 x 1.0 fF of wire is
small, and the 0.6 to 0.8 % slower ring is brought back to 3.0 GHz by vreg. The spread is the
devices' threshold mismatch in the ring and the phase buffers (the design review, R13), which
at single loads already exceeds the row quadrature's 2.5 degrees at tt, ss_cold and ss_hot.

**Fix.** The quadrature row's own fix, at single loads: the spread goes as 1 / sqrt(fins) of the
devices that lead it (the note on the ring's mismatch share), so bringing ss_hot's 4.05 degrees
to the budget's 2.0 needs about (4.05 / 2.0)^2 = 4 times the fins (and current) of those
devices, or a phase-averaging stage between the ring and the buffers (R13). The doubled wires
need nothing of their own: against the same runs at single loads they move range by -0.5 to
-0.8 %, the third pole by under 0.4 % and the worst quadrature pair by under 0.02 degree. The
cells were not changed here.
