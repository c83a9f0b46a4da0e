# Bootstrapped gate: overstress and forward bias during power-up

**Seen.** In the cbtg bench's cold start (schematic, every corner), during the first 40 ns after
the supply ramp, a boosted node of the gate reaches up to 1.28 VDD against another terminal and
one junction is forward-biased by up to 421 mV; from 40 ns on, through the search with close
low, the close and the refresh cycles, every device stays within 1.049 VDD and every junction
within 38 mV (rows gate_stress and gate_junctions, whose window starts after power-up).

**Cause.** Not traced device by device yet. The likely one: the bootstrap capacitors' plates
start at 0 V while the refresh clock's flip-flops come up in whatever state the ramp leaves them;
until the first swaps have charged both capacitors, a clock edge can kick a plate against a node
that has not reached its rail.

**Fix.** Not made yet: it needs the refresh clock held in reset until VDD is up (the
controller's power-on reset) and the plates precharged, or a clamp on the boosted nodes. The
item stands in the pending list (`cbtg-power-up`); the rows hold the gate from 40 ns on.
