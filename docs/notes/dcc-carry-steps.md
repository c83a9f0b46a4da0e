# dcc: carry steps 3 to 8 LSB too large

**Failure.** With exact binary resistor legs (rail-side switches, Ron/R equal in bits 6..3) the
carries 15->16, 31->32, 63->64 and 95->96 stepped by 0.35 to 0.8 % at tt, against an LSB of
0.1 %: monotonic, but well above the 0.3 % LSB limit.

**Cause.** An off leg's middle node (switch drain plus its 0.15 fF wire) floats behind the leg
resistor and is charged from the split node on every edge, so an off leg still conducts for the
first picoseconds of each edge; the effect does not scale with the leg's weight, which makes the
lower bits together stronger than binary.

**Fix.** Bits 6, 5, 4 and 3 are made 27, 25, 20 and 15 % weaker than binary (resistors 17.8k, 35k,
67.2k, 129k), tuned at tt and checked at ss_hot, where the carries measured 0.24 to 0.26 % with
bits 6..4 corrected (bit 3's carry, 0.50 % before its 15 %, was not measured again). The residual
spread of this correction over corners was not measured in full.
