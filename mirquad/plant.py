"""The analog side of mirquad as the controller sees it, edge by edge, on a committed fit: the
plant that the logic bench closes the controller's loop around (the architecture, sections
Controller and Model).

Its parts are the model's (mirquad.model: Params, Curve, ring_f's band law, Network), driven
by the controller's registered outputs, which change only at reference edges and hold between
them. The controller's codes at each reference edge are: en, gate_en, band, icp, nsel, hold,
hsel, close, cp_en, ring_rst, trim, dcd_clk, dcd_chop. The plant gives back div_clk's edges and
dcd_out's decisions, each at its own instant (resolved to 1 ps, the simulator's step).

  hold (SW2)    hold = 1 ties vf and vc to the tap of hsel: 00 or 11 the fit's v_hold (VDD/2),
                01 0.31 VDD, 10 0.68 VDD (the vhold cell); each through its divider's Thevenin
                resistance at that tap, R_k = R_div k (1 - k) rscale, R_div 1.2 kohm for vf and
                30 kohm for vc (7.5 kohm at VDD/2: with C3 vc settles with about 13 ns, and vf
                behind R2 C2 with (R2 + 0.3 kohm) C2, as the cell's header and the fit's hold
                section give). hold = 0: no current.
  loop switch   close = 1 with gate_en = 1 joins vc to vf through the gate's R3; close = 0
                leaves vc alone (on the hold if held, else floating on C3). With gate_en = 0 the
                gate's bootstrap domain is parked and no boost runs: the switch stays open
                whatever close says (R20).
  network       x = [vz, vf, vc, vreg] (model.Network, with the hold's conductances and the open
                switch added to its matrix):
                  C2 dvz/dt = (vf - vz)/R2
                  C1 dvf/dt = i + (v_tap - vf) hold/R_f - (vf - vz)/R2 - (vf - vc) sw/R3
                  C3 dvc/dt = (v_tap - vc) hold/R_c + (vf - vc) sw/R3,  sw = close gate_en
  regulator     dvreg/dt = 2 pi f_p (alpha vc + offset - vreg) with en = 1; with en = 0 the
                regulator is off and vreg falls to 0 with the same pole.
  ring          f = s f(band, vreg): band b of the fit by its curve (model.Curve); a band that
                the fit gives at one point (v1, f1) takes the fit band's shape,
                f = f1 f_fit(vreg) / f_fit(v1) (model.ring_f's law). vreg is held within the
                fit band's measured span (beyond it the ring stays at the curve's end: the
                model never extrapolates a measured curve). s = 1 unless a case scales it.
                The ring runs only with en = 1, ring_rst = 0 and not latched (R7).
  divider       N = 8 + nsel, taken at each divider edge for the next; an edge when the ring's
                phase phi (cycles) reaches the next multiple target, seen by the PFD and on the
                div_clk pin the fit's divider delay t_div later; div_clk falls half a divider
                period after it rises.
  PFD           with cp_en = 1: UP rises at a reference edge, DN at a divider edge; once both
                are high they stay high for the fit's t_reset and then clear. cp_en = 0 holds
                both clear. cp_en's rise puts the fit's enable charge q_enable on vf, and the
                reference edge at which it rises is the first the PFD sees (the model's cold
                start).
  pump          i = UP i_up(vf) - DN i_dn(vf), the fit's tables scaled by icp / code_fit (the
                pump's DAC is linear in its code; the fit is at code_fit = cp.code); beyond the
                fit's vctrl span each current falls linearly to zero at the rail it drives
                towards (i_up at VDD, i_dn at 0 V): the pump's compliance.
  duty detector duty(code) = d_in + slope (code - 64); the chop swaps ck_wr and its complement
                ahead of the averagers, so the averager takes x = duty (chop 0) or 1 - duty
                (chop 1), a(t) = x + (a(t0) - x) exp(-(t - t0)/tau), tau = 42 ns. At each
                rising edge of dcd_clk the comparator, whose offset does not change sign with
                the chop, decides dcd_out = (a + offset > 1/2), t_dcd = 1 ns later. The
                controller's de-chopped decision dcd_out XOR chop is then (duty + offset > 1/2)
                in pass 0 and (duty - offset > 1/2) in pass 1: the two passes end on either
                side of the true 50 % code (R5).

Cases that a bench sets on the plant (attributes, changed between reference edges):
  scale        the ring's curve scaled (a target outside every band at each end; a frequency
               jump, the loss of lock, when changed while locked)
  stuck        None, or delta: the ring held at N f_ref (1 + delta) whatever vreg (a loop stuck
               at a rail, the design review's R8)
  dead_pulses  None, or k: the ring starts latched (no divider edge) and stays so through the
               first k ring_rst pulses, the (k+1)-th revives it; math.inf never (R7)
A lost reference is a stretch of periods with no reference edge (step with ref=False).

Between events the network is exact (x(t + h) = Phi(h) x + Gamma(h) u, model.Network); with
the pump on, sub-steps are at most 250 ps and its current is the mean of its values at the two
ends (model.EdgeLoop's rule). The ring's phase over a sub-step takes f linear in vreg about the
sub-step's mid value (model.EdgeLoop's rule, its dv_max limit), and a divider edge inside a
sub-step is placed on the cubic through the phase and frequency at the sub-step's ends.

Units: seconds, hertz, volts, amperes, farads, ohms inside; event times in whole picoseconds.
"""
import math

