# Regulator: output noise above the 3 nV/rtHz target

**Seen.** The rebuilt regulator (alpha = 0.5, matched pairs, Vb = 0.65 VDD filtered) gives
3.2 to 3.8 nV/rtHz white at vreg and 5.3 nV/rtHz at 10 kHz at ss_hot (`.noise`,
`mirquad.ldonoise`, schematic, loaded by the ring's current), against the review's target of
3 nV/rtHz (R12). Its share of the jitter estimate at ss_hot is 1.5 to 2.1 ps against a design
budget of 1.5 ps.

**Cause.** The output noise is the regulator's own devices' noise referred to vreg; alpha = 0.5
halves the gain from vc, but both matched pairs of the alpha divider add their noise, and at
105 C their gm falls. The split of the total by device has not been read out yet.

**Fix so far.** None beyond the rebuild: the total jitter estimate at ss_hot (the model bench)
is within the 5 ps limit with the regulator as it is. A larger pair current or wider pairs
would meet 3 nV/rtHz at more power (about 0.3 mW more); left for a later pass if the jitter
margin is needed.
