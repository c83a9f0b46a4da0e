# cbtg: the gate did not open at vf = 0.55 V (ss_hot), and its first replacement stepped Ron

**Seen.** The N switch's gate gm came from a latch between vf and gni, flipped by two setters to
vf (NMOS gated from a VDD-level signal) and two 2 fF coupling capacitors. In cbtg_tb at ss_hot with
vf = 0.55 V, close fell and gm stayed at 1.21 V: the N half stayed closed. At tt the coupling
capacitors also pushed the latch's driver 77 mV below vss and its complement above vdd as the
latch regenerated after the driver's edge (1.15 VDD on NG5). The first replacement, gm pulled up by
GA and GB whose gates are kicked in turn, read Ron over the cycle 8 % (tt) and 14.8 % (ff_cold).

**Cause.** A setter whose gate swings 0 to VDD has Vgs = VDD - vf, 0.115 V at ss_hot and 0.55 V:
too weak against the latch's own pull-up, which has VDD. A kick that a latch then finishes keeps
moving its node after the driver's edge, and the coupling capacitor carries that motion back.
With GA and GB, the release of one gate and the kick of the other came 10 to 20 ps apart and at
unequal speeds: gm moved 9 mV in 10 ps, and through MN's gate-drain capacitance that showed as
current through the gate.

**Fix.** No latch: GA and GB (PMOS, wells on gni) pull gm to gni while close is high, their gates
kicked down by VDD in turn every cycle (the kick nodes restored by a cross-coupled pair), so
nothing static has to be overpowered; while open the kicks stop and the setter NLS1 (slvt) only
holds gm at vf against leakage, with weak holders keeping the kick nodes at gni. GA and GB change
over on one chain tap and its complement, with matched pull-up and pull-down strengths, and CGV
(3 fF from gm to vf) steadies gm: Ron over the cycle 1.6 % (tt) and 2.8 % (ff_cold) in the Ron run.
fz follows gm, so the P half opens and closes with it.
