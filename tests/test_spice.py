"""mirquad.spice: a run that stops early, even with exit code 0, must fail."""
import pytest

from mirquad import spice
from mirquad.spice import SENTINEL, SimError

GOOD_TAIL = f"No. of Data Rows : 59\n{SENTINEL}\nNote: Simulation executed from .control section\n"


def test_check_output_passes_a_clean_run():
    spice.check_output(GOOD_TAIL)


@pytest.mark.parametrize("out", ["", "No. of Data Rows : 59\nngspice-45 done\n",
                                 SENTINEL.lower() + "\n", "MIRQUAD_DECK\n"])
def test_check_output_without_sentinel_raises(out):
    with pytest.raises(SimError, match="no sentinel"):
        spice.check_output(out)


@pytest.mark.parametrize("line", [
    "Error: no such vector as v(x).",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22",
    " meas tran tr find v(x) at=5n failed!",
])
def test_check_output_with_an_error_line_raises(line):
    with pytest.raises(SimError, match="reported"):
        spice.check_output(line + "\n" + GOOD_TAIL)


DECK = """{title}
V1 a 0 sin(0 0.5 1g)
R1 a b 1k
{extra}
C1 b 0 100f
.tran 10p 2n
.control
run
{ctl}
echo {sentinel}
.endc
.end
"""


def deck(title, extra="", ctl=""):
    return DECK.format(title=title, extra=extra, ctl=ctl, sentinel=SENTINEL)


def test_run_returns_the_output_of_a_whole_deck(tmp_path):
    out = spice.run(deck("whole deck", ctl="meas tran vmax max v(a)"), tmp_path, "whole")
    assert SENTINEL in out
    assert "vmax" in out
    assert (tmp_path / "whole.log").is_file()


def test_run_raises_on_quit_before_the_sentinel(tmp_path):
    # ngspice exits with code 0 here: only the missing sentinel shows the early stop
    with pytest.raises(SimError, match="no sentinel"):
        spice.run(deck("early quit", ctl="quit"), tmp_path, "quit")


def test_run_raises_on_a_bad_model_name(tmp_path):
    with pytest.raises(SimError):
        spice.run(deck("bad model", extra="D1 b 0 no_such_diode_model"), tmp_path, "badmodel")


def test_run_raises_on_a_failed_measure(tmp_path):
    with pytest.raises(SimError, match="failed!"):
        spice.run(deck("failed meas", ctl="meas tran vx find v(nosuch) at=1n"), tmp_path,
                  "badmeas")


def test_run_raises_on_a_control_block_error(tmp_path):
    with pytest.raises(SimError):
        spice.run(deck("control error", ctl="let x = v(nosuch)"), tmp_path, "ctlerr")