import numpy as np

from mirquad import model

PS = 1e-12
H_PUMP_PS = 250            # longest sub-step with the pump on (model.EdgeLoop.H_MAX)
EPS_T = 0.01e-12           # phase error allowed a reference period (model.EdgeLoop.EPS_T)
R_DIV_VF = 1.2e3           # the vhold cell's vf divider (its header)
R_DIV_VC = 30e3            # the vhold cell's vc divider
TAPS = {0: None, 1: 0.31, 2: 0.68, 3: None}   # hsel -> tap share of VDD (None: v_hold)
TRIM_MID = 64              # the corrector's code at about 50 %
DCD_TAU = 42e-9            # the detector's averager (the design review, R5)
T_DCD_PS = 1000            # comparator decision to dcd_out
CONTROLS = ("en", "gate_en", "band", "icp", "nsel", "hold", "hsel", "close", "cp_en",
            "ring_rst", "trim", "dcd_clk", "dcd_chop")
WIDTHS = {"band": 3, "icp": 4, "nsel": 3, "hsel": 2, "trim": 7}


class PlantError(ValueError):
    """A garbled control word, time or case setting."""


class BandRing:
    """f(band, vreg) and df/dvreg of every band, by model.ring_f's law, vreg held in the fit
    band's measured span [v_lo, v_hi]."""

    def __init__(self, fit):
        ring = fit["ring"]
        self.fit_band = int(ring["band"])
        cb = model.Curve(ring["curves"][str(self.fit_band)], f"band {self.fit_band}'s curve")
        self.v_lo, self.v_hi = float(cb.v[0]), float(cb.v[-1])
        self.bands = []
        for b in range(8):
            pts = ring["curves"][str(b)]
            if len(pts) >= 2:
                c = model.Curve(pts, f"band {b}'s curve")
                self.bands.append((c, 1.0, float(c.v[0]), float(c.v[-1])))
            else:
                v1, f1 = pts[0]
                self.bands.append((cb, f1 / cb(v1)[0], self.v_lo, self.v_hi))

    def __call__(self, band, vreg):
        """(f, df/dvreg) of band at vreg; df = 0 where vreg is held at the span's end."""
        c, k, lo, hi = self.bands[band]
        if vreg < lo:
            return c(lo)[0] * k, 0.0
        if vreg > hi:
            return c(hi)[0] * k, 0.0
        f, df = c(vreg)
        return f * k, df * k

    def f2max(self, band):
        c, k, _, _ = self.bands[band]
        return c.f2max * k


