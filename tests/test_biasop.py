"""mirquad.biasop: the bias line's level read from ngspice's print, and its checks."""
import pytest

from mirquad import biasop, spice


def test_parse_reads_the_level():
    out = "Circuit: bias op\nv(ibuf) = 3.3959475023e-01\n" + spice.SENTINEL
    assert biasop.parse(out, 0.7) == pytest.approx(0.33959475)


def test_parse_refuses_a_missing_or_railed_level():
    with pytest.raises(biasop.BiasOpError):
        biasop.parse("no print here", 0.7)
    with pytest.raises(biasop.BiasOpError):
        biasop.parse("v(ibuf) = 0.70001", 0.7)
    with pytest.raises(biasop.BiasOpError):
        biasop.parse("v(ibuf) = -1e-3", 0.7)
    with pytest.raises(ValueError):
        biasop.parse("v(ibuf) = garbled", 0.7)


def test_assemble_adds_the_parameter_only_when_named(monkeypatch):
    monkeypatch.setattr(biasop, "level", lambda corner, wires=None: 0.3456)
    with_p = spice.assemble("Vibuf ibuf 0 dc {ibuf_op}", "tt")
    assert ".param ibuf_op=0.345600" in with_p
    assert "ibuf_op" not in spice.assemble("R1 a 0 1k", "tt")
