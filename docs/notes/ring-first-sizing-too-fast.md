# ring: first sizing ran too fast, with too wide a band step

- Failure: base inverters of 2 fins, latch 1 fin, band legs 1/2/4 fins, no added tap load. At tt,
  vreg 0.35 V, the ring ran 2.62 GHz in band 1 and 4.03 GHz in band 3 (dev deck with the eight
  buffers): 3.0 GHz fell in band 1 or 2, not in the middle, and one band step was about 20 %.
- Cause: the 1.0 fF tap wire and the buffer inputs were a smaller load than the FO4 estimate gave,
  and binary legs on a 2-fin base make the band range (base + 7 legs)/base about 3:1.
- Fix: base 6 fins and latch 3 fins (legs stay 1/2/4, latch legs 1/1/2), so the range over the
  band code is near 2:1; a 5 fF tap capacitor (scaled by cscale) sets the stage delay so that
  3.0 GHz falls at vreg about 0.35 V in band 3 or 4.
