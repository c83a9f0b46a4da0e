"""The charge pump's band -> current table, a constant of the design (architecture, Loop plan).

Icp = 2*pi*N*fc / (R2*Kvco) with N = 12, fc = 5.5 MHz and R2 = 1712 ohm (cells/lf.sp), from the
oscillator's gain from vc at 3.0 GHz, Kvco = alpha * d f / d vreg with the regulator's alpha =
0.5, read off the ring's band-plan tables (tables/ring_<corner>.tsv, made by tools/sweep.py
--ring: the ring and its buffers with vreg from a source, schematic). The DAC has a 5 uA LSB and
the table keeps to codes 4 to 15 (20 to 75 uA). The controller holds the same table.
"""
import math

R2 = 1712.0
FC = 5.5e6
N = 12
LSB = 5e-6
# band: code. The band each corner picks for N = 12 takes the Kvco measured there at 3.0 GHz:
# band 3 at tt, 6.48 GHz/V -> 37.4 uA, code 7; band 6 at ss_hot, 5.99 -> 40.4 uA, code 8; band 7
# at ss_cold, 8.48 -> 28.6 uA, code 6; band 1 at ff_cold 5.72 and at ff_hot 4.23 -> 42.3 and
# 57.3 uA, their geometric mean 49.2 uA, code 10. The others take tt's Kvco at 3.0 GHz: 5.33, 7.75
# and 8.40 GHz/V for bands 2, 4, 5 -> codes 9, 6, 6; band 0 never reaches 3.0 GHz in the window
# and takes band 1's code.
TABLE = {0: 10, 1: 10, 2: 9, 3: 7, 4: 6, 5: 6, 6: 8, 7: 6}


def code_for(kvco_hz_per_v, n=N, fc=FC, r2=R2):
    """The DAC code nearest the current that puts the crossover at fc, kept within 4..15."""
    icp = 2 * math.pi * n * fc / (r2 * kvco_hz_per_v)
    return max(4, min(15, round(icp / LSB)))
