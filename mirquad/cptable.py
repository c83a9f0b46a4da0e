"""The charge pump's band -> current table, a constant of the design (architecture, Loop plan).

Icp = 2*pi*N*fc / (R2*Kvco) with N = 12, fc = 5.5 MHz and R2 = 856 ohm, from the Kvco that the
ring bench measures at 3.0 GHz on each band at tt (benches/ring.py, schematic). The DAC has a
5 uA LSB and the table keeps to codes 4 to 15 (20 to 75 uA). The controller holds the same table.
"""
import math

R2 = 856.0
FC = 5.5e6
N = 12
LSB = 5e-6
# band: code. Bands that a corner selects for N = 12 take the Kvco that the ring bench measured
# there at 3.0 GHz (schematic): band 4 at tt, 19.1 GHz/V -> 25 uA; band 7 at ss_hot 14.1 and at
# ss_cold 18.5 GHz/V -> 34 and 26 uA, 30 uA between them; band 0 at ff_hot 15.6 and at ff_cold
# 20.1 GHz/V -> 31 and 24 uA, 28 uA between them. The others take the Kvco of the ring's
# development sweep at tt (ring with its buffers, vreg from a source): 14.6, 16.2, 16.8, 19.4
# and 20.6 GHz/V for bands 1, 2, 3, 5, 6 -> 33, 30, 29, 25, 24 uA.
TABLE = {0: 6, 1: 7, 2: 6, 3: 6, 4: 5, 5: 5, 6: 5, 7: 6}


def code_for(kvco_hz_per_v, n=N, fc=FC, r2=R2):
    """The DAC code nearest the current that puts the crossover at fc, kept within 4..15."""
    icp = 2 * math.pi * n * fc / (r2 * kvco_hz_per_v)
    return max(4, min(15, round(icp / LSB)))
