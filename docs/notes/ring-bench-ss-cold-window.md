# Ring bench: a zero at vc = 0.25 V at ss_cold

**Seen.** In the signoff run of CI (clean clone), the ring bench at ss_cold printed
`monotonic = 0` and `started = 0`: bands 0, 2, 3 and 4 read 0 GHz at vc = 0.25 V, while every
other level and corner read a frequency.

**Cause.** Levels from 0.235 to 0.305 V were held 4 ns and measured over the last 2.4 ns. At
ss_cold the ring runs at 0.59 GHz at 0.25 V in band 0 (1.7 ns a period): depending on the
phase, the window held one rising edge, and one edge gives no frequency. An earlier check of
band 0 at ss_cold happened to see two.

**Fix.** Those levels are held 8 ns, so the window (4.8 ns) holds at least 2.8 periods of the
slowest ring there; the levels below 0.235 V were already held 18 ns for the 0.2 GHz ring. The
rule is now that every window spans at least 2.5 periods of the slowest band at the slowest
corner, which the tests of the staircase do not yet check.

**Now.** Each window lasts one period of its point's floor (the band's own frequency at the level
before, or the fastest lower band's) and the frequency comes from the merged edges of the four
quadrature outputs, which need 3/4 of a period; a window that still holds under three edges
reads 0 and the bench says so on stderr (the note on the ring bench's CI time).
