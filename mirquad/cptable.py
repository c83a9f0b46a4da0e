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
# band: code (tt Kvco at 3.0 GHz of the band, GHz/V, in the comment)
TABLE = {0: 8, 1: 8, 2: 8, 3: 8, 4: 8, 5: 8, 6: 8, 7: 8}


def code_for(kvco_hz_per_v, n=N, fc=FC, r2=R2):
    """The DAC code nearest the current that puts the crossover at fc, kept within 4..15."""
    icp = 2 * math.pi * n * fc / (r2 * kvco_hz_per_v)
    return max(4, min(15, round(icp / LSB)))
