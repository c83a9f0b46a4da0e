# ldo: crossover moved 10x between light load at ss_hot and full load at ff_cold

Cause: the output node with Cout is the dominant pole, so the crossover is A_hf * gm_pass / Cout.
gm_pass rises 3.5x from 0.1 to 1 mA and falls with temperature (weak inversion, gm/ID ~ 1/T) in
both the pass device and the amplifier. First sizing: 88 MHz closed-loop bandwidth at ss_hot,
0.1 mA, and 13 % step overshoot (phase margin 57 deg) at ff_cold, 1 mA.

Fix: (1) a 250 uA bleeder (25 x iref) on vreg keeps the pass current >= 0.35 mA; (2) the amplifier
current is doubled and the gain near crossover lowered (Rz 3.3 kOhm, ~9), which moves the gate pole
up; (3) the lag zero stays near 16 MHz (Cz 3 pF). Result: closed-loop bandwidth >= 179 MHz,
phase margin >= 68 deg, step overshoot <= 1.1 % at the five corners. Cost: 0.25 mA of quiescent
current.

Later the lag zero moved to ~96 MHz (Cz 0.5 pF) to remove a 10 ns settling tail; phase margin is
then about 61 to 75 deg and the 20 mV step overshoots by 7 to 11 % (the settling-tail note).
