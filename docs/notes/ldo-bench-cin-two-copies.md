# ldo dev deck: the vc input capacitance counted two regulators

Cause: the copy of the regulator that feeds the ring load shared the vc source with the copy under
test, so the closed-loop input capacitance read at 100 MHz (5 to 9.5 fF) was that of two inputs.

Fix: the ring-load copy has its own vc source (and its own supply ramp and bias block for the
start-up test). One regulator input reads about half: 2.9 to 4.4 fF at tt (ldo dev deck).
