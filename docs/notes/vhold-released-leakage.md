# vhold: released switches leaked 4 nA out of vc and 112 nA out of vf at ff_hot

**Seen.** First `vhold_tb` run at ff_hot, hold = 0, vf = vc = 0.15 to 0.55 V: 2.8 to 4.1 nA
out of vc (limit 1 nA) and 46 to 112 nA out of vf, more than the pump's whole 50 nA budget.
At tt the same switches leaked 0.06 nA and 1.7 nA.

**Cause.** The switches sit at the rail ends of the divider legs. Released, the leg's resistor
carries no current, so the switch next to the filter node sees Vds = V (NMOS) or VDD - V (PMOS)
at Vgs = 0. rvt leaks about 0.33 nA a fin there at ff_hot, 105 C (own op sweep), and a plain
stack of two cuts little on these cards. The vf switches had 40 and 56 fins each.

**Fix.** Every switch is a stack of two whose middle node is clamped while released: to vdd in
an NMOS stack, to vss in a PMOS stack (one 1-fin rvt device each, on when the hold voltage is
not selected). The device next to vf or vc then has Vgs = -V or Vsg = V - VDD, and its
subthreshold current falls by exp(-V/(n vT)). Fins doubled to keep the on-resistance. After the
fix, ff_hot: at most 0.24 nA into or out of vc and 2.4 nA on vf over 0.15 to 0.55 V. The price
is about 0.7 uA from vdd at ff_hot through the rail-side devices while released.
