# cbtg_tb: no operating point at vc = 0.15 V

**Seen.** The development deck converged at V = 0.35 V, but at 0.15 V gmin and source stepping
both failed (`Transient op failed, timestep too small`), so the whole sweep stopped.

**Cause.** With the refresh clock and four floating bootstrap capacitors there is no well-posed
DC solution: every capacitor top and status node is a loop of the circuit's own outputs, and
the Newton iteration finds no start that it can follow at every bias.

**Fix.** The deck starts the transient from zero (`uic`), as the circuit does at power-up; the
refresh charges the capacitors in the first two reference cycles, and Ron is sampled only from
12 ns (cycles 4 and 5). The cell is unchanged.

This concerned the first cut of the gate, rebuilt since for the design review, R14 (the note on
the gate that could not be built).
