"""Junction areas and perimeters of a device from its fin count (design review R15).

The rule, one for every BSIM-CMG device of the project (cells, development decks and the kit
cells that benches copy as loads):

  each source and each drain is a diffusion of width nfin * FPITCH and length LSD,
    FPITCH = 27 nm  the fin pitch (fpitch of the ASAP7 model cards)
    LSD    = 34 nm  the diffusion between two gates: the 54 nm contacted gate pitch less the
                    20 nm gate; no diffusion is taken as shared with a neighbour (the larger load)
  asej = adej = nfin * FPITCH * LSD               (m^2)
  psej = pdej = 2 * (nfin * FPITCH + LSD)          (m, the whole rectangle's edge)

The model cards give no junction section, so BSIM-CMG's defaults apply to these areas
(CJS 5e-4 F/m^2, CJSWS 5e-10 F/m, JSS 1e-4 A/m^2): about 0.1 fF of sidewall and 0.4 aA of
saturation current for a 3-fin junction.
"""
import re

FPITCH = 27e-9
LSD = 34e-9
KEYS = ("asej", "adej", "psej", "pdej")


def areas(nfin):
    """{asej, adej, psej, pdej} of a device of nfin fins, by the rule above."""
    if not isinstance(nfin, int) or nfin < 1:
        raise ValueError(f"nfin must be a positive whole number, not {nfin!r}")
    a = nfin * FPITCH * LSD
    p = 2 * (nfin * FPITCH + LSD)
    return {"asej": a, "adej": a, "psej": p, "pdej": p}


def text(nfin):
    """The instance parameters of the rule as they stand on a device line."""
    d = areas(nfin)
    return " ".join(f"{k}={d[k]:.4g}" for k in KEYS)


DEVICE = re.compile(r"^\s*N\S*\s", re.I)
NFIN = re.compile(r"\bnfin\s*=\s*(\S+)", re.I)
PARAM = re.compile(r"\s+(asej|adej|psej|pdej)\s*=\s*\S+", re.I)


def split_comment(line):
    """(body, comment) of a netlist line; the comment starts at ' $' or ';'."""
    m = re.search(r"\s\$|;", line)
    return (line[:m.start()], line[m.start():]) if m else (line, "")


def device_lines(lines):
    """(index, line) of the device lines of a netlist's lines: lines that start with N (a
    BSIM-CMG instance), outside .control blocks (where a line may start with 'noise')."""
    out, in_control = [], False
    for i, line in enumerate(lines):
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
        elif word.startswith(".endc"):
            in_control = False
        elif not in_control and DEVICE.match(line):
            out.append((i, line))
    return out


def apply_all(lines):
    """The lines with the rule applied to every device line (device_lines)."""
    lines = list(lines)
    for i, line in device_lines(lines):
        lines[i] = apply(line)
    return lines


def apply(line):
    """The device line with the rule's junction parameters (replacing any it had); other lines
    are returned as they were. Raises ValueError on a device line with no whole nfin."""
    if not DEVICE.match(line):
        return line
    end = "\n" if line.endswith("\n") else ""
    body, comment = split_comment(line.rstrip("\n"))
    m = NFIN.search(body)
    if not m:
        raise ValueError(f"device line without nfin: {line.strip()}")
    try:
        nfin = int(m.group(1))
    except ValueError:
        raise ValueError(f"nfin is not a whole number: {line.strip()}") from None
    body = PARAM.sub("", body).rstrip()
    return f"{body} {text(nfin)}{comment}{end}"


def check(line):
    """None if a device line carries the rule's four parameters at their values, else what is
    wrong. Lines that are not devices give None."""
    if not DEVICE.match(line):
        return None
    body, _ = split_comment(line)
    m = NFIN.search(body)
    if not m:
        return "no nfin"
    try:
        nfin = int(m.group(1))
    except ValueError:
        return f"nfin {m.group(1)} is not a whole number"
    want = areas(nfin)
    got = {k.lower(): v for k, v in re.findall(r"\b(asej|adej|psej|pdej)\s*=\s*(\S+)", body, re.I)}
    for k in KEYS:
        if k not in got:
            return f"no {k}"
        try:
            v = float(got[k])
        except ValueError:
            return f"{k}={got[k]} is not a number"
        if abs(v - want[k]) > 1e-3 * want[k]:
            return f"{k}={got[k]}, the rule gives {want[k]:.4g} for nfin={nfin}"
    return None
