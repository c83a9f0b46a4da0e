# bias: output current follows VDD

Not a failure but a property to carry into the loop: V = VDD/2 from an ideal divider, so every
output is (VDD/2)/(70k*rscale) and moves +-5 % over 0.665..0.735 V (benches/dev/bias_tb.sp,
tt: 4.73, 5.00, 5.26 uA on iref_cp). It has no temperature term of its own; the remaining
spread is the mirror's Vds error (the 60 nm stacks) and the OTA's systematic offset
(x = 0.343 V against 0.350 V at tt).
