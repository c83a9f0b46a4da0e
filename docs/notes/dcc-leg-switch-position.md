# dcc: non-monotonic MSB step with the leg switch next to the split node

**Failure.** With each trim leg built as split-node -> switch -> resistor -> rail, the MSB carry
went backwards: 50.60 % at code 63 and 49.90 % at code 64 (ff_cold, 50 % in).

**Cause.** The switch's source sits on the resistor, which rises with the split node (up to about
0.25 V while x falls), so its Vgs and its on-resistance depend on the code and on the corner; the
MSB (largest current) lost the most.

**Fix.** Resistor next to the split node, switch next to the rail: the switch always sees the full
VDD on its gate and only tens of millivolts across it. Switch fins of bits 6..3 are 8/4/2/1 so that
Ron/R is the same in each leg.
