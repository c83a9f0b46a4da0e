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
# band: code. Kvco at 3.0 GHz of each band at tt, GHz/V, from the ring's development sweep
# (ring with its eight buffers, vreg from a source; the ring cell's header): 13.0, 14.6, 16.2,
# 16.8, 19.0, 19.4, 20.6, 21.2, giving 37, 33, 30, 29, 25, 25, 24, 23 uA.
TABLE = {0: 7, 1: 7, 2: 6, 3: 6, 4: 5, 5: 5, 6: 5, 7: 5}


def code_for(kvco_hz_per_v, n=N, fc=FC, r2=R2):
    """The DAC code nearest the current that puts the crossover at fc, kept within 4..15."""
    icp = 2 * math.pi * n * fc / (r2 * kvco_hz_per_v)
    return max(4, min(15, round(icp / LSB)))
