# cp: UP/DN mismatch at the top of the window

Cause: at VDD 0.665 V and out 0.50 V the UP source stack and its switch share 0.165 V. A bare
stacked source loses 20 to 30 % of its current across the window, so plain matching of the
sources cannot hold 3 %. The first replica loop (A2 sinking into the pbias diode, NMOS pair
drains at pbias) also failed at ss_cold: the pair's drain sat below its source at out = 0.5 V,
and at out = 0.2 V its starved tail left the loop without gain (-4.4 % at code 4).
Fix so far: replica unit (P source, on switch, rep, on switch, N source) with rep held at out
by A2, whose current is folded by a PMOS mirror into pbias; inputs of 32 fins in weak inversion
(Vgs ~0.13 V) so the tail keeps ~0.07 V at out = 0.2 V; P unit widened from 4 to 6 fins a
stack device. Measured with benches/dev/cp_tb.sp: within 3 % from 0.20 to 0.45 V at tt,
ss_cold, ss_hot, ff_hot; at out = 0.50 V ss_hot still reads -4.0 to -5.5 % (open). The
replica loop reaches its range there (rep falls 20 to 60 mV below out): next step is a wider
I0/A2 range or a third P fin step, then rerun ss_hot.
