"""Junction areas (design review R15): every device line of the project carries them, by the
rule of mirquad.junction, and a line without them is caught."""
import glob
import os

import pytest

from mirquad import junction, kit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLISTS = sorted(glob.glob(os.path.join(ROOT, "cells", "*.sp")) +
                  glob.glob(os.path.join(ROOT, "benches", "**", "*.sp"), recursive=True))


def test_rule_has_its_known_values():
    # 3 fins: 3 * 27 nm * 34 nm = 2.754e-15 m^2; perimeter 2 * (81 + 34) nm = 230 nm
    d = junction.areas(3)
    assert d["asej"] == pytest.approx(2.754e-15, rel=1e-9)
    assert d["adej"] == d["asej"]
    assert d["psej"] == pytest.approx(2.30e-7, rel=1e-9)
    assert junction.areas(6)["asej"] == pytest.approx(2 * d["asej"])


@pytest.mark.parametrize("bad", [0, -1, 2.5, "3"])
def test_rule_refuses_a_bad_fin_count(bad):
    with pytest.raises(ValueError):
        junction.areas(bad)


def test_every_device_line_carries_the_rule():
    assert NETLISTS, "no netlists found"
    bad = []
    n = 0
    for p in NETLISTS:
        with open(p) as f:
            lines = f.readlines()
        for i, line in junction.device_lines(lines):
            n += 1
            why = junction.check(line)
            if why:
                bad.append(f"{os.path.relpath(p, ROOT)}:{i + 1}: {why}")
    assert n > 500, f"only {n} device lines found"
    assert not bad, "\n".join(bad[:20])


LINE = "N1 d g s b nmos_slvt l=20n nfin=4 $ a comment\n"


def test_a_line_without_areas_fails_and_apply_mends_it():
    assert junction.check(LINE) == "no asej"
    fixed = junction.apply(LINE)
    assert junction.check(fixed) is None
    assert fixed.endswith("$ a comment\n")
    assert junction.apply(fixed) == fixed


@pytest.mark.parametrize("line,why", [
    ("N1 d g s b nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07\n", "no pdej"),
    ("N1 d g s b nmos_slvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=2.84e-07 "
     "pdej=2.84e-07\n", "asej="),
    ("N1 d g s b nmos_slvt l=20n asej=1 adej=1 psej=1 pdej=1\n", "no nfin"),
    ("N1 d g s b nmos_slvt l=20n nfin=x asej=1 adej=1 psej=1 pdej=1\n", "whole number"),
    ("N1 d g s b nmos_slvt l=20n nfin=4 asej=abc adej=3.672e-15 psej=2.84e-07 "
     "pdej=2.84e-07\n", "not a number"),
])
def test_wrong_or_garbled_areas_fail(line, why):
    assert why in (junction.check(line) or "")


def test_control_lines_are_not_devices():
    lines = ["deck\n", "N1 d g s b nmos_slvt l=20n nfin=2\n", ".control\n",
             "noise v(out) vin dec 10 1k 1g\n", ".endc\n", "Nx a b c d pmos_lvt l=20n nfin=1\n"]
    assert [i for i, _ in junction.device_lines(lines)] == [1, 5]
    fixed = junction.apply_all(lines)
    assert fixed[3] == lines[3]
    assert junction.check(fixed[1]) is None and junction.check(fixed[5]) is None


def test_areas_in_a_comment_do_not_count():
    line = "N1 d g s b nmos_slvt l=20n nfin=4 $ asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07\n"
    assert junction.check(line) == "no asej"


def test_kit_cells_copied_for_benches_carry_the_rule():
    text = kit.extract(["INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"])
    devs = [x for x in text.splitlines() if junction.DEVICE.match(x)]
    assert devs
    assert all(junction.check(x) is None for x in devs)