class PlantNetwork(model.Network):
    """model.Network with the hold's conductances to v_tap (vf and vc), the loop switch open or
    closed and the regulator on or off; its steps cached by their length in whole ps."""

    def __init__(self, p, g_f, g_c, v_tap, closed, en):
        super().__init__(p)
        m = self.m
        g3 = 1.0 / p.r3
        if not closed:               # R3 out: vc alone
            m[1, 1] += g3 / p.c1
            m[1, 2] -= g3 / p.c1
            m[2, 1] -= g3 / p.c3
            m[2, 2] += g3 / p.c3
        m[1, 1] -= g_f / p.c1        # the hold: (v_tap - v) g into each node
        m[1, 6] += g_f * v_tap / p.c1
        m[2, 2] -= g_c / p.c3
        m[2, 6] += g_c * v_tap / p.c3
        if not en:                   # regulator off: vreg falls to 0 with its pole
            m[3, 2] = 0.0
            m[3, 6] = 0.0
        self._ps = {}

    def step_ps(self, x, i, h_ps):
        e = self._ps.get(h_ps)
        if e is None:
            y = model.expm(self.m * (h_ps * PS))
            e = (np.ascontiguousarray(y[:5, :4]), y[:5, 5].copy(), y[:5, 6].copy())
            self._ps[h_ps] = e
        phi, g0, g1 = e
        y = phi @ x + g0 * (i * self.r2) + g1
        return y[:4], float(y[4])


