# ring: band legs on shared switched rails leak when off

- Failure (found on paper, before the first run): the first plan put every band leg of one bit on
  two shared rails, one NMOS switch to vss and one PMOS switch to vreg for all eight taps. With the
  bit off, the rails float but stay tied through the legs that are on to the taps that sit high (or
  low). A rail then holds about vreg and the off legs still pull their taps up from it: an off band
  keeps most of its drive and the band code loses its meaning.
- Cause: a floating rail shared by several outputs is charged by the outputs themselves.
- Fix: each tap has its own leg switches for each bit; the main leg and the latch leg of one tap and
  one bit share that tap's pair of switches, so a floating leg node only ever touches one tap.
