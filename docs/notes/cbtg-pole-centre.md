# cbtg: the third pole low at ss_hot

**Seen.** With MN 6 slvt fins and MP 2 (660 ohm at tt) the pole of R3 with C3, the regulator's
input and the wires sat at 106.6 to 108.2 MHz at ss_hot and 217 to 224 MHz at ff_cold over the
window (benches/cbtg.py): 7 % above the row at the slow end, 11 % under it at the fast end.

**Cause.** C3 moves with cscale and R3 with the corner, together 2.1 : 1 from ss_hot to ff_cold,
inside the row's 2.5 : 1; the PMOS share widens it (slvt PMOS Ron spreads 1.92 : 1 over these
corners against 1.65 : 1 for NMOS, own op sweep), and the size put the middle of the two corners at
154 MHz against the row's geometric middle, 158 MHz.

**Fix.** MN 7 fins and MP 1 (about 640 ohm at tt): 111 to 113 MHz at ss_hot and 224 to 230 MHz at
ff_cold, 11 % and 8 % inside the rows. The P half stays, at one fin: the architecture keeps the
gate complementary (the design review, R4), and the P half still conducts at every instant.
