# The circuit fault went uncaught: the model bench failed at ff_hot under it

**Seen.** In the CI run the fault `tests/faults/c2_decimal_slip.patch` (C2 written 10 pF) was not
caught: at ff_hot the model bench on the patched copy exited with an error ("band 1's curve: vreg
= 0.487391 V lies outside the measured ..."), so phase_margin had no value there, and signoff
counts a fault as caught only where every run of its row gives a value that moves from pass to
fail.

**Cause.** With a tenth of C2 the loop has 9.6 to 13.2 degrees of margin; the model's cold start at
ff_hot rings so hard that it drives vreg off the ring's measured curve, and the model raised on
it; the bench stopped before printing any figure, the phase margin among them.

**Fix.** A vreg off the measured curve raises OffCurveError (a ModelError); the model bench takes
it from the cold start as a loop that never settles (lock_us = 1000 us, said on stderr) and prints
every figure. On the committed fits with C2 cut tenfold the model gives phase margins of 9.6 to
13.2 degrees at the five corners, the cold start running off the curve at ff_hot only (a check of
the model's code on the fits, not a signoff run of the fault).
