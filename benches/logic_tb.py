"""cocotb tests of mirquad_ctrl closed around the plant (mirquad.plant) on the committed fits of
the five corners, in Icarus; run by benches/logic.py, which builds rtl/ and reads the results.

The bench drives refclk (250 MHz, T = 4 ns), rst_n, the APB3 master, div_clk and dcd_out. At
each reference edge it reads the controller's registered outputs in the read-only phase,
steps the plant over that period with them, and schedules the divider's and the detector's
edges that the plant gives back (1 ps resolution). The APB master changes its inputs at the
falling edge of refclk: a setup phase, then an access phase whose PSLVERR and PRDATA are read
before the rising edge that takes it. Every case is self-checking: it collects its checks,
appends one JSON line to $LOGIC_RESULTS with its result, simulated cycles and the failed
checks, and fails the cocotb test if any failed. Every case that runs the bench's clock also
judges the gate enable at each reference edge (logic.GateRules, on the outputs and seq's
state code: close and cp_en never high with gate_en low; gate_en low in reset and IDLE; at
every start and relock low for POWERUP's first 16 cycles with the hold on, then high; high in
every other state; R20); the reset case checks it at its reset value. Cases (the
architecture, section Controller; the design review, R5 to R8; the second review's cases 1
and 2):

  reset          every output bit of mirquad_ctrl 0 or 1 right after reset with div_clk stopped,
                 then running (the count of x/z bits is the bench's reset_unknown), and the
                 outputs at their reset values
  regs           every field read back; N = 14, 15, 7 (and 0, and a bit above the field)
                 refused with PSLVERR and N kept; writes to STATUS's other bits, BAND, TRIM and
                 unmapped addresses refused; PSLVERR only in the access phase; PREADY always 1
  start_<c>_n<N> cold start to lock at corner c's fit with N = 8 .. 13: lock read through
                 APB, the band one that the model's search can reach (plant.search_outcomes),
                 icp = cp_table[band], the plant's phase error settled (within 10 ps at 32
                 reference edges or more to the read, model.settled_index)
  reach_low/high a target outside every band at each end (the ring scaled 2.2x with N = 8, and
                 0.5x with N = 13): cal_fail after the reach count at the window-edge tap, close
                 and cp_en never rose, no lock claimed (R6)
  dead_ring      the ring latched through every ring_rst: ring_fail after one retry (exactly
                 one ring_rst pulse past power-up's), the loop never closed (R7); the flag kept
                 in IDLE and cleared by a new start
  dead_revives   latched through power-up's pulse, revived by the retry's: lock
  stuck_m0p3, stuck_p0p1
                 the ring held at N f_ref (1 - 0.3 %) and (1 + 0.1 %) from the close, whatever the
                 pump: past the acquisition time-out, never reads locked, lock_fail, the loop
                 opened again (R8)
  slips          a start 80 mV off the hold (vz, vf and vc) at the close: the count difference
                 moves by two or more before lock, then lock with no lock_fail (second review,
                 case 2)
  lost_ref       the reference stopped for 2 us in lock, CTRL.relock set: the locked pin falls
                 during the outage (the div_clk domain's reference check, within 100 periods of
                 the stop) and stays low to its end; once the reference is back, lock_lost
                 (sticky, read twice, cleared by write-1), a new search and lock again
  jump_norelock  the ring's curve 30 % up in lock, CTRL.relock clear: lock_lost, the loop stays
                 closed, no new search and no lock claimed for 2500 cycles
  jump_relock    the same with CTRL.relock set: a new search and lock again
  trim_p, trim_m the two-pass duty trim on the detector model (true 50 % code 53.67) with an
                 offset of +1.35 % (4.5 LSB: the passes' codes sum to an odd number, so the
                 mean's half is rounded up) and -1.2 % (4 LSB): each pass ends within one code of
                 where the offset puts it, on either side of the true code, the final code is
                 round((c0 + c1)/2) and within one LSB of the true code (R5)
  trim_end       a duty that the code cannot reach: trim_fail at an end code
  reset_search   rst_n in the middle of a search: every output back to its reset value, then a
                 clean start to lock
"""
import heapq
import json
import math
import os
import sys
import time

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, ReadOnly, Timer

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
for _p in (ROOT, HERE):
    if _p not in sys.path:
        sys.path.insert(0, _p)
from mirquad import cptable, model  # noqa: E402
from mirquad import plant as pl  # noqa: E402
import logic as lb  # noqa: E402  (benches/logic.py: the bench's own judgements)

T = 4000                                    # refclk period, ps
A_CTRL, A_NDIV, A_STATUS, A_BAND, A_TRIM = 0x00, 0x04, 0x08, 0x0C, 0x10
S_IDLE, S_POWERUP, S_SEARCH, S_LOCKED, S_LOST, S_FAIL = 0, 1, 2, 5, 7, 9   # regs' encoding
STATUS_PINS = ("locked", "lock_lost", "cal_fail", "ring_fail", "lock_fail", "trim_fail",
               "trim_done")
OUTPUTS = ("prdata", "pready", "pslverr") + pl.CONTROLS + STATUS_PINS
ACQ_TIMEOUT = 4096
LIMIT_LOCK = 32 + 5 * 72 + 16 + ACQ_TIMEOUT + 256   # power-up, search, close, time-out, margin
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FITS = {c: model.load_fit(os.path.join(ROOT, "fits", f"{c}.json")) for c in CORNERS}
# outputs at their reset values (the contract: IDLE's codes, the hold off, icp = cp_table[0],
# N = 12);
# trim and dcd_chop are compared with their values at the case's own first reset
RESET = {"prdata": 0, "pready": 1, "pslverr": 0, "en": 0, "gate_en": 0, "band": 0,
         "icp": cptable.TABLE[0], "nsel": 4, "hold": 0, "hsel": 0, "close": 0, "cp_en": 0,
         "ring_rst": 0, "dcd_clk": 0, **{k: 0 for k in STATUS_PINS}}
