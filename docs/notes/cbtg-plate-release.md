# cbtg: a released capacitor plate dipped 65 mV below vss

**Seen.** First run of the rebuilt gate (tt, vf 0.35 V, gear at 20 ps): the N half's bottom plate
bnb went 65 mV below vss each time capacitor B left its recharge, and the P half's top plate rose
39 mV above vdd; worst terminal pair 1.09 VDD.

**Cause.** The plate's switch to its rail (an NMOS for the N bottom, a PMOS for the P top) turned
off together with the top recharge switch, on the same phase: the capacitor and its two plates
then floated as one body of about 0.6 fF of parasitics, and the switch's gate edge pushed it past
the rail.

**Fix.** Each plate's rail switch is a transmission gate (the two gates' edges cancel on the plate),
and it opens one delay after the recharge switch of the other plate (its own phase vA/vB from the
chain), so the plate it releases still hangs on 100 fF to a held node. After the fix the worst
junction in the refresh cycle was an ordinary logic edge, 26 mV.
