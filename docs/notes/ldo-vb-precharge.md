# ldo: the filtered Vb cannot start in 30 ns with a switch that stays quiet when off

Seen: Vb's RC (40 MOhm, 100 pF: 4 ms) needs a precharge at start-up. A switch across the filter
resistor that charges 100 pF in a few ns must be ~50 Ohm; off, at ss_hot, its conductance
(pmos_sram: 4.5 pS a fin at Vsg -0.21 V) must stay well below 1/40 MOhm, which caps it at ~2500
fins (~45 Ohm on). Every faster choice (lvt, NMOS with its gate at 0, larger switches) leaks
tens of pA into vb or adds filter noise. The first fast divider (sram PMOS and NMOS at its ends)
held the tap 8 to 16 mV low, and vb kept that error for milliseconds; a later version jumped the
tap by +23 mV when its bottom switch opened a few ns before the top one (tt start-up runs).

Cause: the kit's on/off conductance ratio at ss_hot (~2e6) against the filter's 4 ms time
constant; and, for the jump, a divider whose two halves turn off at different times.

Fix: a 40 kOhm main divider; pulse 1 (~85 ns after en rises) puts a ~0.3 kOhm divider on the tap
through an NMOS switch above it and a PMOS switch below it, both at the tap (off with -0.45 V and
-0.25 V gate drive), sized for the 7:13 ratio with their on-resistances; pulse 2 (~70 ns) closes a
2500-fin pmos_sram switch across the filter resistor and opens first, so vb keeps the fast
divider's value and the fast divider's turn-off lands on the tap alone. vreg is within 5 mV of the
law 46 to 65 ns after a 1 ns supply ramp; vb keeps a 2 to 4 mV error that the filter removes in
milliseconds. Not met: "about 30 ns".
