# div: charge sharing onto the first-stage node of the TSPC flip-flop

**Symptom.** The first chain run at 3 GHz, tt, N = 8 gave output periods of 1.23 and 1.77 input
periods in the first cell instead of 2, and the whole chain miscounted.

**Cause.** Two charge-sharing paths onto FF1's first-stage node x1 while the clock is high (x1 is
then floating low, and the evaluation device of the second stage sits on it):
1. The clock PMOS was at the top of the three-high pull-up stack. With ck = 1 the inner stack nodes
   still charged to VDD through the Q1 and M/p devices, and when Q1 fell they shared their charge
   onto x1.
2. In the M & p pull-down stack, M (modout) was the device next to x1 and p (static) at the foot.
   With p = 0 the stack's inner node stayed charged from an earlier phase; modout rising connected
   it to x1.

Either lifted x1 to about 0.26 to 0.30 V, enough for the evaluation device to discharge the
precharged y1 part-way over the phase, so z1 (Q1) rose in the middle of a clock-high phase.

**Fix.** Clock PMOS next to x (and xm) in both first stages, so nothing above it reaches the node
while ck = 1; static p next to x1 and modout at the foot of the pull-down stack. After the fix the
first cell divides by exactly 2 (666.6 ps at 3 GHz).
