"""Tests of the pump-current table rule (mirquad.cptable)."""
import math

from mirquad import cptable


def test_code_for_known_gain():
    # Icp = 2 pi N fc / (R2 Kvco): 40 uA at Kvco = 2 pi 12 5.5e6 / (1712 * 40e-6)
    k = 2 * math.pi * 12 * 5.5e6 / (1712 * 40e-6)
    assert cptable.code_for(k) == 8
    assert cptable.code_for(2 * k) == 4      # half the current for twice the gain
    assert cptable.code_for(k / 1.5) == 12


def test_code_for_keeps_to_the_table_range():
    assert cptable.code_for(1e12) == 4
    assert cptable.code_for(1e8) == 15


def test_table_covers_every_band_within_range():
    assert sorted(cptable.TABLE) == list(range(8))
    assert all(4 <= c <= 15 for c in cptable.TABLE.values())


def test_table_follows_the_rule_at_the_picked_bands():
    # the Kvco (GHz/V) of the band each corner picks, typed in from the ring's band-plan tables
    for band, kv in ((3, 6.48e9), (6, 5.99e9), (7, 8.48e9)):
        assert cptable.TABLE[band] == cptable.code_for(kv)
    assert cptable.TABLE[1] == cptable.code_for(math.sqrt(5.72e9 * 4.23e9))
