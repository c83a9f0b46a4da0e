# cbtg: 1.16 VDD across the P connect kick's restore at the first swap after close

**Seen.** Cold start at tt (768 ns of close low, then closed): at the first swap after close rose,
NKMA saw 1.16 VDD from gate to drain; close's rising edge had also pushed the latch's g 67 mV above
vdd through the coupling capacitor.

**Cause.** While the gate is open the P connect-kick nodes are parked at vf. At close the kick of
capacitor A fired from that parked level (mpa to vf - VDD), then A's break kicked it back up to
+0.31 V, while B's make kicked mpb to -VDD: the restore PMOS between pbn and mpa, gated by mpb,
then held vf + VDD. And close could reach the clock's latch in the same instant as ref's rising
edge, which closed it.

**Fix.** The restore is a stack of two PMOS, the second gated at vss, which splits that voltage;
pbn follows a delayed copy of pb, so it rises only after the break; the clock's close latch is
transparent while ref is high (close moves just after a rising edge) and holds across the falling
edge where the gate swaps. (The latch driver g and its coupling capacitors went with the close
latch: see the note on opening the gate at high vf.)
