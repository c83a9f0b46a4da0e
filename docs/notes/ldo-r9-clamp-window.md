# ldo: no room for a simple top clamp of vreg (R9)

Cause: with vc at VDD the amplifier pulls the pass gate down with its whole output current
(4 x 40 uA = 160 uA), and vreg rises to 0.634 V (ss_hot) .. 0.719 V (ff_cold) at 0.1 mA. A clamp
that pulls the gate back up must source more than 160 uA at the clamp level, yet inject less than
about 3 uA at vreg = 0.51 V (the window top plus the 10 mV error), because every microampere it
injects is cancelled by the amplifier at an input error of 1/gm_eff = 0.36 mV/uA. A single
weak-inversion pair needs about 4 n*kT/q (0.14 V at 25 C, 0.18 V at 105 C) for that 50:1 range,
while a VDD-proportional reference k*VDD must keep k between 0.78 (0.52 V at 0.665 V) and 0.82
(0.60 V at 0.735 V): the window left for the transition is 25 to 40 mV.

Status: not fitted. A clamp needs a voltage-gain stage (a comparator driving a PMOS pull-up on the
gate) with its own compensation in clamp mode, or a current limit on the amplifier's pull-down;
the divider's range is the other side of R9 (top vreg per corner is printed by the ldo dev deck).

Status (alpha = 1/2 regulator, the design review R12): no clamp is needed any more. With
vreg = (vc + 0.65 VDD)/2 the top of vreg at vc = VDD is 0.825 VDD by the law itself; the figure
per corner (vc = VDD, 0.1 and 1 mA) is in the cell's header (ldo dev deck, TOP lines).
