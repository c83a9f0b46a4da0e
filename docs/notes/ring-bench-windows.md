# Ring bench: no frequency at the bottom of the window

**Seen.** The first tuning run of the ring group (tt, band 0) read no frequency at vc 0.20 and
0.217 V and, in band 1, none up to 0.25 V; a level of vc = 0 put at the end read 3.85 GHz.

**Cause.** Each level was held 3 ns and measured over its second half: at 0.20 V the ring runs
at 0.4 to 0.8 GHz, so the window held fewer than two rising edges. The regulator also started
only about 5 ns after the supply ramp (the bias block's start-up) and slewed at about 0.1 V/ns,
so the first level was not settled; and with vc stepped down to 0 the regulator's output can
only fall as fast as its load discharges the 30 pF decoupling capacitor (tens of ns).

**Fix.** The first level is held 6 ns longer; levels below 0.235 V are held 8 ns and below
0.305 V 4 ns, each measured over the last 60 % of its hold; levels only rise. The ring's lowest
frequency (R9) is read at vc = 0.20 V, the lowest level: below the window the ring slows to a
stop at vc = 0, where the divider sees no edge at all.

**Now.** The bench runs every band in one start-up and takes each frequency from the merged
edges of the four quadrature outputs, in windows of one period of the point's floor (the note on
the ring bench's CI time); with the regulator's vreg = 0.5 vc + 0.325 VDD the ring no longer
slows below 0.5 GHz inside the window.
