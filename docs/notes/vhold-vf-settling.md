# vhold: vf cannot settle within 2 mV in 150 ns through the hold alone

**Seen.** `vhold_tb` at tt, hold from 0 V: vc is within 2 mV of its tap 46 to 59 ns after hold
rises, but vf is still 27 to 62 mV short at 150 ns (0.31 VDD to 0.68 VDD), and within 2 mV only
after 0.74 to 0.93 us. C2's node (inside lf) is 113 to 248 mV short at 150 ns.

**Cause.** C2 sits behind R2 (856 ohm x rscale). Whatever drives vf, C2 charges with
(R_h + R2) C2: 231 ns at tt and about 305 ns at ss for a hold source R_h of 300 ohm, and while it
charges its current I = (vf - vz)/R2 drops R_h I at vf, so vf's residual is R_h/(R_h + R2) of
C2's lag. For 2 mV at 150 ns R_h would have to be about 8 ohm at tt and ss: a divider of some
20 ohm (35 mA while held) and switches of several hundred fins each, whose leakage into vf
when released would exceed the pump's own 50 nA budget at ff_hot. Treating C1 + C2 as one
capacitor at vf hides this; vhold has no port on C2's node.

**Fix.** What the search counts against is vc, and during the search the gate is open (close
low), so vc has its own light divider (30 kohm) and settles with C3 alone: within 2 mV in about
60 ns at tt. vf has a 1.2 kohm divider (300 ohm Thevenin at VDD/2, 0.58 mA while held) and is
within about 4 mV of its tap at 768 ns, when the loop closes (power-up 128 ns plus the 640 ns
search), so the step at close is a few mV. Meeting 2 mV on vf at 150 ns needs either a hold
port on C2's node (then R_h C2 alone sets it) or a longer precharge (about 1 us at ss); this is
left open for the architecture.
