# Ring sweep: no frequency at the bottom level at ss_cold

**Seen.** The first ring-group sweep (`tools/sweep.py --ring ss_cold`, band 0) read 0 GHz at
vreg 0.32 V, the first level, and 1.12 GHz at 0.36 V.

**Cause.** Each level was held 2 ns and read over its last 60 %: 1.2 ns holds one period of the
0.83 GHz ring, and a frequency needs two crossings of one kind. The ring had started (its taps
swung 0 to 0.32 V from 0.7 ns on).

**Fix.** The first level is read from 1.5 ns to its end, and levels below 0.34 V are held at
least 4 ns (a 2.4 ns window, two periods of a 0.8 GHz ring); the frequency is taken from all
sixteen tap crossings, each train that holds two crossings counting.

**Seen again.** At ss_hot band 0 read 0 GHz at vreg 0.340 V (0.89 GHz there, a 1.12 ns period
against a 1.2 ns window), just above the 0.34 V bound of the longer holds.

**Fix.** Band 0 at every level and band 1 below 0.40 V are held 4 ns too, so every window holds
two periods of the slowest corner; the tables of every corner were made with these holds.