class Plant:
    """The plant at one corner's fit (module docstring). Drive it with step() once a
    reference period; read back the pin events it returns and what it records."""

    def __init__(self, fit, *, d_in=0.5, slope=0.003, offset=0.0, t0_ps=0, record=True):
        self.p = model.Params(fit)
        self.fit = fit
        self.vdd = float(fit["vdd"])
        self.v_hold = float(fit["hold"]["v_hold"])
        self.rscale = float(fit["rscale"])
        self.code_fit = int(fit["cp"]["code"])
        self.t_div_ps = max(1, int(round(self.p.t_div / PS)))
        self.t_reset_ps = max(1, int(round(self.p.t_reset / PS)))
        self.ring = BandRing(fit)
        self.vct = np.asarray(self.p.vctrl, float)
        self.iup_t, self.idn_t = np.asarray(self.p.i_up, float), np.asarray(self.p.i_dn, float)
        self._nets = {}
        # state: the filter and regulator at rest at 0 V (power-up)
        self.x = np.zeros(4)
        self.t = int(t0_ps)
        self.phi = 0.0
        self.n = 12
        self.target = float(self.n)
        self.ctl = {"en": 0, "gate_en": 0, "band": 0, "icp": 0, "nsel": 4, "hold": 0, "hsel": 0,
                    "close": 0, "cp_en": 0, "ring_rst": 0, "trim": TRIM_MID, "dcd_clk": 0,
                    "dcd_chop": 0}
        self.up = self.dn = False
        self.t_rst = None
        self.pending = []                 # divider edges at the PFD (ps), in time order
        # cases
        self.scale = 1.0
        self.stuck = None
        self.dead_pulses = None
        self._rst_pulses = 0
        # duty detector
        self.d_in, self.slope, self.offset = float(d_in), float(slope), float(offset)
        self.avg = 0.5
        self.dcd_out = 0
        # records (reference edges and divider edges at the PFD while cp_en = 1, in ps)
        self.record = record
        self.ref_edges, self.div_edges = [], []
        self.enables = []                 # the reference edges at which cp_en rose
        self.all_div = 0                  # divider edges since the start
        self.n_ref = 0

    # ---- parts
    def n_div(self):
        return 8 + self.ctl["nsel"]

    def latched(self):
        return self.dead_pulses is not None and self._rst_pulses <= self.dead_pulses

    def running(self):
        c = self.ctl
        return bool(c["en"]) and not c["ring_rst"] and not self.latched()

    def freq(self, vreg):
        """(f, df/dvreg) of the ring as it runs now."""
        if self.stuck is not None:
            return self.n * self.p.f_ref * (1.0 + self.stuck), 0.0
        f, df = self.ring(self.ctl["band"], vreg)
        return f * self.scale, df * self.scale

    def net(self):
        c = self.ctl
        closed = c["close"] and c["gate_en"]      # no boost with the gate parked (R20)
        key = (c["hold"], c["hsel"] if c["hold"] else 0, closed, c["en"])
        nw = self._nets.get(key)
        if nw is None:
            if c["hold"]:
                k = TAPS[c["hsel"]]
                v_tap = self.v_hold if k is None else k * self.vdd
                kk = 0.5 if k is None else k
                g_f = 1.0 / (R_DIV_VF * kk * (1 - kk) * self.rscale)
                g_c = 1.0 / (R_DIV_VC * kk * (1 - kk) * self.rscale)
            else:
                v_tap, g_f, g_c = 0.0, 0.0, 0.0
            nw = PlantNetwork(self.p, g_f, g_c, v_tap, bool(closed), bool(c["en"]))
            self._nets[key] = nw
        return nw

    def icp(self, vf, up, dn):
        """UP i_up(vf) - DN i_dn(vf) at the code icp, with the pump's compliance."""
        k = self.ctl["icp"] / self.code_fit
        if k == 0 or not (up or dn):
            return 0.0
        lo, hi = self.vct[0], self.vct[-1]
        v = min(max(vf, lo), hi)
        i = 0.0
        if up:
            iu = float(np.interp(v, self.vct, self.iup_t))
            if vf > hi:
                iu *= max(0.0, (self.vdd - vf) / (self.vdd - hi))
            i += iu
        if dn:
            idn = float(np.interp(v, self.vct, self.idn_t))
            if vf < lo:
                idn *= max(0.0, vf / lo)
            i -= idn
        return i * k

    def duty(self, code=None):
        return self.d_in + self.slope * ((self.ctl["trim"] if code is None else code) - TRIM_MID)

    def true_code(self):
        """The real-valued trim code at which the duty is 50 %."""
        return TRIM_MID + (0.5 - self.d_in) / self.slope

    # ---- one reference period
    def step(self, t0_ps, t1_ps, ctl, ref=True):
        """Apply the controller's outputs ctl at t0_ps (a reference edge if ref), run to t1_ps;
        return the pin events [(t_ps, "div_clk" or "dcd_out", value)] found, each at t0_ps or
        later (a divider edge's may fall after t1_ps: it is returned once, when found)."""
        t0_ps, t1_ps = int(t0_ps), int(t1_ps)
        if t0_ps < self.t or t1_ps <= t0_ps:
            raise PlantError(f"step: [{t0_ps}, {t1_ps}] ps must start at or after the plant's "
                             f"time {self.t} ps and end after it starts")
        new = self._check(ctl)
        out = []
        self._run(t0_ps, out)
        old = self.ctl
        if old["ring_rst"] and not new["ring_rst"]:
            self._rst_pulses += 1
        self.ctl = new
        if new["cp_en"] and not old["cp_en"]:
            self.x[1] += self.p.q_enable / self.p.c1
            self.enables.append(t0_ps)
        if not new["cp_en"]:
            self.up = self.dn = False
            self.t_rst = None
        if new["dcd_clk"] and not old["dcd_clk"]:
            self.dcd_out = int(self.avg + self.offset > 0.5)
            out.append((t0_ps + T_DCD_PS, "dcd_out", self.dcd_out))
        self._ref_edge(t0_ps, ref)
        self._run(t1_ps, out)
        self._duty_step(t1_ps - t0_ps)
        return out

    def _check(self, ctl):
        if not isinstance(ctl, dict) or set(ctl) != set(CONTROLS):
            raise PlantError(f"the control word must hold exactly {CONTROLS}")
        c = {}
        for k in CONTROLS:
            v = ctl[k]
            if isinstance(v, bool) or not isinstance(v, (int, np.integer)):
                raise PlantError(f"control {k} = {v!r} is not a whole number")
            if not 0 <= v < (1 << WIDTHS.get(k, 1)):
                raise PlantError(f"control {k} = {v} is outside its {WIDTHS.get(k, 1)} bits")
            c[k] = int(v)
        return c

    def _ref_edge(self, t, ref):
        if not ref:
            return
        self.n_ref += 1
        if self.ctl["cp_en"]:
            if self.record:
                self.ref_edges.append(t)
            if not self.up:
                self.up = True
                if self.dn:
                    self.t_rst = t + self.t_reset_ps

    def _div_edge(self, t):
        if self.ctl["cp_en"]:
            if self.record:
                self.div_edges.append(t)
            if not self.dn:
                self.dn = True
                if self.up:
                    self.t_rst = t + self.t_reset_ps

    def _duty_step(self, h_ps):
        x = self.duty()
        if self.ctl["dcd_chop"]:
            x = 1.0 - x
        self.avg = x + (self.avg - x) * math.exp(-h_ps * PS / DCD_TAU)

    def _run(self, t_end, out):
        """Events (PFD reset, divider edges at the PFD) and the continuous parts up to t_end."""
        while self.t < t_end:
            t_next = t_end
            if self.pending and self.pending[0] < t_next:
                t_next = self.pending[0]
            if self.t_rst is not None and self.t_rst < t_next:
                t_next = self.t_rst
            self._advance(t_next, out)
            if self.t_rst is not None and self.t_rst <= self.t:
                self.up = self.dn = False
                self.t_rst = None
            while self.pending and self.pending[0] <= self.t:
                self._div_edge(self.pending.pop(0))
        # an event that falls at t_end is taken here, before the next call's controls and
        # reference edge

    def _advance(self, t_to, out):
        """The network, the regulator and the ring's phase from self.t towards t_to, placing the
        divider edges that fall inside; returns early at a divider edge's arrival at the PFD
        (t_c + t_div) when that falls before t_to, so that _run takes it in time."""
        nw = self.net()
        pumping = self.ctl["cp_en"] and (self.up or self.dn)
        run = self.running()
        while self.t < t_to:
            h = t_to - self.t
            if self.pending:                 # an edge found on the way reaches the PFD first
                h = min(h, max(1, self.pending[0] - self.t))
            if pumping:
                h = min(h, H_PUMP_PS)
            while True:
                y, q = self._sub(nw, h, pumping)
                if not run or h <= 1 or abs(y[3] - self.x[3]) <= self._dv_max():
                    break
                h //= 2
            if run:
                tau = self._first_crossing(y, q, h)
                if tau is not None:
                    rel = int(round(tau * h)) + self.t_div_ps
                    if rel < h:              # its edge reaches the PFD inside: stop there
                        h = rel
                        y, q = self._sub(nw, h, pumping)
                self._phase(y, q, h, out)
            self.x = y
            self.t += h
            if self.pending and self.pending[0] <= self.t:
                return

    def _dv_max(self):
        f2 = self.ring.f2max(self.ctl["band"]) * self.scale
        if self.stuck is not None or f2 <= 0:
            return math.inf
        return math.sqrt(8 * self.n * self.p.f_ref * EPS_T / (f2 * self.p.T))

    def _sub(self, nw, h, pumping):
        if pumping:
            i_a = self.icp(self.x[1], self.up, self.dn)
            y, q = nw.step_ps(self.x, i_a, h)
            i_m = 0.5 * (i_a + self.icp(y[1], self.up, self.dn))
            return nw.step_ps(self.x, i_m, h)
        return nw.step_ps(self.x, 0.0, h)

    def _dphi(self, y, q, h):
        """The ring's phase advance (cycles) over a sub-step of h ps ending at y."""
        hs = h * PS
        vm = 0.5 * (self.x[3] + y[3])
        f, df = self.freq(vm)
        return f * hs + df * (q - vm * hs)

    def _first_crossing(self, y, q, h):
        """The share tau of the sub-step at which the phase reaches the next target, or None."""
        dphi = self._dphi(y, q, h)
        if self.phi + dphi < self.target:
            return None
        hs = h * PS
        fa, fb = self.freq(self.x[3])[0] * hs, self.freq(y[3])[0] * hs
        return _cubic_crossing(dphi, fa, fb, self.target - self.phi)

    def _phase(self, y, q, h, out):
        """The ring's phase over a sub-step of h ps ending at state y (q = integral of vreg);
        the divider edges that it crosses."""
        hs = h * PS
        dphi = self._dphi(y, q, h)
        if self.phi + dphi < self.target:
            self.phi += dphi
            return
        fa, fb = self.freq(self.x[3])[0] * hs, self.freq(y[3])[0] * hs
        while self.phi + dphi >= self.target:
            tau = _cubic_crossing(dphi, fa, fb, self.target - self.phi)
            t_edge = self.t + int(round(tau * h)) + self.t_div_ps
            n_now = self.n
            self.n = self.n_div()
            self.target += self.n
            self.all_div += 1
            f_now = self.freq(y[3])[0]
            t_fall = t_edge + max(1, int(round(0.5 * n_now / f_now / PS)))
            out.append((t_edge, "div_clk", 1))
            out.append((t_fall, "div_clk", 0))
            self.pending.append(t_edge)
        self.phi += dphi

    def kick(self, dv):
        """Move C2's node, vf and vc by dv at once (a start off the hold: a tap or a residue dv
        away), vreg left to follow through its pole."""
        if not math.isfinite(dv):
            raise PlantError(f"kick: dv = {dv!r}")
        self.x[:3] += dv

    # ---- judged figures
    def phase_errors(self, since_ps=None):
        """Per recorded reference edge: (t_ref_ps, err_s) with err = (the divider edge at the
        PFD nearest it) - t_ref (phase_errors below)."""
        ref = [t for t in self.ref_edges if since_ps is None or t >= since_ps]
        return ref, phase_errors(ref, self.div_edges)