HL = str.maketrans("HLhl", "1010")          # weak drives read as their values
RESULTS = os.environ.get("LOGIC_RESULTS", os.path.join(os.getcwd(), "logic_results.jsonl"))
PLAN = []


def _emit(rec):
    with open(RESULTS, "a") as f:
        f.write(json.dumps(rec) + "\n")


class Case:
    """A case's checks, its simulated cycles and its record."""

    def __init__(self, name):
        self.name = name
        self.failed = []
        self.info = {}
        self.t0 = time.time()

    def check(self, ok, what):
        if not ok:
            self.failed.append(what)
        return ok

    def done(self, cycles):
        _emit({"case": self.name, "ok": not self.failed, "cycles": int(cycles),
               "wall_s": round(time.time() - self.t0, 1), "failed": self.failed,
               "info": self.info})
        assert not self.failed, f"{self.name}: " + "; ".join(self.failed)


class Bench:
    """Reference clock, reset, APB master and the plant around the DUT."""

    def __init__(self, dut, fit=None, **plant_kw):
        self.dut = dut
        self.h = {k: getattr(dut, k) for k in OUTPUTS}
        self.fit = fit
        self.plant_kw = plant_kw
        self.plant = None
        self.cycle = 0
        self.ref_on = True
        self.out = {}
        self.unknown = []                     # (cycle, output) read as x or z
        self.monitors = []
        self.waits = []                       # [pred, event, deadline]
        self.wake = []
        self.pins = []                        # (name, value) to apply at the next fall
        self.apb_q = []
        self.apb_cur = None                   # [phase, addr, write, data, event, result]
        self.access = False
        self.apb_err = []
        self.reset_vals = None
        self.watch = None
        self.gate = lb.GateRules()            # judged in every case (R20)
        self.monitors.append(Bench._gate_step)

    # ---- the driver
    async def run(self):
        step = get_sim_time("step")
        if get_sim_time("ps") != step:
            raise RuntimeError("the simulator's step is not 1 ps")
        t_first = (step // T + 2) * T
        if self.fit is not None:
            self.plant = pl.Plant(self.fit, t0_ps=t_first, **self.plant_kw)
        heap = [(t_first, 0, "rise", None)]
        seq = 1
        while True:
            t_ev = heap[0][0]
            now = get_sim_time("step")
            if t_ev > now:
                await Timer(t_ev - now, unit="step")
            rise = fall = False
            while heap and heap[0][0] == t_ev:
                _, _, kind, val = heapq.heappop(heap)
                if kind == "rise":
                    rise = True
                elif kind == "fall":
                    fall = True
                else:
                    self.h_in(kind).value = val
            if rise:
                if self.ref_on:
                    self.dut.refclk.value = 1
                await ReadOnly()
                self._read()
                self.cycle += 1
                for m in list(self.monitors):
                    m(self)
                if self.plant is not None:
                    ctl = {k: self.out[k] for k in pl.CONTROLS}
                    if all(v is not None for v in ctl.values()):
                        for t_e, name, v in self.plant.step(t_ev, t_ev + T, ctl, self.ref_on):
                            heapq.heappush(heap, (t_e, seq, name, v))
                            seq += 1
                for w in list(self.waits):
                    if w[0](self) or self.cycle >= w[2]:
                        w[3] = self.cycle
                        self.waits.remove(w)
                        self.wake.append(w[1])
                heapq.heappush(heap, (t_ev + T // 2, seq, "fall", None))
                heapq.heappush(heap, (t_ev + T, seq + 1, "rise", None))
                seq += 2
            elif fall:
                if self.ref_on:
                    self.dut.refclk.value = 0
                for name, v in self.pins:
                    self.h_in(name).value = v
                self.pins = []
                for e in self.wake:
                    e.set()
                self.wake = []
                if self.ref_on:
                    await self._apb_fall()

    def h_in(self, name):
        return getattr(self.dut, name)

    def _gate_step(self):
        """The gate enable's rules at a reference edge; none while the reference is stopped
        (the controller sees no edge)."""
        if not self.ref_on:
            return
        s = str(self.dut.u_seq.st.value)
        state = None if lb.unknown_bits(s) else int(s.translate(HL), 2)
        self.gate.step(self.out, state)

    def _read(self):
        for k, h in self.h.items():
            v = h.value
            s = str(v)
            if lb.unknown_bits(s):
                self.unknown.append((self.cycle, k))
                self.out[k] = None
            else:
                self.out[k] = int(s.translate(HL), 2)
        if not self.access and self.out.get("pslverr"):
            self.apb_err.append(f"PSLVERR high outside an access phase at cycle {self.cycle}")
        if self.out.get("pready") != 1:
            self.apb_err.append(f"PREADY not 1 at cycle {self.cycle}")

    async def _apb_fall(self):
        """APB: the inputs for the next rising edge; an access phase's answer is read here."""
        d = self.dut
        a = self.apb_cur
        if a is not None and a[0] == "access":     # the access was taken at the last rise
            a[4].set()
            self.apb_cur = a = None
        if a is None and self.apb_q:
            a = self.apb_cur = self.apb_q.pop(0)
            d.psel.value, d.penable.value = 1, 0
            d.paddr.value, d.pwrite.value, d.pwdata.value = a[1], a[2], a[3]
            a[0] = "setup"
            self.access = False
            return False
        if a is not None and a[0] == "setup":
            d.penable.value = 1
            a[0] = "access"
            self.access = True
            await ReadOnly()
            a[5] = tuple(None if lb.unknown_bits(str(h.value)) else
                         int(str(h.value).translate(HL), 2) for h in (d.prdata, d.pslverr))
            return True
        if a is None:
            d.psel.value, d.penable.value = 0, 0
            self.access = False
        return False

    # ---- the test's side
    async def cycles(self, n):
        return await self.until(lambda b: False, n)

    async def until(self, pred, limit):
        """Wait until pred(bench) holds at a reference edge, or limit cycles; the cycles
        waited, or None at the limit."""
        e = Event()
        w = [pred, e, self.cycle + int(limit), None]
        start = self.cycle
        self.waits.append(w)
        await e.wait()
        return (w[3] - start) if pred(self) else None

    async def apb(self, addr, write, data=0):
        e = Event()
        a = [None, addr, int(write), int(data), e, None]
        self.apb_q.append(a)
        await e.wait()
        return a[5]

    async def write(self, addr, data):
        """A write; its PSLVERR."""
        return (await self.apb(addr, 1, data))[1]

    async def read(self, addr):
        """A read: (data, PSLVERR)."""
        return await self.apb(addr, 0)

    def pin(self, name, value):
        self.pins.append((name, value))

    async def reset(self, cycles=4):
        """rst_n low for `cycles` reference cycles, then high for 3; the outputs read during
        the reset."""
        self.pin("rst_n", 0)
        await self.cycles(cycles)
        seen = dict(self.out)
        self.pin("rst_n", 1)
        await self.cycles(3)
        return seen

    async def begin(self):
        d = self.dut
        for k, v in (("psel", 0), ("penable", 0), ("pwrite", 0), ("paddr", 0), ("pwdata", 0),
                     ("div_clk", 0), ("dcd_out", 0), ("rst_n", 0)):
            getattr(d, k).value = v
        cocotb.start_soon(self.run())
        self.reset_vals = await self.reset()

    async def status(self):
        v, err = await self.read(A_STATUS)
        return (v if v is not None else 0), err

    async def poll(self, mask, limit, every=32, stop_mask=0):
        """Read STATUS every `every` cycles until a bit of mask is set (or one of stop_mask),
        up to limit cycles; (STATUS, cycles) or (last STATUS, None)."""
        start = self.cycle
        while self.cycle - start < limit:
            v, _ = await self.status()
            if v & (mask | stop_mask):
                return v, self.cycle - start
            await self.cycles(every)
        v, _ = await self.status()
        return v, None


class Watch:
    """What the outputs did over a case: rises of each bit, values seen, first cycles; and the
    rules that hold at every cycle (the contract's sequence), each breach kept in `bad`:
      hold and close never both high; close rises only after a cycle with hold low (break
      before make); cp_en high only with close high, and rises only after a cycle with close
      high; ring_rst never with the loop closed; dcd_clk low unless locked (it runs only in
      the trim); icp = cp_table[band] at every cycle."""

    def __init__(self, b, names=("close", "cp_en", "locked", "ring_rst", "hold", "dcd_clk",
                                 "dcd_chop", "lock_lost", "en")):
        self.names = names
        self.rises = {k: 0 for k in names}
        self.first = {}
        self.last = {}
        self.seen = {"hsel": set(), "band": set()}
        self.dcd_gaps = set()
        self._dcd_last = None
        self.bad = []
        b.watch = self
        b.monitors.append(self)

    def _rule(self, ok, what, cycle):
        if not ok and len(self.bad) < 5:
            self.bad.append(f"{what} at cycle {cycle}")

    def __call__(self, b):
        o, p, cy = b.out, self.last, b.cycle
        if p:
            self._rule(not (o["hold"] and o["close"]), "hold and close both high", cy)
            self._rule(not (o["close"] and not p["close"] and p["hold"]),
                       "close rose straight after a cycle with hold high", cy)
            self._rule(not (o["cp_en"] and not o["close"]), "cp_en high with close low", cy)
            self._rule(not (o["cp_en"] and not p["cp_en"] and not p["close"]),
                       "cp_en rose straight after a cycle with close low", cy)
            self._rule(not (o["ring_rst"] and o["close"]), "ring_rst with the loop closed", cy)
            self._rule(not (o["dcd_clk"] and not o["locked"]), "dcd_clk running out of lock", cy)
            self._rule(o["icp"] == cptable.TABLE.get(o["band"]),
                       f"icp {o['icp']} with band {o['band']}", cy)
        for k in self.names:
            v = o.get(k)
            if v and not p.get(k):
                self.rises[k] += 1
                self.first.setdefault(k, cy)
                if k == "dcd_clk":
                    if self._dcd_last is not None:
                        self.dcd_gaps.add(cy - self._dcd_last)
                    self._dcd_last = cy
        self.last = dict(o)
        for k in self.seen:
            if o.get(k) is not None:
                self.seen[k].add(o[k])


def case(name, limit_us):
    """Register an async function (bench args) as a cocotb test named `name`."""
    def deco(fn):
        async def t(dut):
            await fn(dut)
        t.__name__ = t.__qualname__ = name
        globals()[name] = cocotb.test(timeout_time=limit_us, timeout_unit="us")(t)
        PLAN.append(name)
        return fn
    return deco


def _end(c, b):
    c.check(not b.unknown, f"x or z on {sorted({k for _, k in b.unknown})[:6]}")
    c.check(b.gate.edge > 0, "the gate enable was judged at no reference edge")
    c.check(not b.gate.bad, f"gate_en: {b.gate.n_bad} breaches: " + "; ".join(b.gate.bad))
    c.info.update({"gate_en_rises": b.gate.rises, "powerups": b.gate.powerups,
                   "gate_edges": b.gate.edge})
    if b.watch is not None:
        c.check(not b.watch.bad, "; ".join(b.watch.bad))
    c.check(not b.apb_err, b.apb_err[0] if b.apb_err else "")
    c.done(b.cycle)


def _outs_equal(c, got, want, when):
    for k, v in want.items():
        c.check(got.get(k) == v, f"{when}: {k} = {got.get(k)} (reset value {v})")


# ---------------------------------------------------------------------------- the reset test
@case("reset", 20)
async def _reset(dut):
    c = Case("reset")
    d = dut
    for k, v in (("psel", 0), ("penable", 0), ("pwrite", 0), ("paddr", 0), ("pwdata", 0),
                 ("div_clk", 0), ("dcd_out", 0), ("refclk", 0), ("rst_n", 0)):
        getattr(d, k).value = v
    bad = set()
    n_checks = 0

    async def clocks(n, div=False):
        for _ in range(n):
            await Timer(T // 2, unit="ps")
            d.refclk.value = 1
            if div:
                d.div_clk.value = 1
            await Timer(T // 2, unit="ps")
            d.refclk.value = 0
            if div:
                d.div_clk.value = 0

    async def look(when):
        nonlocal n_checks
        await ReadOnly()
        n_checks += 1
        vals = {}
        for k in OUTPUTS:
            s = str(getattr(d, k).value)
            u = lb.unknown_bit_set(s)
            bad.update((k, i) for i in u)
            vals[k] = None if u else int(s.translate(HL), 2)
        await Timer(1, unit="ps")
        return vals

    await clocks(3)                                   # reset held, div_clk stopped
    v1 = await look("in reset, div_clk stopped")
    d.rst_n.value = 1
    await clocks(4)
    v2 = await look("after reset, div_clk stopped")
    await clocks(6, div=True)
    v3 = await look("after reset, div_clk running")
    d.rst_n.value = 0
    await clocks(2, div=True)
    v4 = await look("in reset, div_clk running")
    d.rst_n.value = 1
    await clocks(4, div=True)
    v5 = await look("after reset, div_clk running")
    for when, v in (("in reset, div_clk stopped", v1), ("after reset, div_clk stopped", v2),
                    ("after reset, div_clk running", v3), ("in reset, div_clk running", v4),
                    ("after reset, div_clk running (again)", v5)):
        _outs_equal(c, v, RESET, when)
    c.info["reset_unknown"] = len(bad)
    c.info["unknown_bits"] = sorted(f"{k}[{i}]" for k, i in bad)[:20]
    c.info["looks"] = n_checks
    c.check(not bad, f"{len(bad)} output bits x or z after reset: {c.info['unknown_bits']}")
    c.done(3 + 4 + 6 + 2 + 4)


# ---------------------------------------------------------------------------- registers
@case("regs", 50)
async def _regs(dut):
    c = Case("regs")
    b = Bench(dut)
    await b.begin()
    for addr, want in ((A_CTRL, 0), (A_NDIV, 12), (A_STATUS, 0)):
        v, e = await b.read(addr)
        c.check(v == want and e == 0, f"read 0x{addr:02x} after reset = {v} err {e}, not {want}")
    v, e = await b.read(A_BAND)
    c.check(e == 0 and v is not None and v & 0x7 == 0 and (v >> 4) & 0xF == cptable.TABLE[0],
            f"BAND after reset = {v} (band 0, icp {cptable.TABLE[0]})")
    v, e = await b.read(A_TRIM)
    c.check(e == 0 and v is not None and v & 0x7F == b.out["trim"],
            f"TRIM after reset = {v}, trim pin {b.out['trim']}")
    # CTRL: each field written and read back (start last, alone, then cleared)
    for val in (0b010, 0b100, 0b110, 0b000):
        e = await b.write(A_CTRL, val)
        v, e2 = await b.read(A_CTRL)
        c.check(e == 0 and e2 == 0 and v == val, f"CTRL wrote {val:03b}, read {v} (err {e})")
    e = await b.write(A_CTRL, 0b1000 | 0b010)
    v, _ = await b.read(A_CTRL)
    c.check(e == 1 and v == 0, f"CTRL with bit 3 set: err {e}, read {v} (kept 0)")
    e = await b.write(A_CTRL, 1)
    v, _ = await b.read(A_CTRL)
    c.check(e == 0 and v == 1, f"CTRL.start read back {v}")
    await b.cycles(4)
    st, _ = await b.status()
    c.check((st >> 8) & 0xF != S_IDLE, f"CTRL.start = 1 left the sequence in IDLE ({st >> 8})")
    e = await b.write(A_CTRL, 0)
    await b.cycles(3)
    st, _ = await b.status()
    c.check(e == 0 and (st >> 8) & 0xF == S_IDLE and b.out["en"] == 0 and b.out["hold"] == 0,
            f"CTRL.start = 0 did not return to IDLE (state {st >> 8})")
    # NDIV: every legal N; the refused ones keep the last legal N
    for n in range(8, 14):
        e = await b.write(A_NDIV, n)
        v, _ = await b.read(A_NDIV)
        c.check(e == 0 and v == n, f"NDIV wrote {n}, read {v} (err {e})")
    c.check(b.out["nsel"] == 4, f"nsel moved to {b.out['nsel']} before a search (N is copied "
            "when the search starts)")
    for n in (14, 15, 7, 0, 0x1C, 0x10 | 9):
        e = await b.write(A_NDIV, n)
        v, _ = await b.read(A_NDIV)
        c.check(e == 1 and v == 13, f"NDIV write {n}: err {e}, read {v} (13 kept)")
    # STATUS: only bit 1 may be written (write-1 to clear); other bits refused
    e = await b.write(A_STATUS, 0x2)
    c.check(e == 0, f"STATUS write 0x2 answered PSLVERR {e}")
    for val in (0x1, 0x4, 0x3, 0x100, 0x80000000):
        e = await b.write(A_STATUS, val)
        c.check(e == 1, f"STATUS write 0x{val:x}: PSLVERR {e}, not 1")
    before = [(await b.read(a))[0] for a in (A_BAND, A_TRIM)]
    for a in (A_BAND, A_TRIM):
        for val in (0, 0x5):
            e = await b.write(a, val)
            c.check(e == 1, f"write to read-only 0x{a:02x}: PSLVERR {e}, not 1")
    after = [(await b.read(a))[0] for a in (A_BAND, A_TRIM)]
    c.check(before == after, f"read-only registers moved under a write: {before} -> {after}")
    for a in (0x14, 0x20, 0xFC, 0x02, 0x05):
        v, e = await b.read(a)
        c.check(e == 1 and v == 0, f"read of unmapped 0x{a:02x}: data {v}, PSLVERR {e}")
        e = await b.write(a, 1)
        c.check(e == 1, f"write to unmapped 0x{a:02x}: PSLVERR {e}")
    v, _ = await b.read(A_NDIV)
    v2, _ = await b.read(A_CTRL)
    c.check(v == 13 and v2 == 0, f"after the refused writes NDIV {v}, CTRL {v2}")
    _end(c, b)


# ---------------------------------------------------------------------------- start to lock
async def start_to_lock(b, c, n, ctrl=1, limit=LIMIT_LOCK):
    """NDIV = n, CTRL = ctrl; STATUS polled until locked (or a failure flag); returns STATUS
    and the cycle of the lock read (None if none)."""
    e1 = await b.write(A_NDIV, n)
    e2 = await b.write(A_CTRL, ctrl)
    c.check(e1 == 0 and e2 == 0, f"NDIV/CTRL writes refused ({e1}, {e2})")
    t0 = b.cycle
    st, waited = await b.poll(0x1, limit, stop_mask=0x1C)
    c.check(bool(st & 1), f"no lock read through APB (STATUS 0x{st:x} after {b.cycle - t0} "
            f"cycles, limit {limit})")
    return st, (b.cycle if st & 1 else None)


def judge_lock(c, b, n, expect, tag=""):
    """The band, the pump code, the flags and the plant's phase at a lock read."""
    o = b.out
    c.check((o["band"], 0) in expect, f"{tag}band {o['band']} not among the model's "
            f"outcomes {sorted(expect)}")
    c.check(o["icp"] == cptable.TABLE.get(o["band"]), f"{tag}icp {o['icp']} is not "
            f"cp_table[{o['band']}] = {cptable.TABLE.get(o['band'])}")
    c.check(o["nsel"] == n - 8, f"{tag}nsel {o['nsel']} for N = {n}")
    c.check(o["close"] == 1 and o["cp_en"] == 1 and o["hold"] == 0,
            f"{tag}locked with close {o['close']} cp_en {o['cp_en']} hold {o['hold']}")
    c.check(not (o["cal_fail"] or o["ring_fail"] or o["lock_fail"]), f"{tag}a failure flag "
            "is set with lock")
    t_en = b.plant.enables[-1]
    ref, err = b.plant.phase_errors(since_ps=t_en)
    k = model.settled_index(err, model.LOCK_BAND, model.LOCK_CYCLES)
    c.check(k is not None, f"{tag}the plant's phase error is not settled at the lock read "
            f"(last {[round(x * 1e12, 1) for x in err[-4:]]} ps)")
    if k is not None:
        c.info[tag + "settled_after_enable_cycles"] = int((ref[k] - t_en) // T)
        c.info[tag + "phase_err_ps_max_last32"] = round(float(max(abs(x) for x in err[-32:]))
                                                        * 1e12, 1)


def start_case(corner, n):
    name = f"start_{corner}_n{n}"

    @case(name, 60)
    async def _t(dut):
        c = Case(name)
        fit = FITS[corner]
        b = Bench(dut, fit)
        await b.begin()
        w = Watch(b)
        st, t_lock = await start_to_lock(b, c, n)
        if t_lock is not None:
            expect = pl.search_outcomes(fit, n)
            judge_lock(c, b, n, expect)
            v, _ = await b.read(A_BAND)
            c.check(v & 7 == b.out["band"] and (v >> 4) & 0xF == b.out["icp"],
                    f"BAND register {v:#x} against the band {b.out['band']} and icp pins")
            c.info.update({"band": b.out["band"], "expected": sorted(x[0] for x in expect),
                           "lock_cycle": t_lock, "last_count": (v >> 8) & 0xFF,
                           "enable_cycle": w.first.get("cp_en")})
        _end(c, b)


for _c in CORNERS:
    for _n in range(8, 14):
        start_case(_c, _n)


# ---------------------------------------------------------------------------- reach (R6)
def reach_case(end, n, scale):
    name = f"reach_{end}"

    @case(name, 40)
    async def _t(dut):
        c = Case(name)
        fit = FITS["tt"]
        b = Bench(dut, fit)
        await b.begin()
        w = Watch(b)
        b.plant.scale = scale
        expect = pl.search_outcomes(fit, n, scale)
        c.check(expect == {(0 if end == "low" else 7, 1)}, f"the model's search does not "
                f"call this target out of reach: {sorted(expect)}")
        await b.write(A_NDIV, n)
        await b.write(A_CTRL, 1)
        st, waited = await b.poll(0x4, 1000, stop_mask=0x19)
        await b.cycles(256)
        st, _ = await b.status()
        band = 0 if end == "low" else 7
        tap = 1 if end == "low" else 2
        c.check(bool(st & 0x4) and b.out["cal_fail"] == 1, f"no cal_fail (STATUS 0x{st:x})")
        c.check(not st & 1 and w.rises["locked"] == 0, "lock claimed")
        c.check(w.rises["close"] == 0 and w.rises["cp_en"] == 0,
                f"the loop was closed ({w.rises['close']} close, {w.rises['cp_en']} cp_en)")
        c.check(b.out["hold"] == 1 and b.out["hsel"] == 0, "the hold is not back at VDD/2")
        c.check(tap in w.seen["hsel"], f"the reach tap {tap} was never set ({w.seen['hsel']})")
        c.check(b.out["band"] == band, f"band {b.out['band']} at cal_fail, not {band}")
        c.check((st >> 8) & 0xF == S_FAIL, f"state {(st >> 8) & 0xF}, not FAIL")
        await b.write(A_CTRL, 0)
        await b.cycles(3)
        st, _ = await b.status()
        c.check((st >> 8) & 0xF == S_IDLE, "start = 0 did not leave FAIL for IDLE")
        c.info.update({"cal_fail_after_cycles": waited, "hsel_seen": sorted(w.seen["hsel"])})
        _end(c, b)


reach_case("low", 8, 2.2)
reach_case("high", 13, 0.5)


# ---------------------------------------------------------------------------- dead ring (R7)
def dead_case(name, pulses):
    @case(name, 60)
    async def _t(dut):
        c = Case(name)
        b = Bench(dut, FITS["tt"])
        await b.begin()
        w = Watch(b)
        b.plant.dead_pulses = pulses
        if math.isinf(pulses):
            await b.write(A_NDIV, 12)
            await b.write(A_CTRL, 1)
            st, waited = await b.poll(0x8, 1200, stop_mask=0x15)
            await b.cycles(64)
            st, _ = await b.status()
            c.check(bool(st & 0x8) and b.out["ring_fail"], f"no ring_fail (STATUS 0x{st:x})")
            c.check(w.rises["ring_rst"] == 2, f"{w.rises['ring_rst']} ring_rst pulses, not 2 "
                    "(power-up's and one retry)")
            c.check(w.rises["close"] == 0 and w.rises["cp_en"] == 0 and w.rises["locked"] == 0,
                    "the loop was closed or lock claimed")
            c.check(b.out["hold"] == 1 and (st >> 8) & 0xF == S_FAIL,
                    f"hold {b.out['hold']}, state {(st >> 8) & 0xF} after ring_fail")
            c.info["ring_fail_after_cycles"] = waited
            c.info["ring_rst_pulses"] = w.rises["ring_rst"]
            await b.write(A_CTRL, 0)          # the flag stays in IDLE, a new start clears it
            await b.cycles(3)
            st, _ = await b.status()
            c.check(bool(st & 0x8) and (st >> 8) & 0xF == S_IDLE,
                    f"ring_fail not kept in IDLE until a new start (STATUS {st:#x})")
            await b.write(A_CTRL, 1)
            await b.cycles(4)
            c.check(b.out["ring_fail"] == 0 and b.out["en"] == 1,
                    "a new start did not clear ring_fail")
        else:
            st, t_lock = await start_to_lock(b, c, 12)
            c.check(w.rises["ring_rst"] == 2, f"{w.rises['ring_rst']} ring_rst pulses, not 2")
            c.check(not st & 0x8, "ring_fail with a ring that the retry revives")
            if t_lock is not None:
                judge_lock(c, b, 12, pl.search_outcomes(FITS["tt"], 12))
        c.info.setdefault("ring_rst_pulses", w.rises["ring_rst"])
        _end(c, b)


dead_case("dead_ring", math.inf)
dead_case("dead_revives", 1)


# ---------------------------------------------------------------------------- stuck (R8)
def stuck_case(name, delta):
    @case(name, 60)
    async def _t(dut):
        c = Case(name)
        b = Bench(dut, FITS["tt"])

        def stick(bb):
            if bb.out.get("cp_en") and bb.plant.stuck is None:
                bb.plant.stuck = delta
        await b.begin()
        b.monitors.append(stick)
        w = Watch(b)
        await b.write(A_NDIV, 12)
        await b.write(A_CTRL, 1)
        reads_locked = 0
        start = b.cycle
        while b.cycle - start < LIMIT_LOCK:
            st, _ = await b.status()
            reads_locked += st & 1
            if st & 0x10:
                break
            await b.cycles(64)
        await b.cycles(8)
        st, _ = await b.status()
        c.check(reads_locked == 0 and w.rises["locked"] == 0,
                f"read locked ({reads_locked} STATUS reads, {w.rises['locked']} pin rises)")
        c.check(bool(st & 0x10) and b.out["lock_fail"] == 1, f"no lock_fail (STATUS 0x{st:x})")
        en = w.first.get("cp_en")
        fail_at = b.cycle
        c.check(en is not None and fail_at - en >= ACQ_TIMEOUT - 64,
                f"lock_fail {None if en is None else fail_at - en} cycles after the enable, "
                f"before the {ACQ_TIMEOUT}-cycle time-out")
        c.check(b.out["cp_en"] == 0 and b.out["close"] == 0 and b.out["hold"] == 1 and
                (st >> 8) & 0xF == S_FAIL, "the loop is not open on the hold after lock_fail")
        ex = pl.count_excursion(b.plant.ref_edges, b.plant.div_edges, b.plant.ref_edges[0],
                                b.plant.ref_edges[-1], T)
        c.check(ex >= abs(delta) * ACQ_TIMEOUT - 2, f"the plant drifted {ex} counts, not "
                f"{abs(delta) * ACQ_TIMEOUT:.1f}")
        c.info.update({"excursion": ex, "lock_fail_after_enable": fail_at - (en or 0)})
        _end(c, b)


stuck_case("stuck_m0p3", -0.003)
stuck_case("stuck_p0p1", 0.001)


# ---------------------------------------------------------------------------- slips (case 2)
@case("slips", 60)
async def _slips(dut):
    c = Case("slips")
    b = Bench(dut, FITS["tt"])
    kicked = []

    def kick(bb):
        if bb.out.get("cp_en") and not kicked:
            bb.plant.kick(-0.080)
            kicked.append(bb.cycle)
    await b.begin()
    b.monitors.append(kick)
    w = Watch(b)
    st, t_lock = await start_to_lock(b, c, 12)
    c.check(not st & 0x10, "lock_fail")
    if t_lock is not None:
        p = b.plant
        ex = pl.count_excursion(p.ref_edges, p.div_edges, p.ref_edges[0], p.ref_edges[-1], T)
        c.check(ex >= 2, f"the start did not slip: the count difference moved by {ex}")
        judge_lock(c, b, 12, pl.search_outcomes(FITS["tt"], 12))
        c.info.update({"excursion": ex, "lock_after_enable": t_lock - w.first["cp_en"]})
    _end(c, b)


# ---------------------------------------------------------------------------- loss of lock
async def lose_and_see(b, c, w, relock, cause):
    """Lock with CTRL.relock as given, make the loss (cause(b) starts it), then judge."""
    ctrl = 1 | (2 if relock else 0)
    st, t_lock = await start_to_lock(b, c, 12, ctrl)
    if t_lock is None:
        return
    rst_before, hold_before = w.rises["ring_rst"], w.rises["hold"]
    await cause(b)
    got = await b.until(lambda bb: bb.out["lock_lost"] == 1, 2000)
    c.check(got is not None, "lock_lost never rose")
    st, _ = await b.status()
    st2, _ = await b.status()
    c.check(bool(st & 2) and bool(st2 & 2), f"STATUS.lock_lost not read as 1 twice ({st:#x}, "
            f"{st2:#x}: a read must not clear it)")
    if relock:
        st, waited = await b.poll(0x1, LIMIT_LOCK, stop_mask=0x1C)
        c.check(bool(st & 1), f"no lock again after the loss (STATUS {st:#x})")
        c.check(w.rises["ring_rst"] > rst_before and w.rises["hold"] > hold_before,
                "no new search (no ring_rst pulse, no hold) after the loss")
        c.check(bool(st & 2), "lock_lost cleared by the relock (it clears only by write-1)")
        c.info["relock_cycles"] = waited
        if st & 1:
            judge_lock(c, b, 12, pl.search_outcomes(FITS["tt"], 12, b.plant.scale)
                       | pl.search_outcomes(FITS["tt"], 12), "relock_")
    else:
        locked_before = w.rises["locked"]
        await b.cycles(2500)
        st, _ = await b.status()
        c.check(w.rises["locked"] == locked_before and not st & 1,
                "lock claimed again without a new start")
        c.check(w.rises["ring_rst"] == rst_before and w.rises["hold"] == hold_before,
                "a new search ran with CTRL.relock clear")
        c.check((st >> 8) & 0xF == S_LOST and b.out["close"] == 1 and b.out["cp_en"] == 1,
                f"not in LOST with the loop closed (state {(st >> 8) & 0xF})")
        ref, err = b.plant.phase_errors()
        c.info["settled_in_lost"] = model.settled_index(err, model.LOCK_BAND,
                                                        model.LOCK_CYCLES) is not None
    e = await b.write(A_STATUS, 0x2)
    st, _ = await b.status()
    c.check(e == 0 and not st & 2, f"write-1 did not clear lock_lost (PSLVERR {e}, STATUS "
            f"{st:#x})")


def loss_case(name, relock, kind):
    @case(name, 80)
    async def _t(dut):
        c = Case(name)
        b = Bench(dut, FITS["tt"])
        await b.begin()
        w = Watch(b)

        async def stop_ref(bb):
            # the pin is read at each of the bench's reference instants, which go on (the
            # plant's periods) while refclk itself stays low
            bb.ref_on = False
            t_stop = bb.cycle
            fell = await bb.until(lambda x: x.out["locked"] == 0, 100)
            c.check(fell is not None, "the locked pin did not fall within 100 periods of the "
                    "reference's stop")
            c.check(bb.out["lock_lost"] == 0 and bb.out["close"] == 1,
                    "the refclk domain moved while the reference was missing")
            low = []

            def mon(x):                 # the pin until lock_lost rises after the return
                if not x.out["lock_lost"]:
                    low.append(x.out["locked"])
            bb.monitors.append(mon)
            await bb.cycles(500 - (bb.cycle - t_stop))
            c.check(not any(low), "the locked pin read 1 during the outage, after its fall")
            c.info["locked_fell_after_stop_cycles"] = fell
            bb.ref_on = True
            got = await bb.until(lambda x: x.out["lock_lost"] == 1, 50)
            bb.monitors.remove(mon)
            c.check(got is not None, "lock_lost did not rise within 50 cycles of the "
                    "reference's return")
            c.check(not any(low), "the locked pin read 1 after the reference's return, before "
                    "lock_lost")
            c.info["lock_lost_after_return_cycles"] = got

        async def jump(bb):
            bb.plant.scale = 1.3
        await lose_and_see(b, c, w, relock, stop_ref if kind == "ref" else jump)
        _end(c, b)


loss_case("lost_ref", True, "ref")
loss_case("jump_norelock", False, "jump")
loss_case("jump_relock", True, "jump")


# ---------------------------------------------------------------------------- duty trim (R5)
def trim_case(name, d_in, offset):
    @case(name, 60)
    async def _t(dut):
        c = Case(name)
        b = Bench(dut, FITS["tt"], d_in=d_in, offset=offset)
        await b.begin()
        w = Watch(b)
        st, t_lock = await start_to_lock(b, c, 12, ctrl=0b101)
        got = await b.until(lambda bb: bb.out["trim_done"] == 1, 2 * 7 * 96 + 200)
        c.check(got is not None, "trim_done never rose")
        v, _ = await b.read(A_TRIM)
        st, _ = await b.status()
        trim, c0, c1 = v & 0x7F, (v >> 8) & 0x7F, (v >> 16) & 0x7F
        true = b.plant.true_code()
        c.info.update({"trim": trim, "c0": c0, "c1": c1, "true_code": round(true, 3),
                       "dcd_clk_rises": w.rises["dcd_clk"]})
        c.check(trim == b.out["trim"], f"TRIM register {trim} against the pin {b.out['trim']}")
        c.check(trim == (c0 + c1 + 1) // 2, f"trim {trim} is not round((c0 + c1)/2) of "
                f"{c0}, {c1}")
        c.check(w.dcd_gaps == {4}, f"dcd_clk's rises {sorted(w.dcd_gaps)} cycles apart, not 4")
        c.check(w.rises["dcd_clk"] == 2 * 7 * 96 // 4, f"{w.rises['dcd_clk']} dcd_clk rises, "
                f"not {2 * 7 * 96 // 4}")
        c.check(w.rises["dcd_chop"] == 1 and b.out["dcd_clk"] == 0,
                "dcd_chop not raised once for pass 1, or dcd_clk left running")
        if 0 < true < 127:
            k = offset / b.plant.slope
            want0, want1 = math.floor(true - k), math.floor(true + k)
            c.check(abs(c0 - want0) <= 1 and abs(c1 - want1) <= 1,
                    f"pass codes {c0}, {c1}; the offset puts them at {want0}, {want1}")
            c.check(min(c0, c1) <= true <= max(c0, c1) + 1, f"the passes {c0}, {c1} do not "
                    f"straddle the true code {true:.2f}")
            c.check(abs(trim - true) <= 1, f"trim {trim} more than one LSB from the true 50 % "
                    f"code {true:.2f}")
            c.check(not st & 0x20 and st & 0x40 and st & 1, f"STATUS {st:#x} after the trim "
                    "(trim_done, locked, no trim_fail)")
        else:
            c.check(bool(st & 0x20) and bool(st & 0x40), f"no trim_fail at an end code "
                    f"(STATUS {st:#x}, passes {c0}, {c1})")
            c.check(127 in (c0, c1) or 0 in (c0, c1), f"passes {c0}, {c1} at no end code")
        _end(c, b)


trim_case("trim_p", 0.531, 0.0135)
trim_case("trim_m", 0.531, -0.012)
trim_case("trim_end", 0.25, 0.0)


# ---------------------------------------------------------------------------- reset mid-search
@case("reset_search", 60)
async def _reset_search(dut):
    c = Case("reset_search")
    b = Bench(dut, FITS["tt"])
    await b.begin()
    w = Watch(b)
    first = dict(b.reset_vals)
    _outs_equal(c, first, RESET, "first reset")
    await b.write(A_NDIV, 9)
    await b.write(A_CTRL, 0b111)
    got = await b.until(lambda bb: bb.out["en"] == 1 and bb.out["hold"] == 1 and
                        bb.out["band"] not in (0, None) and bb.out["ring_rst"] == 0, 400)
    c.check(got is not None, "the search never started")
    await b.cycles(50)
    st, _ = await b.status()
    c.check((st >> 8) & 0xF == S_SEARCH, f"not in SEARCH before the reset (state {st >> 8})")
    seen = await b.reset(3)
    want = dict(first)
    want.pop("prdata", None)
    _outs_equal(c, seen, want, "in the reset mid-search")
    _outs_equal(c, b.out, want, "after the reset mid-search")
    for a, v0 in ((A_CTRL, 0), (A_NDIV, 12), (A_STATUS, 0)):
        v, _ = await b.read(a)
        c.check(v == v0, f"register 0x{a:02x} reads {v} after the reset, not {v0}")
    st, t_lock = await start_to_lock(b, c, 12)
    if t_lock is not None:
        judge_lock(c, b, 12, pl.search_outcomes(FITS["tt"], 12))
    _end(c, b)


_emit({"plan": PLAN})
