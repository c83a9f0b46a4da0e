# dcc: trim gain spread too wide with transistor-limited edges

**Failure.** The first split inverter limited its edges with switched transistor footers and
headers (always-on 12 fins plus binary legs down to a stack of eight 1-fin devices) into an ideal
capacitor at the split node. At code 0..127 and 50 % in, the trim slope in mid-range was
0.136 %/code at ff_cold and 0.27 %/code at tt; at ss_hot the split node no longer reached the rails
and the output stopped toggling at code 127. With the ff_cold range at +-8 %, the ss_hot LSB would
have been about 0.4 %.

**Cause.** The duty shift goes as C/I. Drive current spreads about 2:1 from ff_cold to ss_hot
(1-fin saturation currents at Vds 0.35 V: rvt 44.9/21.5 uA, slvt 55.8/30.1 uA), the ideal capacitor
adds cscale 1.1/0.9, and the input device's source degeneration adds more at the low overdrive of
ss_hot.

**Fix.** Edges are set by ideal resistors (a 6 kOhm always-on path plus binary resistor legs, with
slvt switches in triode) into the 14.5 fF capacitor, so the trim gain follows rscale*cscale
(1.32/0.72) rather than transistor current. Mid-range slope measured 0.10 %/code at ff_cold and
0.2 to 0.24 %/code at ss_hot (scratch sweeps, 50 % in).
