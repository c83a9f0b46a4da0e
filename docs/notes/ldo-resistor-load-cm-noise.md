# ldo: a resistor-loaded first stage made the bias block's flicker the largest noise

Seen: replacing the first stage's NMOS mirror by two load resistors (quieter in principle: no
flicker, about 2 UT/V_R of the inputs' shot noise) raised the output noise at ss_hot to 69 nV/rtHz
at 10 kHz; the largest entries were the iref diode, the switch tail and the bias block's output
devices (noise breakdown of the .noise run).

Cause: the tail currents follow iref, whose flicker is common to both sides. A mirror subtracts a
common-mode current exactly; two resistors turn it into a common-mode voltage (R times the tail's
noise), which the next stage rejects only by its CMRR (~50), after a first-stage gain of only
V_R/nUT ~ 5.

Fix: back to the NMOS mirror (lvt, 2-stack, output cascoded). Its own noise is that of a
weak-inversion mirror at 0.2 V of headroom, about as large as the inputs'; paid for with tail
current (25 x iref a pair).
