# pfd: reset delay too near its limits

**Symptom.** With a delay chain of four minimum lvt inverters the time from the AND's output to
both flip-flops clear was 36 ps at tt, 46 ps at ss_cold and 30.6 ps at ff_hot (pfd_tb), just above
the 30 ps floor. Six lvt inverters gave 46 ps at tt, which by the same corner ratio (1.28) is about
59 ps at ss_cold, just under the 60 ps ceiling. The up/upb crossing also fell 2 to 2.5 ps early
(upb before up) at all three corners.

**Cause.** An lvt inverter of the chain is about 5 ps at tt; one pair more or less moves the delay
by a third of the window, and the corner spread (0.85 to 1.28 of tt) leaves little room either
way. The up path's first inverter (1+1 fins) drove the 2+2-fin driver more slowly than the
always-on transmission gate drove its copy.

**Fix.** Four inverters, in rvt (about 20 % slower each), to land near the window's middle; 2+2
fins in the first inverter of the up and dn paths (the skew became +1.6 ps, upb after up, matched
between the two sides within 0.1 ps). Figures after the fix are in the cell's header.
