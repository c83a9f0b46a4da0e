"""Read ngspice rawfiles: real data, binary or ascii.

A deck writes one with `set filetype=binary` (or `ascii`) and `write NAME.raw v(a) i(vdd)`.
The file is a text header (Title, Date, Plotname, Flags, No. Variables, No. Points,
Variables) followed by `Binary:` and No. Points records of No. Variables little-endian
float64 values, or by `Values:` and, for each point, its index and one value a line.
The first variable is the scale (`time` for a transient).

`read` returns the vectors by name, lower-case as ngspice writes them ('time', 'v(a)',
'i(vdd)'). It refuses anything short of a whole, finite, real data set: a measurement on a
run that stopped early or wrote garbage must fail, not return a figure.
"""
import os

import numpy as np


class RawError(RuntimeError):
    """A rawfile that is missing, empty, garbled, truncated, complex or non-finite."""


_BINARY = b"Binary:"
_VALUES = b"Values:"


def _split_header(blob, path):
    """The header text and the data bytes after the `Binary:` or `Values:` line."""
    cuts = []
    for marker in (_BINARY, _VALUES):
        at = blob.find(b"\n" + marker)
        if at >= 0:
            cuts.append((at + 1, marker))
    if not cuts:
        raise RawError(f"{path}: no 'Binary:' or 'Values:' line: not an ngspice rawfile "
                       "or its header is garbled")
    at, marker = min(cuts)
    end = blob.find(b"\n", at)
    if end < 0:
        raise RawError(f"{path}: header ends at '{marker.decode()}' with no data after it")
    try:
        head = blob[:at].decode("utf-8")
    except UnicodeDecodeError:
        raise RawError(f"{path}: the header holds non-text bytes (garbled)")
    return head.replace("\r", ""), marker, blob[end + 1:]


