# cp: dump node offset from channel-length modulation in A1's mirrors

Cause: A1 is a current-mirror OTA (B = 8). Its single-device output pair sees Vds = vdd - dump
and dump, against diode Vds on the input side; the mirrors' error needs an input offset of
(ratio error)/(gm/ID), -12 mV at out = 0.5 V (tt) and -17 mV (ff_hot).
Fix: every mirror device in A1 is a stack of two (40 nm) and the inputs are 32 fins in weak
inversion. Measured idle (up = dn = 0) dump - out: within +-7 mV from 0.20 to 0.50 V at tt,
ss_cold, ff_hot, but -19 to -26 mV at out = 0.50 V at ss_hot (first P-fin version), where
the output PMOS stack runs out of Vds.
