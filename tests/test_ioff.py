"""mirquad.ioff, the IP's off current (R23): the top level's pins driven by name (a pin it does
not know fails with its name), the controller's IDLE codes on the control bits, and the figure
from a run's supply currents on waveforms with a known answer (the sum of the supplies, the
sign, the window of whole reference periods, a factor of 2), with an unsettled run, a risen
vreg and missing or garbled input failing."""
import numpy as np
import pytest

from mirquad import cptable, fit, ioff
from mirquad.ioff import IoffError

T = ioff.T_REF
PORTS = ("refclk en gate_en band0 band1 band2 icp0 icp1 icp2 icp3 nsel0 nsel1 nsel2 hold hsel0 "
         "hsel1 close cp_en ring_rst trim0 trim1 trim2 trim3 trim4 trim5 trim6 dcd_clk dcd_chop "
         "ph0 ph90 ph180 ph270 ck_wr div_clk dcd_out vdd vss").split()


# ---- the deck's pins

def xdut(lines):
    line = [ln for ln in lines if ln.startswith("Xdut ")]
    assert len(line) == 1
    return line[0].split()[1:]


def test_instance_follows_the_ports_by_name():
    lines = ioff.deck_lines(PORTS)
    nets = xdut(lines)
    assert nets[-1] == "mirquad" and len(nets) == len(PORTS) + 1
    assert nets[PORTS.index("vss")] == "0"
    assert nets[PORTS.index("gate_en")] == "gate_en"
    # the same pins in another order: each net still goes to its own pin
    shuffled = PORTS[::-1]
    nets2 = xdut(ioff.deck_lines(shuffled))
    assert nets2[shuffled.index("vss")] == "0" and nets2[shuffled.index("refclk")] == "refclk"


def level_of(lines, pin):
    src = [ln for ln in lines if ln.startswith(f"Vc_{pin} ")]
    assert len(src) == 1, pin
    return 1 if "{vdd}" in src[0] else 0


def test_idle_levels_on_the_control_bits():
    lines = ioff.deck_lines(PORTS)
    for pin in ("en", "gate_en", "hold", "close", "cp_en", "ring_rst", "dcd_clk", "dcd_chop",
                "hsel0", "hsel1", "band0", "band1", "band2"):
        assert level_of(lines, pin) == 0, pin
    icp = sum(level_of(lines, f"icp{k}") << k for k in range(4))
    assert icp == cptable.TABLE[0]
    assert [level_of(lines, f"nsel{k}") for k in range(3)] == [0, 0, 1]       # N = 12
    assert [level_of(lines, f"trim{k}") for k in range(7)] == [0] * 6 + [1]   # 64
    assert ioff.control_level("icp1") == (cptable.TABLE[0] >> 1) & 1
    assert ioff.control_level("ph0") is None


def test_each_supply_pin_has_its_own_source():
    ports = PORTS + ["vdd_io"]
    lines = ioff.deck_lines(ports)
    assert "Vvdd vdd 0 dc {vdd}" in lines and "Vvdd_io vdd_io 0 dc {vdd}" in lines
    assert ioff.supplies(ports) == ["vdd", "vdd_io"]


@pytest.mark.parametrize("pin", ["ibias", "en2", "trim7", "band3"])
def test_an_unknown_pin_fails_with_its_name(pin):
    with pytest.raises(IoffError, match=pin):
        ioff.deck_lines(PORTS[:-2] + [pin] + PORTS[-2:])


@pytest.mark.parametrize("drop", ["vdd", "vss", "refclk", "ck_wr"])
def test_a_missing_pin_fails(drop):
    with pytest.raises(IoffError):
        ioff.deck_lines([p for p in PORTS if p != drop])


def test_a_pin_listed_twice_fails():
    with pytest.raises(IoffError):
        ioff.deck_lines(PORTS + ["en"])


def test_the_deck_of_the_top_level_as_it_stands():
    ports = fit.cell("mirquad")["ports"]
    d = ioff.deck("tt", ports=ports)
    line = [ln for ln in d.splitlines() if ln.startswith("Xdut ")][0].split()
    assert line[-1] == "mirquad" and len(line) == len(ports) + 2
    assert "uic" in d and "write ioff.raw" in d and "MIRQUAD_DECK_DONE" in d


# ---- the figure

def run(levels, n=ioff.RUN_PERIODS, dt=10e-12, vreg=0.0, supplies=("vdd",)):
    """A run's data: time from 0 to the deck's stop; i(v<supply>) = -levels(t) (ngspice's sign:
    into the source's + terminal), split evenly over the supplies."""
    t = np.arange(0.0, ioff.REF_DELAY + n * T + dt / 2, dt)
    i = np.asarray([levels(x) for x in t], dtype=float)
    d = {"time": t, "v(xdut.vreg)": np.full_like(t, vreg)}
    for s in supplies:
        d[f"i(v{s})"] = -i / len(supplies)
    return d


