# ldo: slow settling tail from the lag network (pole-zero doublet at 16 MHz)

Cause: the lag network (Rz 3.3 kOhm, Cz 3 pF from the pass gate to vdd) put a zero at 16 MHz,
inside the regulator loop (crossover 150 to 700 MHz). The closed loop then has a slow pole just
below that zero, with a residue of roughly f_zero/f_crossover, and a time constant of about
Rz*Cz = 10 ns. After a large change of the gate voltage (start-up) Cz is left far from its final
voltage and its error, divided by the gain gm_eff*Rz ~9, sits on vreg and decays with that 10 ns
time constant. Measured (ldo dev deck, step vc 0.34 -> 0.36 V, 0.1 mA, vreg minus its final value):
0.30 / 0.18 mV at 5 / 10 ns (tt), 0.43 / 0.30 mV (ss_hot); in the whole loop, vreg crept towards
its final value with a ~9 ns time constant for 30 ns after power-up. Within the PLL's loop
(5.5 MHz) that tail spoils the preset start and the loop's settling.

Fix: the residue-times-decay at 10 ns, (f_z/f_c)*exp(-2*pi*f_z*10 ns), is largest for f_z near
16 MHz. Cz was cut to 0.5 pF: the zero moves to 96 MHz nominal (73 MHz at ss, rscale*cscale 1.32),
RzCz = 1.65 ns. DC gain, static error, dropout and the gate node's high-frequency impedance are
unchanged (Cz only sets the zero). Measured after (ldo dev deck, five corners, 0.1 mA, 1 mA and
the ring as load): |vreg - final| <= 0.023 mV 10 ns after the step. Cost: the lag now sits nearer
crossover; phase margin falls from 68..88 to 59..75 deg, closed-loop peaking reaches 2.1 dB and the
20 mV step overshoots by 6 to 14 % (<= 2.7 mV, gone within ~5 ns). Cz of 1 pF still left 0.27 mV
at 10 ns at ss_hot; 0.7 pF left 0.11 mV (too little margin).