def _cubic_crossing(dphi, fa, fb, need):
    """tau in [0, 1] where the cubic Hermite p(tau) with p(0) = 0, p(1) = dphi, p'(0) = fa,
    p'(1) = fb reaches need (0 <= need <= dphi), by Newton's method from the chord's tau."""
    if dphi <= 0:
        return 1.0
    tau = min(max(need / dphi, 0.0), 1.0)
    for _ in range(20):
        t2, t3 = tau * tau, tau * tau * tau
        p = (t3 - 2 * t2 + tau) * fa + (-2 * t3 + 3 * t2) * dphi + (t3 - t2) * fb
        dp = (3 * t2 - 4 * tau + 1) * fa + (-6 * t2 + 6 * tau) * dphi + (3 * t2 - 2 * tau) * fb
        if dp <= 0:
            break
        step = (p - need) / dp
        tau = min(max(tau - step, 0.0), 1.0)
        if abs(step) < 1e-12:
            break
    return tau


def phase_errors(ref_ps, div_ps):
    """err_k = (the divider edge nearest reference edge k) - t_ref,k, in seconds, positive when
    the divider lags (model.EdgeLoop.trajectory's rule); NaN where no divider edge has been
    seen. Both lists in whole ps, each in time order."""
    r = np.asarray(ref_ps, dtype=float)
    d = np.asarray(div_ps, dtype=float)
    for name, a in (("reference", r), ("divider", d)):
        if a.ndim != 1 or not np.all(np.isfinite(a)):
            raise PlantError(f"phase_errors: the {name} edges must be a flat list of times")
        if a.size > 1 and np.any(np.diff(a) < 0):
            raise PlantError(f"phase_errors: the {name} edges must be in time order")
    if d.size == 0:
        return np.full(r.shape, np.nan)
    j = np.searchsorted(d, r)
    lo = d[np.clip(j - 1, 0, d.size - 1)]
    hi = d[np.clip(j, 0, d.size - 1)]
    return (np.where(np.abs(lo - r) <= np.abs(hi - r), lo, hi) - r) * PS


