"""mirquad.raw: ngspice rawfiles read right, and anything short of a whole file refused."""
import numpy as np
import pytest

from mirquad import measure, raw
from mirquad.raw import RawError

KEYS = ["time", "v(a)", "v(b)", "i(v1)", "i(vdd)"]


def header_end(blob):
    """Offset of the first data byte: after the 'Binary:' or 'Values:' line."""
    for m in (b"Binary:\n", b"Values:\n"):
        k = blob.find(m)
        if k >= 0:
            return k + len(m)
    raise AssertionError("no data marker")


@pytest.mark.parametrize("fname", ["rc_bin.raw", "rc_asc.raw"])
def test_reads_known_waveforms(rc_raw, fname):
    d = raw.read(rc_raw / fname)
    assert list(d) == KEYS
    t = d["time"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(3.2e-9, rel=1e-12)
    assert len(t) == 328
    assert np.allclose(d["v(a)"], 0.5 * np.sin(2 * np.pi * 1e9 * t), rtol=0, atol=1e-9)
    # ngspice's branch current flows into the source's + node: i(v1) = -(v(a) - v(b)) / R1
    assert np.allclose(d["i(v1)"], -(d["v(a)"] - d["v(b)"]) / 1e3, rtol=1e-9, atol=1e-15)
    assert np.allclose(d["i(vdd)"], -1e-3, rtol=1e-9, atol=0)


def test_binary_and_ascii_agree(rc_raw):
    b, a = raw.read(rc_raw / "rc_bin.raw"), raw.read(rc_raw / "rc_asc.raw")
    for k in KEYS:
        assert np.allclose(a[k], b[k], rtol=1e-13, atol=1e-25)


def test_sine_crossings_from_ngspice(rc_raw):
    d = raw.read(rc_raw / "rc_bin.raw")
    up = measure.crossings(d["time"], d["v(a)"], 0.0, "rise")
    dn = measure.crossings(d["time"], d["v(a)"], 0.0, "fall")
    assert np.allclose(up, [1e-9, 2e-9, 3e-9], rtol=0, atol=0.1e-12)
    assert np.allclose(dn, [0.5e-9, 1.5e-9, 2.5e-9], rtol=0, atol=0.1e-12)


def test_supply_power_from_ngspice(rc_raw):
    d = raw.read(rc_raw / "rc_bin.raw", ["i(vdd)"])
    # 0.7 V into 700 ohm; ngspice gives i(vdd) = -1 mA, so the caller passes -i(vdd)
    p = measure.power(d["time"], -d["i(vdd)"], 0.7, 0.0, 3.2e-9, 1e9)
    assert p == pytest.approx(0.7e-3, rel=1e-9)


def test_names_select_and_match_case(rc_raw):
    d = raw.read(rc_raw / "rc_bin.raw", ["V(A)", "i(vdd)"])
    assert list(d) == ["time", "v(a)", "i(vdd)"]
    d = raw.read(rc_raw / "rc_asc.raw", "v(b)")
    assert list(d) == ["time", "v(b)"]


@pytest.mark.parametrize("fname", ["rc_bin.raw", "rc_asc.raw"])
def test_absent_name_raises(rc_raw, fname):
    with pytest.raises(RawError, match=r"no vector 'v\(c\)'"):
        raw.read(rc_raw / fname, ["v(a)", "v(c)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawError, match="no such rawfile"):
        raw.read(tmp_path / "never_written.raw")


@pytest.mark.parametrize("content", [b"", b"\n \n"])
def test_empty_file_raises(tmp_path, content):
    p = tmp_path / "empty.raw"
    p.write_bytes(content)
    with pytest.raises(RawError, match="empty"):
        raw.read(p)


def test_error_is_runtime_error():
    assert issubclass(RawError, RuntimeError)


@pytest.mark.parametrize("fname", ["rc_bin.raw", "rc_asc.raw"])
@pytest.mark.parametrize("keep", [0.5, 0.999, 0.0])
def test_truncated_data_raises(rc_raw, tmp_path, fname, keep):
    blob = (rc_raw / fname).read_bytes()
    h = header_end(blob)
    cut = h + int((len(blob) - h) * keep)
    if fname == "rc_asc.raw" and keep == 0.999:
        cut = blob.rstrip().rfind(b"\n")  # drop the last value line whole
    p = tmp_path / fname
    p.write_bytes(blob[:cut])
    with pytest.raises(RawError, match="truncated"):
        raw.read(p)


GARBLE = [
    (b"No. Points: 328", b"No. Points: 3x8", "not integers"),
    (b"No. Variables: 5", b"No. Variables: 6", "lists 5 variables"),
    (b"Flags: real\n", b"", "no 'flags' line"),
    (b"\t4\ti(vdd)\tcurrent\n", b"", "lists 4 variables"),
    (b"\t2\tv(b)\tvoltage", b"\t7\tv(b)\tvoltage", "garbled"),
    (b"Flags: real", b"Flags: r\xe9al", "non-text"),
    (b"Plotname: Transient Analysis", b"Plotname Transient Analysis", "not 'key: value'"),
    (b"No. Points: 328", b"No. Points: 0", "wrote no data"),
]


@pytest.mark.parametrize("fname", ["rc_bin.raw", "rc_asc.raw"])
@pytest.mark.parametrize("old,new,msg", GARBLE)
def test_garbled_header_raises(rc_raw, tmp_path, fname, old, new, msg):
    blob = (rc_raw / fname).read_bytes()
    assert old in blob
    p = tmp_path / fname
    p.write_bytes(blob.replace(old, new, 1))
    with pytest.raises(RawError, match=msg):
        raw.read(p)


@pytest.mark.parametrize("fname", ["rc_bin.raw", "rc_asc.raw"])
def test_missing_data_marker_raises(rc_raw, tmp_path, fname):
    blob = (rc_raw / fname).read_bytes()
    p = tmp_path / fname
    p.write_bytes(blob.replace(b"Binary:", b"Binery:").replace(b"Values:", b"Valves:"))
    with pytest.raises(RawError, match="no 'Binary:' or 'Values:'"):
        raw.read(p)


def test_random_bytes_raise(tmp_path):
    p = tmp_path / "noise.raw"
    p.write_bytes(np.random.default_rng(7).bytes(4000))
    with pytest.raises(RawError):
        raw.read(p)


def test_garbled_ascii_value_raises(rc_raw, tmp_path):
    lines = (rc_raw / "rc_asc.raw").read_text().split("\n")
    k = lines.index("Values:") + 40
    lines[k] = "\t0.3x7e-01"
    p = tmp_path / "bad.raw"
    p.write_text("\n".join(lines))
    with pytest.raises(RawError, match="not a real number"):
        raw.read(p)


def test_extra_ascii_values_raise(rc_raw, tmp_path):
    p = tmp_path / "extra.raw"
    p.write_text((rc_raw / "rc_asc.raw").read_text() + "\t1.0e-03\n")
    with pytest.raises(RawError, match="more than"):
        raw.read(p)


def test_trailing_binary_bytes_raise(rc_raw, tmp_path):
    p = tmp_path / "extra.raw"
    p.write_bytes((rc_raw / "rc_bin.raw").read_bytes() + b"\x01\x02\x03garbage")
    with pytest.raises(RawError, match="start no new plot"):
        raw.read(p)


@pytest.mark.parametrize("fname", ["ac_bin.raw", "ac_asc.raw"])
def test_complex_data_raises(rc_raw, fname):
    with pytest.raises(RawError, match="complex"):
        raw.read(rc_raw / fname)


def binary_rows(rc_raw):
    blob = (rc_raw / "rc_bin.raw").read_bytes()
    h = header_end(blob)
    return blob[:h], np.frombuffer(blob[h:], dtype="<f8").reshape(328, 5).copy()


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_nonfinite_binary_value_raises(rc_raw, tmp_path, bad):
    head, rows = binary_rows(rc_raw)
    rows[100, 2] = bad
    p = tmp_path / "nan.raw"
    p.write_bytes(head + rows.astype("<f8").tobytes())
    with pytest.raises(RawError, match=r"non-finite.*'v\(b\)' at point 100"):
        raw.read(p)


def test_nan_ascii_value_raises(rc_raw, tmp_path):
    lines = (rc_raw / "rc_asc.raw").read_text().split("\n")
    k = lines.index("Values:") + 1 + 6 * 50 + 1  # point 50, v(a); six lines a point
    assert lines[k].startswith("\t")
    lines[k] = "\tnan"
    p = tmp_path / "nan.raw"
    p.write_text("\n".join(lines))
    with pytest.raises(RawError, match="non-finite"):
        raw.read(p)


def test_time_going_back_raises(rc_raw, tmp_path):
    head, rows = binary_rows(rc_raw)
    rows[[200, 201], 0] = rows[[201, 200], 0]
    p = tmp_path / "back.raw"
    p.write_bytes(head + rows.astype("<f8").tobytes())
    with pytest.raises(RawError, match="time goes backwards at point 201"):
        raw.read(p)


def test_misnumbered_ascii_point_raises(rc_raw, tmp_path):
    lines = (rc_raw / "rc_asc.raw").read_text().split("\n")
    k = lines.index("Values:") + 1 + 6 * 5  # the line that opens point 5
    assert lines[k].split()[0] == "5"
    lines[k] = lines[k].replace("5", "6", 1)
    p = tmp_path / "renumbered.raw"
    p.write_text("\n".join(lines))
    with pytest.raises(RawError, match="point 5 is numbered '6'"):
        raw.read(p)