def window_start():
    return ioff.REF_DELAY + (ioff.RUN_PERIODS - ioff.AVG_PERIODS) * T


def test_known_current_and_its_sign():
    f = ioff.figures(run(lambda x: 5e-6), ["vdd"])
    assert f["ioff_ua"] == pytest.approx(5.0, rel=1e-6)
    # a current into the supply reads negative: the sign is not thrown away
    d = run(lambda x: 5e-6)
    d["i(vvdd)"] = -d["i(vvdd)"]
    assert ioff.figures(d, ["vdd"])["ioff_ua"] == pytest.approx(-5.0, rel=1e-6)


def test_a_pulse_each_period_is_averaged_over_whole_periods():
    # 2 uA static plus 40 uA for the first 10 % of each reference period: 6 uA
    def lv(x):
        ph = ((x - ioff.REF_DELAY) / T) % 1.0
        return 2e-6 + (40e-6 if ph < 0.1 else 0.0)
    f = ioff.figures(run(lv, dt=2e-12), ["vdd"])
    assert f["ioff_ua"] == pytest.approx(6.0, rel=2e-3)
    assert f["ioff_first_ua"] == pytest.approx(f["ioff_second_ua"], rel=1e-3)


def test_the_supplies_add_up():
    one = ioff.figures(run(lambda x: 3e-6), ["vdd"])["ioff_ua"]
    two = ioff.figures(run(lambda x: 3e-6, supplies=("vdd", "vdd_io")), ["vdd", "vdd_io"])
    assert two["ioff_ua"] == pytest.approx(one, rel=1e-6)
    # leaving one supply out halves it: a factor of 2 is seen
    half = ioff.figures(run(lambda x: 3e-6, supplies=("vdd", "vdd_io")), ["vdd"])
    assert half["ioff_ua"] == pytest.approx(one / 2, rel=1e-6)


def test_only_the_window_counts():
    t0 = window_start()
    f = ioff.figures(run(lambda x: 100e-6 if x < t0 - 1e-9 else 4e-6), ["vdd"])
    assert f["ioff_ua"] == pytest.approx(4.0, rel=1e-3)
    assert f["ioff_window_ns"] == pytest.approx(ioff.AVG_PERIODS * T * 1e9)


@pytest.mark.parametrize("first, second", [(4e-6, 6e-6), (6e-6, 4e-6)])
def test_an_unsettled_run_fails_in_both_orders(first, second):
    mid = window_start() + ioff.AVG_PERIODS // 2 * T
    with pytest.raises(IoffError, match="settled"):
        ioff.figures(run(lambda x: first if x < mid else second), ["vdd"])


def test_a_small_difference_within_the_tolerance_passes():
    mid = window_start() + ioff.AVG_PERIODS // 2 * T
    f = ioff.figures(run(lambda x: 4.0e-6 if x < mid else 4.1e-6), ["vdd"])
    assert f["ioff_ua"] == pytest.approx(4.05, rel=1e-3)


def test_a_risen_vreg_fails():
    with pytest.raises(IoffError, match="vreg"):
        ioff.figures(run(lambda x: 4e-6, vreg=0.3), ["vdd"])


def test_missing_or_garbled_input_fails():
    d = run(lambda x: 4e-6)
    with pytest.raises(IoffError):
        ioff.figures({k: v for k, v in d.items() if k != "i(vvdd)"}, ["vdd"])
    with pytest.raises(IoffError):
        ioff.figures({k: v for k, v in d.items() if k != "v(xdut.vreg)"}, ["vdd"])
    with pytest.raises(IoffError):
        ioff.figures(d, [])
    bad = dict(d)
    bad["i(vvdd)"] = d["i(vvdd)"].copy()
    bad["i(vvdd)"][-50] = np.nan
    with pytest.raises(IoffError):
        ioff.figures(bad, ["vdd"])
    # a run too short for the window
    with pytest.raises(IoffError):
        ioff.figures(run(lambda x: 4e-6, n=ioff.AVG_PERIODS - 2), ["vdd"])
    with pytest.raises(IoffError):
        ioff.read("/nonexistent/ioff.raw", ["vdd"])


def test_mean_over_known_answer_and_bad_windows():
    t = np.linspace(0.0, 4 * T, 401)
    y = t / T                                # a ramp: mean over [T, 3T] is 2
    assert ioff.mean_over(t, y, T, 2) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(IoffError):
        ioff.mean_over(t, y, 3 * T, 2)       # past the end
    with pytest.raises(IoffError):
        ioff.mean_over(t, y, T, 0)
    with pytest.raises(IoffError):
        ioff.mean_over(t[::-1], y, T, 1)
