# Loop filter: the pump could not reach the lower Kvco

**Seen.** After the regulator went to alpha = 0.5 (R12), the oscillator's gain from vc at 3.0 GHz
in the band each corner picks fell to 4.2 to 8.5 GHz/V (the ring's band-plan tables,
`tables/ring_<corner>.tsv`, schematic). The pump table's rule Icp = 2 pi N fc / (R2 Kvco) with
the plan's R2 = 856 ohm and fc = 5.5 MHz then asked 57 to 115 uA of a pump whose 4-bit DAC stops
at 75 uA (5 uA a code).

**Cause.** Halving Kvco doubles the current that a fixed R2 needs for the same crossover.

**Fix.** R2 doubled to 1712 ohm, C2 and C1 halved (100 pF, 2.94 pF), so that the zero (0.93 MHz)
and C1's pole stay where the plan put them; the table asks 29 to 57 uA (codes 6 to 10). C3 stays
1.47 pF, sized with the gate's R3 for the third pole. The filter's thermal noise, about
Kvco/Icp, doubles with R2; the model bench's jitter by source carries it (R2 about 1.2 ps of the
ss_hot estimate). The circuit fault of the model bench (`tests/faults/c2_decimal_slip.patch`,
C2 written 10 pF) moves the zero tenfold and collapses the phase margin.
