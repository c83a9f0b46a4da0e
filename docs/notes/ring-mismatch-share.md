# Ring: the ring, not the buffers, led the quadrature spread

**Seen.** The first resized ring (base 24 fins, legs 20/40/80, 0.47 mW at 3.0 GHz at tt) with the
80-fin buffers: four seeds at tt (mirquad.mismatch, band 3, vreg 0.394 V) spread 0.74 degree rms
an adjacent pair with mismatch on the ring and the buffers, and 0.66 degree with mismatch on the
ring alone. Per-device sensitivities of the ring (scratch runs: +10 mV on each conducting device
of tap a0, all eight phases read, the pattern turned round the eight taps) summed to 0.90 degree,
the base inverter and the largest conducting leg leading (0.3 to 0.4 degree each).

**Cause.** A tap's phase moves with the current of the devices that drive it: dt / t = gm/I *
dVt, with gm/I near 6 /V at vreg 0.40 V and sigma(dVt) = 30 mV / sqrt(nfin). For a given
circuit the spread goes as 1 / sqrt(fins), that is as 1 / sqrt(power) at a given frequency.

**Fix.** The ring was doubled in fins and tap capacitance (base 56, legs 28/64/128, 0.96 mW at
3.0 GHz at tt): four seeds of the ring and the buffers spread 0.64 degree rms an adjacent pair,
worst 1.25 degrees. Four seeds give 12 independent pairs, so that figure is known to about
+-20 %; the 16-seed run of the quadrature bench at every corner decides it.
