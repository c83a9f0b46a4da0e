# ldo: the alpha = 1/2 law failed at the window ends (two weak-inversion pairs)

Seen: the law vreg = (vc + vb)/2 was first built from two NMOS pairs in weak inversion, pair 1
(vc | vreg) and pair 2 (vb | vreg), twins so their currents cancel only on the law. At vc = 0.20 V
the law was 5 to 10 mV off and the slope between 0.15 and 0.20 V fell to 0.07 to 0.3 (ldo dev
runs, all corners). A complementary version with one shared N/P split still missed by 6 to 14 mV
at ff_cold and ff_hot.

Cause: the pairs see (vc - vb)/2, up to 0.15 V, while a weak-inversion pair is linear over about
+-2 nUT (+-0.06 V). Both pairs saturate at the ends, and the law then rests on the two tail
currents being equal. The NMOS vc device is off below ~0.25 V and its tail is squeezed (0.09 V at
ss_cold); the P tails of pair 1 and pair 2 sit at different drain voltages and differ by 2 to 7 %.

Fix: three input sets, each a pair of twin pairs, share one current split driven by vc (two
weak-inversion switch pairs at 0.40 VDD and 0.62 VDD): P-low (rvt against slvt) centred near
vc = 0.2 V, P-mid (lvt against slvt, 1.5:1 fins) centred at vc = VDD/2, N centred at vc = vb. A set
carries current only near its own centre, so no set is deep in saturation while it counts.
