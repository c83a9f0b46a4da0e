# ldo: one input pair cannot take vc from 0.20 to 0.50 V

Cause: at VDD 0.665 V an NMOS slvt pair needs vc >= Vgs + Vds(tail) = 0.17..0.24 + 0.08 V, so
it stops near vc 0.3 V (ss_cold); a PMOS slvt pair needs vc <= VDD - |Vgs| - Vds(tail), about
0.35 V. Neither covers the window alone (gmid table, tt, and the device sweep at ss_cold/ss_hot).
The option Vreg = alpha*vc + (1-alpha)*Vb does not help: the vc input itself still spans the window.

Fix: complementary n and p pairs share one 40 uA tail through a current switch (a PMOS at
VDD/2 from a resistor divider): below VDD/2 the p pair has the current, above it the n pair. All
input devices run at 0.2 uA/fin (weak inversion), so the summed transconductance is nearly constant.
The four drain currents are summed in two stacked mirrors (1:4). alpha = 1 is kept.
Measured (ldo dev deck): static error within -4.6 to +6.6 mV over vc 0.20..0.50 V, 0.1 and 1 mA,
at all five corners.
