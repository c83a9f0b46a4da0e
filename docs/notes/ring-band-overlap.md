# Ring: 20 to 40 % band overlap is out of reach with alpha = 0.5

**Seen.** With the regulator's law vreg = 0.5*vc + 0.325*VDD, the resized ring's bands span
about 2.0 : 1 each over the vc window (0.20 to 0.50 V) at tt, and adjacent bands overlap by 43 to
90 % of a band's span over the five corners (`tables/ring_*.tsv`), against an aim of 20 to 40 %.

**Cause.** The window moves vreg by 0.15 V and the ring's d ln f / d vreg is about 4.5 /V near
0.40 V (an inverter ring supplied from vreg, slvt: the FO4 table gives 4.1 /V), so a band spans
r = exp(0.15 * 4.5) = 2.0. With band steps s, the overlap is (r - s) / (r - 1); 40 % at r = 2.0
needs s = 1.6 a band, 27 : 1 over the eight bands, where the corners need about 2.7 : 1. A
binary-weighted leg code also gives unequal steps (base + code x leg): x1.30 from band 0 to 1 down
to x1.06 from 6 to 7, and the largest step is bounded by the search's reach (the note on the first
band step).

**Fix / state.** The ring keeps about 2.7 : 1 over the code, which leaves the range rows 13 % or
more of margin at every corner; the overlap row (>= 15 %) is met with room. The aim would need a
band span near 1.25 : 1, that is alpha near 0.15 at this ring's gain (Kvco from vc about
2 GHz/V), or a ring whose frequency hardly moves with its supply; neither is in this cell.