def _parse_header(head, path):
    """Flags, number of variables and points, and the variable names, from the header."""
    lines = head.split("\n")
    fields = {}
    names = []
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.strip().lower() == "variables:":
            i += 1
            while i < len(lines) and lines[i].startswith(("\t", " ")) and lines[i].strip():
                names.append(lines[i].split())
                i += 1
            continue
        if ":" in line:
            key, _, val = line.partition(":")
            fields[key.strip().lower()] = val.strip()
        elif line.strip():
            raise RawError(f"{path}: header line {i + 1} '{line[:60]}' is not 'key: value'")
        i += 1
    for key in ("flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawError(f"{path}: header has no '{key}' line (garbled or not a rawfile)")
    try:
        nvar = int(fields["no. variables"])
        npts = int(fields["no. points"])
    except ValueError:
        raise RawError(f"{path}: header counts are not integers: 'No. Variables: "
                       f"{fields['no. variables']}', 'No. Points: {fields['no. points']}'")
    flags = fields["flags"].lower().split()
    if "complex" in flags:
        raise RawError(f"{path}: complex data (Flags: {fields['flags']}); only real "
                       "transient data is read")
    if "real" not in flags:
        raise RawError(f"{path}: unknown data kind (Flags: {fields['flags']})")
    if nvar < 1:
        raise RawError(f"{path}: No. Variables is {nvar}")
    if npts < 1:
        raise RawError(f"{path}: No. Points is {npts}: the run wrote no data")
    if len(names) != nvar:
        raise RawError(f"{path}: header lists {len(names)} variables, 'No. Variables' "
                       f"says {nvar}")
    out = []
    for k, parts in enumerate(names):
        if len(parts) < 3 or parts[0] != str(k):
            raise RawError(f"{path}: variable line {k} '{' '.join(parts)}' is garbled")
        out.append(parts[1].lower())
    return nvar, npts, out, fields.get("plotname", "")


def _binary_data(data, nvar, npts, path):
    need = nvar * npts * 8
    if len(data) < need:
        got = len(data) // (8 * nvar)
        raise RawError(f"{path}: truncated: {len(data)} data bytes hold {got} of the "
                       f"{npts} points that 'No. Points' says")
    rest = data[need:]
    if rest.strip() and not rest.lstrip().startswith(b"Title:"):
        raise RawError(f"{path}: {len(rest)} bytes after the last point that start no "
                       "new plot (garbled)")
    return np.frombuffer(data[:need], dtype="<f8").reshape(npts, nvar).copy()


def _ascii_data(data, nvar, npts, path):
    try:
        text = data.decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{path}: the ascii data section holds non-text bytes (garbled)")
    nxt = text.find("\nTitle:")
    if nxt >= 0:
        text = text[:nxt]
    tok = text.split()
    per = nvar + 1
    if len(tok) < per * npts:
        raise RawError(f"{path}: truncated: the data holds {len(tok) // per} of the {npts} "
                       "points that 'No. Points' says")
    if len(tok) > per * npts:
        raise RawError(f"{path}: {len(tok) - per * npts} values more than 'No. Points' "
                       f"says (garbled)")
    tab = np.array(tok, dtype=object).reshape(npts, per)
    idx = tab[:, 0] != np.array([str(p) for p in range(npts)], dtype=object)
    if idx.any():
        p = int(np.flatnonzero(idx)[0])
        raise RawError(f"{path}: point {p} is numbered '{tab[p, 0]}' (garbled)")
    try:
        return tab[:, 1:].astype(float)
    except ValueError:
        flat = tab[:, 1:].ravel()
        k = next(k for k, x in enumerate(flat) if not _is_float(x))
        raise RawError(f"{path}: point {k // nvar} holds '{flat[k]}', not a real number "
                       "(garbled or complex)")


def _is_float(x):
    try:
        float(x)
        return True
    except ValueError:
        return False


def read(path, names=None):
    """Read a rawfile and return {name: float array}.

    Names are lower-case as ngspice writes them ('time', 'v(a)', 'i(vdd)'). With `names`,
    return the scale vector and those vectors only (matched without regard to case or
    spaces); a name absent from the file raises RawError. Raises RawError for a missing or
    empty file, a header that doesn't parse, fewer points than 'No. Points', complex data,
    NaN or inf values, and a time scale that goes backwards.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise RawError(f"{path}: no such rawfile (did the run stop before writing it?)")
    with open(path, "rb") as f:
        blob = f.read()
    if not blob.strip():
        raise RawError(f"{path}: empty rawfile")
    head, marker, data = _split_header(blob, path)
    nvar, npts, varnames, plot = _parse_header(head, path)
    if marker == _BINARY:
        rows = _binary_data(data, nvar, npts, path)
    else:
        rows = _ascii_data(data, nvar, npts, path)
    bad = ~np.isfinite(rows)
    if bad.any():
        p, v = np.argwhere(bad)[0]
        raise RawError(f"{path}: {int(bad.sum())} non-finite values, first {rows[p, v]} "
                       f"in '{varnames[v]}' at point {p}")
    if varnames[0] == "time" and npts > 1:
        back = np.flatnonzero(np.diff(rows[:, 0]) < 0)
        if back.size:
            p = back[0]
            raise RawError(f"{path}: time goes backwards at point {p + 1} "
                           f"({rows[p, 0]:.6e} -> {rows[p + 1, 0]:.6e})")
    vecs = {}
    for k, n in enumerate(varnames):
        vecs.setdefault(n, rows[:, k])  # a vector written twice keeps its first copy
    if names is None:
        return vecs
    want = [names] if isinstance(names, str) else list(names)
    out = {varnames[0]: vecs[varnames[0]]}
    for n in want:
        key = "".join(str(n).split()).lower()
        if key not in vecs:
            raise RawError(f"{path}: no vector '{n}' in plot '{plot}'; it holds "
                           f"{', '.join(varnames)}")
        out[key] = vecs[key]
    return out
