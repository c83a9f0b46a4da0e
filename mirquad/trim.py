"""The duty trim's rule (the design review, R5; the architecture, section Controller, dcc_trim),
stated once for the benches; rtl/dcc_trim.sv is the circuit of it.

Two successive-approximation passes over the 7-bit code, pass 0 with dcd_chop = 0 and pass 1
with dcd_chop = 1. Each pass starts from the trial 64 (bit 6 set, the rest clear) and for bit
6 down to 0 drives trim = trial and takes the de-chopped decision d = dcd_out XOR dcd_chop:
d = 1 (ck_wr above 50 %) clears the bit under trial; then the next lower bit is set in the
trial. The code a pass ends on is the trial with its last decision applied. The code loaded is
the rounded mean of the two passes' codes, halves up: (c0 + c1 + 1) // 2. trim_fail is raised
when either pass ends at an end code, 0 or 127 (the corrector's range used up).

The detector's offset moves the two passes in opposite directions (the chop swaps ck_wr and its
complement ahead of the averagers, and the comparator's offset keeps its sign), so the mean
cancels it to within the rounding.
"""

BITS = 7
MID = 1 << (BITS - 1)       # 64: the first trial of each pass, and trim's value outside a trim
TOP = (1 << BITS) - 1       # 127
STEPS = 2 * BITS            # decisions of a whole trim


class TrimError(ValueError):
    """A decision that is not 0 or 1, a step past the end of a pass, or a code out of range."""


def _bit(d):
    if d is True or d is False:
        return int(d)
    if d in (0, 1) and not isinstance(d, float):
        return int(d)
    raise TrimError(f"a decision is 0 or 1, not {d!r}")


class SarPass:
    """One successive-approximation pass, stepped by decisions.

    trial  the code to drive for the decision that is due (None once the pass is done)
    bit    the bit under trial (6 .. 0)
    code   the code the pass ended on (None until done)
    trials the codes driven so far, in order"""

    def __init__(self, chop):
        if chop not in (0, 1):
            raise TrimError(f"chop is 0 or 1, not {chop!r}")
        self.chop = chop
        self.bit = BITS - 1
        self.trial = MID
        self.code = None
        self.trials = []

    @property
    def done(self):
        return self.code is not None

    def step(self, d):
        """Apply the de-chopped decision d (1: ck_wr above 50 %) to the bit under trial."""
        if self.done:
            raise TrimError("the pass is over: no decision is due")
        d = _bit(d)
        self.trials.append(self.trial)
        decided = self.trial & ~(1 << self.bit) if d else self.trial
        if self.bit == 0:
            self.code = decided
            self.trial = None
        else:
            self.bit -= 1
            self.trial = decided | (1 << self.bit)
        return self.trial


def mean_code(c0, c1):
    """The code loaded after the two passes: their mean rounded half up."""
    for c in (c0, c1):
        if not isinstance(c, int) or not 0 <= c <= TOP:
            raise TrimError(f"a pass code is a whole number 0..{TOP}, not {c!r}")
    return (c0 + c1 + 1) // 2


def at_end(code):
    return code in (0, TOP)


def result(c0, c1):
    """{"c0", "c1", "final", "fail"} of two passes' codes."""
    return {"c0": c0, "c1": c1, "final": mean_code(c0, c1), "fail": int(at_end(c0) or at_end(c1))}


def run_pass(chop, decide):
    """A whole pass: decide(code, chop) -> d (de-chopped, 1 = above 50 %). Returns the pass."""
    p = SarPass(chop)
    while not p.done:
        p.step(decide(p.trial, chop))
    return p


def trim(decide):
    """The whole trim with one decision function decide(code, chop) -> d for both passes.
    Returns result(c0, c1) with the two passes' trials ("trials0", "trials1")."""
    p0, p1 = run_pass(0, decide), run_pass(1, decide)
    r = result(p0.code, p1.code)
    r["trials0"], r["trials1"] = p0.trials, p1.trials
    return r


def trim_from_sequences(d0, d1):
    """The trim from the two passes' decision sequences as given (7 decisions each, bit 6
    first), whatever code they were taken at: the controller's answer to those decisions."""
    seqs = []
    for d in (d0, d1):
        d = list(d)
        if len(d) != BITS:
            raise TrimError(f"a pass takes {BITS} decisions, not {len(d)}")
        seqs.append(d)
    p = []
    for chop, seq in enumerate(seqs):
        s = SarPass(chop)
        for d in seq:
            s.step(d)
        p.append(s)
    r = result(p[0].code, p[1].code)
    r["trials0"], r["trials1"] = p[0].trials, p[1].trials
    return r


def threshold_decider(true_code, offset_codes=0.0):
    """An ideal detector for tests and development: duty rises with the code and reaches 50 %
    at the real-valued `true_code`; the comparator's offset, in codes, adds to the duty in
    pass 0 (chop 0) and subtracts in pass 1. d = 1 when the code's duty, so offset, is above
    50 %: code + offset > true_code (chop 0), code - offset > true_code (chop 1)."""
    def decide(code, chop):
        off = offset_codes if chop == 0 else -offset_codes
        return int(code + off > true_code)
    return decide
