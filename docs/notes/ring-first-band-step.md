# Ring: a x1.5 first band step left N = 9 out of reach at ff_hot

**Seen.** The first resized ring (base 48 fins, legs 40/80/160) passed the band plan at tt,
ss_hot, ss_cold and ff_cold (`tools/sweep.py --ring`), but at ff_hot the search picked band 0
for N = 9 (2.25 GHz): band 0 counted 26 and band 1 counted 39 of 32 at the VDD/2 hold, and band
0 reached only 2.23 GHz at vc = 0.50 V. The same step left 25 mV of vc at ff_cold, and the
overlap of bands 0 and 1 was 16 % at ff_hot.

**Cause.** Binary legs on a base give frequencies near (base + code x leg) / C: the first step
is 1 + leg/base, x1.51 with b0 at 0.83 of the base, while a band spans only about x1.2 each way
from the hold at ff_hot (d ln f / d vreg near 3 /V at 0.42 V). The search keeps the nearer
count, so a target halfway between two bands' hold frequencies needs each band to reach it:
roughly a step of at most 2*1.2 - 1 = 1.4.

**Fix.** Base 56 fins, legs 28/64/128 (b0 half the base; b1 and b2 a little over binary):
steps x1.30 and x1.26 for the first two codes, about 2.7 : 1 over the code, and the tap
capacitor raised to 65 fF so that band 0 at the lower reach tap (ff_hot) and band 7 at the upper
one (ss_cold) keep about the same margin.
