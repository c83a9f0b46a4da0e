# Ring: the first ring ran 20 % slower than its header's tables

**Seen.** Before the resizing, the ring group (ring, eight buffers, their loads; vreg from an
ideal source) at ss_hot ran 2.41 GHz in band 4 at vreg 0.39 V, where the first ring's header put
3.0 GHz; at tt band 4 ran 2.45 GHz at 0.35 V against the table's 3.08 GHz. 3.0 GHz at ss_hot was
in band 7 at vreg 0.428 V (`tools/sweep.py --ring`, bands 4 and 7), and that is where the
"before" jitter term was estimated.

**Cause.** The tables in the header were made before every device carried its junction areas
(the design review, R15); the leg switches and reset devices put several fF of junction
sidewall on each tap. That is the likeliest cause; a run of the first ring without the junction
areas, which would confirm it, was not made.

**Fix.** The ring's tuning tables are now generated files, `tables/ring_<corner>.tsv`, made by
`tools/sweep.py --ring` from the cell as it stands, and the header quotes them.
