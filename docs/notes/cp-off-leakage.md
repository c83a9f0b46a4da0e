# cp: leakage into out with en low

Cause: with en low the sources were off but the switches still followed up/dn. With up = 1
the off slvt UP stacks (90 fins) leaked through the on switch: 614 nA into out at ff_hot,
-448 nA with dn = 1 (benches/dev/cp_tb.sp).
Fix: each switch gate now comes through one gate that also takes en (NAND for the PMOS
switches, NOR for the NMOS ones), so en low opens all four switches and the four paths keep
one gate delay each; switches changed from slvt to lvt (1/6 of the off current for 1.25x the
on resistance, gmid tables at ff 105 C). Leakage is now independent of up/dn: 43 to 77 nA (57 to 99 nA after the P unit went to 6 fins)
at ff_hot and 46 to 66 nA at ss_hot over out 0.5..0.2 V, still above 50 nA at the low end
(open). It flows through the off lvt UP switches whose source nodes float to vdd; next step:
rvt switches for the out side only, or keep A1 running with en low and close the dump
switches so the floating nodes sit at out.