def count_excursion(ref_ps, div_ps, t_from_ps, t_to_ps, period_ps):
    """How far the count difference moves: d_k = (reference edges) - (divider edges) at or
    before s_k = t_ref,k + period/2 (half a period after each reference edge, as the lock
    detector samples, so an edge aligned to its reference is never split), for the reference
    edges in [t_from_ps, t_to_ps); returns max d - min d (0 for a loop that never slips and
    holds its phase within half a period). Fewer than two samples raise."""
    r = np.asarray(ref_ps, dtype=float)
    d = np.asarray(div_ps, dtype=float)
    if r.ndim != 1 or d.ndim != 1 or not (period_ps > 0):
        raise PlantError("count_excursion: flat edge lists and a period > 0 are needed")
    if (r.size > 1 and np.any(np.diff(r) <= 0)) or (d.size > 1 and np.any(np.diff(d) < 0)):
        raise PlantError("count_excursion: edges must be in time order")
    pick = r[(r >= t_from_ps) & (r < t_to_ps)]
    if pick.size < 2:
        raise PlantError("count_excursion: fewer than two reference edges in the span")
    s = pick + period_ps / 2
    diff = (np.searchsorted(r, s, side="right") - np.searchsorted(d, s, side="right"))
    return int(diff.max() - diff.min())


