# Whole loop: no DC operating point

**Seen.** The first open-loop run of the whole transistor deck (`benches/loop.py`, tt) stopped
at its operating point: gmin and source stepping failed on the bootstrapped gate's nodes
(`singular matrix: check node ...xgate.nmn#t`), then "Transient op failed, timestep too small".

**Cause.** The bootstrap capacitors of the gate float between refreshes and the TSPC divider's
dynamic nodes are held by leakage alone (the notes on the gate's and the divider's DC start): the
deck has no well-posed DC solution.

**Fix.** The deck starts as the circuit does at power-up: supplies ramped from 0 in 1 ns, every
node at 0 (`uic`), the ring's rst held for 3 ns, and only the filter nodes (vf, vc and C2's node)
preset by `.ic` to the lock voltage. The bias, the regulator and the gate's refresh come up in
the first 10 to 15 ns, which the open-loop runs measure past before the step.
