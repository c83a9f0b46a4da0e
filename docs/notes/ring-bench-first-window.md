# Tuning runs: the first level's reading leans on the start-up

**Seen.** The loop bench's tuning run of band 4 at VDD/2 (tt) read 3.154 GHz when the first
level was measured from 10.5 to 12 ns, and 3.089 GHz when its window was widened to 16.9 to
31.5 ns. The open-loop runs of the whole deck put 3.0 GHz in band 4 at 0.3454 V, which is
about 3.10 GHz at 0.35 V.

**Cause.** The bias block's current reaches 90 % only 18 ns after the supply ramp at tt (33 ns
at ss_hot), and the regulator overshoots by about 20 mV on its way up while starved: a window
that opens before both have settled reads the frequency of a moving supply, early windows high,
wide ones low.

**Fix (partial).** The first level is held 25 ns longer than the others, and levels rise by
50 mV at most so that each later window sees a settled regulator. The first level's window
still starts at 16.9 ns so that the slowest ring (0.2 GHz at 0.20 V, ss_cold) shows two
periods; its reading carries up to about 2 % of start-up error. It feeds only range_low's
figure (limit 2.0 GHz, figures 0.2 to 1.1 GHz), the ring's lowest frequency, and the loop
bench's band choice at VDD/2, whose lock voltage the open-loop runs of the whole deck then find
exactly. The clean fix is a faster bias start-up, or a first level held until the bias block's
current is settled at every corner.

**Now.** One start-up serves every band: the first window opens 55 ns after the supply ramp,
when the regulator of that time is within about 0.6 mV of its value (about 0.4 % of frequency;
the note on the ring bench's CI time).