def search_outcomes(fit, n, scale=1.0, slack=0.05):
    """The (band, cal_fail) outcomes that the controller's band search may reach on this fit
    at divide ratio n, its ring scaled by `scale`: model.band_search's search (its order, its
    vc at each slot, its reach taps), with each count taken as either whole number that a
    window of W reference cycles can hold, floor(x) or floor(x) + 1, x = W f / (N f_ref) (an
    edge may fall just inside or just outside the window), widened by `slack` counts for vc's
    small differences between the model's hold law and the plant's. A count that could go
    either way splits the search; returns the set of the outcomes of every branch.
    """
    p = model.Params(fit)
    fn = dict(fit, n=int(n))
    if not 8 <= int(n) <= 15:
        raise PlantError(f"search_outcomes: N = {n!r}")
    base = model.band_search(fn)
    vc_slot = {}
    for j, _b, vc, _f, _c in base["counts"]:
        vc_slot.setdefault(j, vc)
    if 3 not in vc_slot:             # the model went from band 7 to the reach: vc is linear in
        vc_slot[3] = 2 * vc_slot[2] - vc_slot[1]   # the slot's time (model.band_search)
    w = 32

    def counts(band, vc):
        x = w * model.ring_f(fit, band, p.vreg_of(vc)) * scale / (int(n) * p.f_ref)
        return sorted(set(range(int(math.floor(x - slack)), int(math.floor(x + slack)) + 2)))

    out = set()

    def reach(code):
        if code not in (0, 7):
            out.add((code, 0))
            return
        v_tap = (0.31 if code == 0 else 0.68) * fit["vdd"]
        for c in counts(code, v_tap):
            out.add((code, int(c > w if code == 0 else c < w)))

    def walk(code, bit_i, known):
        if bit_i < 3:
            trial = code | (1 << (2 - bit_i))
            for c in counts(trial, vc_slot[bit_i]):
                kept = c <= w
                k = {trial: c}          # slot 3 reuses slot 2's count alone
                walk(trial if kept else code, bit_i + 1, k)
            return
        if code == 7:
            reach(code)
            return
        have = {b: known[b] for b in (code, code + 1) if b in known}
        need = [b for b in (code, code + 1) if b not in have]
        if len(need) != 1:
            raise PlantError("search_outcomes: slot 3 must count exactly one band")
        for c in counts(need[0], vc_slot[3]):
            k = {**have, need[0]: c}
            b = code + 1 if abs(k[code + 1] - w) < abs(k[code] - w) else code
            reach(b)

    walk(0, 0, {})
    return out
