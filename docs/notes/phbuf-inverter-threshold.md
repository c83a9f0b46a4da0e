# Phase buffer: the stages after the pair, not the pair, set the spread

**Seen.** Scratch sensitivity runs of one buffer (tt, 3 GHz, differential trapezoid input of
the ring's slew, 16 mV/ps at the crossing; +10 mV of delvtrand on each device in turn, the
spread from sigma = 30 mV / sqrt(nfin)): the first buffer (2-fin pair and mirror) spread 6.6
degrees; with a 96-fin pair and a 48-fin stacked mirror but the 6-fin first inverter it still
spread 1.16 degrees, 0.74 and 0.43 of it from the first inverter's two devices.

**Cause.** Node o (the mirror's output) slews at I_tail / C_o, about 18 mV/ps with 8 fF on it;
the first inverter's threshold spread (12 mV for 6 fins) is then 0.7 ps. Widening the pair adds
its drain to C_o and makes it worse (160 fins: 0.85 degrees against 0.56 for 80).

**Fix.** Pair 80 fins, mirror a stack of two 40-fin devices a side (lower gm/I), first
inverter 20 + 20 fins (its gate about half of C_o, near the optimum), tail a stack of two PMOS:
0.56 degrees a buffer at 200 uW in the scratch run with 20-fin tail devices (the cell keeps 16
for the power budget: 1.37 mW for eight at 3.0 GHz, tt); the spread goes about as
1/sqrt(power) (sigma^2 * P near 62 deg^2 uW for this topology), so 0.5 degrees a buffer needs
about 250 uW, 2 mW for eight.
