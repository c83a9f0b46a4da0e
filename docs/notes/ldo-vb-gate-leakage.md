# ldo: gate leakage of the vb inputs set the filter resistor

Seen: with Vb filtered by 100 MOhm and 100 pF the law was 4 to 7 mV low at ss_hot and ff_hot at
every vc; vb read 7 to 9 mV below the divider's tap at the hot corners and 1 to 3 mV above it at
the cold ones (operating points).

Cause: the gate tunnelling of the kit (igcmod = 1) through the vb inputs (thousands of fins) is
10 to 90 pA, of either sign with the bias; it flows through the filter resistor. A 20 nm pmos_slvt
at Vgs -0.02 V and Vgd 0.25 V draws 36 fA a fin at ss_hot.

Fix: the filter resistor is 40 MOhm (the noise then needs 100 pF: ~1.3 nV/rtHz at vreg at 10 kHz,
ss_hot, falling as 1/f) and pair 2's vb devices stay at the P-mid twin size; vb now sits within
~2 mV of the tap.
