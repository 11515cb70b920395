"""The loop edge by edge: reference and divider edges, the detector's state and reset delay, the pump's
charge into the exact C1-R2-C2 state between edges, the ring's phase from f(band, vctrl) integrated in
closed form, the divider's count and delay, vctrl_set and a standby leakage.

Source: the top-down PLL method, section 2.2 "Loop stability" (the detector, pump, filter of figure 3
and oscillator the linear loop stands for); between two events every input is constant, so the filter's
linear ODE is solved exactly and the phase is its integral. Units: s, V, A, F, Ohm, Hz; phase in ring
cycles.
"""
import csv
import math
from bisect import bisect_right
from dataclasses import dataclass, field

import numpy as np

V_FADE = 0.1      # V past a compliance end over which that side's pump current falls linearly to 0
PHASE_TOL = 1e-9  # ring cycles: a ring edge is placed to within this of its phase (1.7e-18 s at 600 MHz)


@dataclass
class RingCurves:
    """f(band, vctrl) measured at one corner: rows of (band, vctrl, f_hz), several vctrl points a band."""

    rows: list

    def __post_init__(self):
        bands = {}
        for band, v, f in self.rows:
            if not (math.isfinite(v) and math.isfinite(f) and f > 0):
                raise ValueError(f"ring curve row ({band}, {v}, {f}): vctrl and f must be finite, f > 0")
            bands.setdefault(int(band), []).append((float(v), float(f)))
        if not bands:
            raise ValueError("ring curves: no rows")
        self._seg = {}
        for band, pts in bands.items():
            pts.sort()
            vs = [p[0] for p in pts]
            if len(set(vs)) != len(vs):
                raise ValueError(f"ring curves: band {band} has a vctrl point twice")
            fs = [p[1] for p in pts]
            # segment k covers vs[k-1]..vs[k] as f = a + g v; segments 0 and len(vs) are flat
            a, g = [fs[0]], [0.0]
            for k in range(1, len(vs)):
                slope = (fs[k] - fs[k - 1]) / (vs[k] - vs[k - 1])
                a.append(fs[k - 1] - slope * vs[k - 1])
                g.append(slope)
            a.append(fs[-1])
            g.append(0.0)
            self._seg[band] = (vs, a, g)

    def bands(self):
        return sorted(self._seg)

    def segments(self, band):
        """(breakpoints, a, g): f = a[k] + g[k] vctrl on segment k = bisect_right(breakpoints, vctrl)."""
        try:
            return self._seg[band]
        except KeyError:
            raise ValueError(f"band {band} is not in the ring curves (bands {self.bands()})") from None

    def f(self, band, vctrl):
        """Piecewise-linear in vctrl between the band's points, held flat beyond the outer ones (Hz)."""
        vs, a, g = self.segments(band)
        k = bisect_right(vs, vctrl)
        return a[k] + g[k] * vctrl

    def gain(self, band, vctrl):
        """df/dvctrl of f() at vctrl (Hz/V); 0 beyond the outer points."""
        vs, _, g = self.segments(band)
        return g[bisect_right(vs, vctrl)]

    @classmethod
    def from_csv(cls, path):
        """Columns band,vctrl_v,f_hz under one header line; lines starting with '#' are skipped."""
        with open(path) as fh:
            lines = [line for line in fh if line.strip() and not line.lstrip().startswith("#")]
        reader = csv.DictReader(lines)
        if reader.fieldnames is None or not {"band", "vctrl_v", "f_hz"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: header must name band, vctrl_v, f_hz (has {reader.fieldnames})")
        rows = []
        for k, r in enumerate(reader, start=2):
            try:
                rows.append((int(r["band"]), float(r["vctrl_v"]), float(r["f_hz"])))
            except (TypeError, ValueError) as e:
                raise ValueError(f"{path}: data row {k} is not band,vctrl_v,f_hz: {r}") from e
        return cls(rows)


@dataclass
class LoopParams:
    ring: RingCurves
    c1: float
    r2: float
    c2: float
    i_up_unit: float
    i_dn_unit: float
    t_reset: float = 150e-12
    t_div: float = 300e-12
    vset: dict = field(default_factory=lambda: {0: .45, 1: .55, 2: .85, 3: 1.15, 4: 1.25})
    r_vset: float = 2e3
    i_leak: float = 0.0
    v_low: float = 0.35
    v_high: float = 1.35
    f_ref: float = 50e6
    ring_scale: float = 1.0
    t_skew: float = 0.0      # the detector's fb-to-dn delay less its ref-to-up delay

    def __post_init__(self):
        positive = dict(c1=self.c1, r2=self.r2, c2=self.c2, i_up_unit=self.i_up_unit, i_dn_unit=self.i_dn_unit,
                        r_vset=self.r_vset, f_ref=self.f_ref, ring_scale=self.ring_scale)
        bad = [f"{k} = {v!r}" for k, v in positive.items() if not (isinstance(v, (int, float)) and v > 0
                                                                     and math.isfinite(v))]
        bad += [f"{k} = {v!r}" for k, v in dict(t_reset=self.t_reset, t_div=self.t_div).items()
                if not (v >= 0 and math.isfinite(v))]
        if not (math.isfinite(self.t_skew) and abs(self.t_skew) < 0.5 / self.f_ref):
            bad.append(f"t_skew = {self.t_skew!r}")
        if not math.isfinite(self.i_leak):
            bad.append(f"i_leak = {self.i_leak!r}")
        if not self.v_low < self.v_high:
            bad.append(f"v_low {self.v_low} is not below v_high {self.v_high}")
        if bad:
            raise ValueError("loop parameters out of range: " + ", ".join(bad))
        if not isinstance(self.ring, RingCurves):
            raise ValueError("ring must be RingCurves")


class _Flow:
    """The filter over one interval with constant drive: v1(t) and v2(t) as p0 + p1 t + sum c e^(lam t).

    Pump and leakage only (current i into C1):
        C = C1 + C2, tau = R2 C1 C2 / C, d = v1 - v2 -> d_inf + (d0 - d_inf) e^(-t/tau), d_inf = i R2 C2 / C,
        mean (C1 v1 + C2 v2) / C = m0 + i t / C, v1 = mean + (C2/C) d, v2 = mean - (C1/C) d.
    With a conductance g to a level v_s as well (vctrl_set, or a pump side fading linearly), current
    i + g (v_s - v1) into C1: x' = A x + b with A = [[-(1/R2 + g)/C1, 1/(R2 C1)], [1/(R2 C2), -1/(R2 C2)]];
    both nodes settle at v_s + i / g, and each is that plus c1 e^(lam1 t) + c2 e^(lam2 t), lam the
    eigenvalues of A.
    """

    __slots__ = ("p0", "p1", "terms1", "q0", "q1", "terms2")

    def __init__(self, p, v1, v2, i, g=0.0, v_s=0.0):
        c1, c2, r2 = p.c1, p.c2, p.r2
        if g == 0:
            c = c1 + c2
            tau = r2 * c1 * c2 / c
            d0, d_inf = v1 - v2, i * r2 * c2 / c
            m0 = (c1 * v1 + c2 * v2) / c
            lam = -1 / tau
            self.p0, self.p1, self.terms1 = m0 + c2 / c * d_inf, i / c, ((c2 / c * (d0 - d_inf), lam),)
            self.q0, self.q1, self.terms2 = m0 - c1 / c * d_inf, i / c, ((-c1 / c * (d0 - d_inf), lam),)
            return
        g2 = 1 / r2
        a11, a12, a21, a22 = -(g2 + g) / c1, g2 / c1, g2 / c2, -g2 / c2
        tr, det = a11 + a22, a11 * a22 - a12 * a21
        root = math.sqrt(tr * tr / 4 - det)
        l1, l2 = tr / 2 + root, tr / 2 - root
        x_eq = v_s + i / g
        y1, y2 = v1 - x_eq, v2 - x_eq
        dy1, dy2 = a11 * y1 + a12 * y2, a21 * y1 + a22 * y2
        k1 = (dy1 - l2 * y1) / (l1 - l2)
        k2 = (dy2 - l2 * y2) / (l1 - l2)
        self.p0, self.p1, self.terms1 = x_eq, 0.0, ((k1, l1), (y1 - k1, l2))
        self.q0, self.q1, self.terms2 = x_eq, 0.0, ((k2, l1), (y2 - k2, l2))

    def v1(self, t):
        return self.p0 + self.p1 * t + sum(c * math.exp(lam * t) for c, lam in self.terms1)

    def v2(self, t):
        return self.q0 + self.q1 * t + sum(c * math.exp(lam * t) for c, lam in self.terms2)

    def dv1(self, t):
        return self.p1 + sum(c * lam * math.exp(lam * t) for c, lam in self.terms1)

    def int_v1(self, t0, t1):
        """Integral of v1 over [t0, t1]: p0 (t1 - t0) + p1 (t1^2 - t0^2)/2 + sum c (e^(lam t1) - e^(lam t0)) / lam."""
        s = self.p0 * (t1 - t0) + self.p1 * (t1 * t1 - t0 * t0) / 2
        for c, lam in self.terms1:
            s += c * (math.exp(lam * t1) - math.exp(lam * t0)) / lam
        return s

    def extremum(self, t0, t1):
        """The one time inside (t0, t1) where dv1/dt = 0, or None (v1 has at most one)."""
        terms = self.terms1
        t = None
        if len(terms) == 1:
            c, lam = terms[0]
            x = -self.p1 / (c * lam) if c else 0.0
            if x > 0:
                t = math.log(x) / lam
        else:
            (ca, la), (cb, lb) = terms
            if ca and cb:
                x = -cb * lb / (ca * la)
                if x > 0:
                    t = math.log(x) / (la - lb)
        return t if t is not None and t0 < t < t1 else None


class EdgeLoop:
    """The PLL edge by edge (module note). Reference rising edges at ref_phase + k / f_ref (k >= 0);
    v1 is vctrl on C1, v2 the voltage on C2; phase is the ring's phase in cycles, and the divider's fb
    ring edges fall where it reaches a whole multiple of n until a divider reset moves them; ring_jitter
    is the free ring's rms period jitter (s), drawn from numpy's Generator(seed).

    The detector sets up on a reference edge and dn on an fb edge, the later of the two paths by
    |t_skew|; t_reset after the second of them both fall (both outputs on for t_reset: the method's
    tri-state detector with its reset delay). The pump
    sources trim i_up_unit while up, sinks trim i_dn_unit while dn, each side fading to 0 over V_FADE past
    its compliance end (up above v_high, dn below v_low); i_leak flows into vctrl whenever the pump
    drives nothing.
    """

    def __init__(self, p, v1=0.85, v2=0.85, ref_phase=0.0, phase=0.0, seed=None, ring_jitter=0.0):
        if not isinstance(p, LoopParams):
            raise ValueError("p must be LoopParams")
        if not ring_jitter >= 0:
            raise ValueError(f"ring_jitter = {ring_jitter!r} must be >= 0")
        self.p = p
        self.t = 0.0
        self.v1, self.v2 = float(v1), float(v2)
        self.ref_phase = float(ref_phase)
        self.phase = float(phase)
        self.ring_jitter = float(ring_jitter)
        self.rng = np.random.Generator(np.random.PCG64(seed))
        self.up = self.dn = False
        self.t_clear = None          # the detector's reset, pending
        self.pfd_pending = []        # (time, side) of detector inputs still inside their skew
        self.fb_pending = []         # fb edges due t_div after their ring edge
        self.target = None           # ring phase of the divider's next fb ring edge; None while held
        self.div_held = False
        self.fb_edges = []
        self.ref_edges_seen = []
        self.ring_edges = None       # a list here records every ring rising edge (for jitter statistics)
        self.last_edge = -math.inf   # the last ring edge's phase

    def ref_edges(self, t0, t1):
        """Reference rising edges in (t0, t1]: ref_phase + k / f_ref, k >= 0.

        The count starts at k = floor((t0 - ref_phase) f_ref), an edge at or before t0 as a rule: for t0 a
        rounding error before edge k that product rounds up to k itself, and a start at floor + 1 dropped
        edge k. Each candidate is kept or not by comparing its own time with t0."""
        f = self.p.f_ref
        k0 = max(0, math.floor((t0 - self.ref_phase) * f))
        out = []
        k = k0
        while True:
            t = self.ref_phase + k / f
            if t > t1:
                return out
            if t > t0:
                out.append(t)
            k += 1

    def pump_current(self, v1, trim, en_cp):
        """i into vctrl: trim (i_up_unit up fade_up(v1) - i_dn_unit dn fade_dn(v1)), or i_leak if it drives nothing.

        fade_up = clip(1 - (v1 - v_high) / V_FADE, 0, 1), fade_dn = clip(1 - (v_low - v1) / V_FADE, 0, 1).
        """
        i, g, v_s = self._drive(v1, trim, en_cp)[:3]
        return i + g * (v_s - v1)

    def _drive(self, v1, trim, en_cp, vset=None):
        """The drive into C1 for v1 in its present piece, as i + g (v_s - v1), and that piece (lo, hi).

        A fading side is linear in v1: up gives (I_up / V_FADE)(v_high + V_FADE - v1) between v_high and
        v_high + V_FADE, dn gives -(I_dn / V_FADE)(v1 - v_low + V_FADE) between v_low - V_FADE and v_low;
        vctrl_set adds (vset - v1) / r_vset. Conductances add; v_s is their weighted mean.
        """
        p = self.p
        i, gs = 0.0, []
        lo, hi = -math.inf, math.inf
        if not en_cp or not (self.up or self.dn) or trim == 0:
            i = p.i_leak
        else:
            if self.up:
                i_up = trim * p.i_up_unit
                for edge in (p.v_high, p.v_high + V_FADE):
                    lo, hi = (max(lo, edge), hi) if v1 >= edge else (lo, min(hi, edge))
                if v1 < p.v_high:
                    i += i_up
                elif v1 < p.v_high + V_FADE:
                    gs.append((i_up / V_FADE, p.v_high + V_FADE))
            if self.dn:
                i_dn = trim * p.i_dn_unit
                for edge in (p.v_low - V_FADE, p.v_low):
                    lo, hi = (max(lo, edge), hi) if v1 >= edge else (lo, min(hi, edge))
                if v1 >= p.v_low:
                    i -= i_dn
                elif v1 > p.v_low - V_FADE:
                    gs.append((i_dn / V_FADE, p.v_low - V_FADE))
        if vset is not None:
            gs.append((1 / p.r_vset, vset))
        g = sum(c for c, _ in gs)
        v_s = sum(c * v for c, v in gs) / g if g else 0.0
        return i, g, v_s, lo, hi

    def _cycles(self, flow, seg, t0, t1):
        """Ring cycles over [t0, t1]: ring_scale times the integral of f(band, v1(t)) dt.

        On one segment f = a + g v1, so the integral is a (t1 - t0) + g int v1 dt, exact. v1 is monotone
        either side of its one extremum; each monotone part is cut where v1 crosses a breakpoint.
        """
        vs, a, g = seg
        te = flow.extremum(t0, t1)
        parts = [(t0, t1)] if te is None else [(t0, te), (te, t1)]
        total = 0.0
        for ta, tb in parts:
            va, vb = flow.v1(ta), flow.v1(tb)
            ka, kb = bisect_right(vs, va), bisect_right(vs, vb)
            while ka != kb:
                # the breakpoint between segment ka and the next one towards kb
                vx = vs[ka] if kb > ka else vs[ka - 1]
                tx = _crossing(flow, ta, tb, vx)
                total += a[ka] * (tx - ta) + g[ka] * flow.int_v1(ta, tx)
                ta, ka = tx, ka + (1 if kb > ka else -1)
            total += a[ka] * (tb - ta) + g[ka] * flow.int_v1(ta, tb)
        return self.p.ring_scale * total

    def _freq(self, flow, seg, t):
        vs, a, g = seg
        v = flow.v1(t)
        k = bisect_right(vs, v)
        return self.p.ring_scale * (a[k] + g[k] * v)

    def _reach(self, flow, seg, dt, cycles):
        """The time in [0, dt] at which the ring has run `cycles` cycles (Newton on the closed-form
        integral, kept inside its bracket); None if it does not get there by dt.

        An edge within PHASE_TOL of the interval's end is at its end, and one at or behind the interval's
        start (cycles <= 0, the phase a rounding error past it) at its start: otherwise a caller's step
        ending at a ring edge left the phase a rounding error past a whole cycle with the edge not seen,
        and the next interval counted on from the cycle after it."""
        if cycles <= 0:
            return 0.0
        lo, hi = 0.0, dt
        total = self._cycles(flow, seg, 0.0, dt)
        if total < cycles - PHASE_TOL:
            return None
        if total <= cycles + PHASE_TOL:
            return dt
        t = min(dt, cycles / self._freq(flow, seg, 0.0))
        for _ in range(60):
            err = self._cycles(flow, seg, 0.0, t) - cycles
            if err > 0:
                hi = t
            else:
                lo = t
            if abs(err) < PHASE_TOL:
                return t
            t_new = t - err / self._freq(flow, seg, t)
            t = t_new if lo < t_new < hi else 0.5 * (lo + hi)
            if hi - lo < 1e-18:
                return t
        raise RuntimeError("ring phase: Newton did not converge")

    def _run(self, dt, band, trim, en_ring, en_cp, vset_en, vset_sel, n):
        """Advance the filter and the ring by at most dt with the detector's state held; returns the time
        covered, which ends early at an fb edge the ring schedules inside dt (the detector must see it).
        A step also ends where v1 leaves the piece of the pump's compliance that its drive was written for."""
        p = self.p
        seg = p.ring.segments(band)
        vset = p.vset[vset_sel] if vset_en else None
        done = 0.0
        while done < dt:
            i, g, v_s, lo, hi = self._drive(self.v1, trim, en_cp, vset)
            step = dt - done
            flow = _Flow(p, self.v1, self.v2, i, g, v_s)
            if lo > -math.inf or hi < math.inf:
                step = _exit(flow, step, lo, hi)
            if en_ring:
                step = self._ring(flow, seg, step, n)
            self.v1, self.v2 = flow.v1(step), flow.v2(step)
            self.t += step
            done += step
            if self.fb_pending and min(self.fb_pending) <= self.t:
                break
        return done

    def _ring(self, flow, seg, dt, n):
        """The ring's phase over one constant-drive interval from self.t, ring edge by ring edge while
        ring_jitter > 0 or ring_edges is a list (else only the divider's edges are found). A divider ring
        edge schedules an fb edge t_div later; if that falls inside the interval, the interval ends there.
        Returns the time covered.

        Jitter: at each ring edge the phase steps back by f ring_jitter z (z standard normal), so each
        period is longer by ring_jitter z: the free ring's period jitter, a random walk in phase.
        """
        t0, tau, limit = self.t, 0.0, dt
        base = flow
        each = self.ring_jitter > 0 or self.ring_edges is not None
        while True:
            if each:
                # a jitter step can leave the phase just below the edge it follows: count on from that edge
                k = max(math.floor(self.phase), self.last_edge) + 1
            elif self.target is not None:
                k = self.target
            else:
                break
            t_hit = self._reach(flow, seg, limit - tau, k - self.phase) if tau < limit else None
            if t_hit is None:
                break
            tau += t_hit
            flow = _Shift(base, tau)
            self.phase = self.last_edge = k
            if self.ring_jitter > 0:
                self.phase -= self._freq(flow, seg, 0.0) * self.ring_jitter * self.rng.standard_normal()
            if self.ring_edges is not None:
                self.ring_edges.append(t0 + tau)
            if self.target is not None and k >= self.target:
                t_fb = tau + self.p.t_div
                self.fb_pending.append(t0 + t_fb)
                self.target = k + n
                limit = min(limit, t_fb)
        self.phase += self._cycles(flow, seg, 0.0, limit - tau)
        return limit

    def advance(self, t_end, *, band, trim, n, en_ring=1, en_cp=1, pfd_rst=0, div_rst_n=1,
                vset_en=0, vset_sel=2):
        """Run from self.t to t_end with these controls held; return the fb rising edges in (t, t_end].

        div_rst_n = 0 holds the divider (fb low, pending fb edges dropped); on release the count restarts,
        so the first fb ring edge is the n-th ring edge after it. pfd_rst = 1 clears the detector and keeps
        it cleared. en_ring = 0 stops the ring with its phase held. vset_en = 1 drives vctrl to
        vset[vset_sel] through r_vset.
        """
        p = self.p
        p.ring.segments(band)
        if vset_en and vset_sel not in p.vset:
            raise ValueError(f"vset_sel {vset_sel} has no level (levels {sorted(p.vset)})")
        if not (isinstance(n, int) and n > 0 and isinstance(trim, int) and trim >= 0):
            raise ValueError(f"n = {n!r} and trim = {trim!r} must be integers, n > 0, trim >= 0")
        if t_end < self.t:
            raise ValueError(f"t_end {t_end} is before the model's time {self.t}")
        if not div_rst_n:
            self.target, self.fb_pending, self.div_held = None, [], True
        elif self.div_held or self.target is None:
            self.target = math.floor(self.phase) + n if self.div_held else n * (math.floor(self.phase / n) + 1)
            self.div_held = False
        if pfd_rst:
            self.up = self.dn = False
            self.t_clear, self.pfd_pending = None, []
        out = []
        while True:
            refs = self.ref_edges(self.t, min(t_end, self.t + 1.5 / p.f_ref))[:1]
            cands = [t_end]
            if refs:
                cands.append(refs[0])
            if self.fb_pending:
                cands.append(min(self.fb_pending))
            if self.t_clear is not None:
                cands.append(self.t_clear)
            cands += [t for t, _ in self.pfd_pending]
            t_next = max(self.t, min(cands))
            if t_next > self.t:
                self._run(t_next - self.t, band, trim, en_ring, en_cp, vset_en, vset_sel, n)
                if abs(self.t - t_next) < 1e-15:   # summed steps: snap to the event
                    self.t = t_next
            for t in sorted(t for t in self.fb_pending if t <= self.t):
                self.fb_pending.remove(t)
                self.fb_edges.append(t)
                out.append(t)
                if not pfd_rst:
                    self.pfd_pending.append((t + max(0.0, p.t_skew), "dn"))
            if refs and refs[0] <= self.t:
                self.ref_edges_seen.append(refs[0])
                if not pfd_rst:
                    self.pfd_pending.append((refs[0] + max(0.0, -p.t_skew), "up"))
            for event in sorted(e for e in self.pfd_pending if e[0] <= self.t):
                self.pfd_pending.remove(event)
                self._set(event[1], event[0])
            if self.t_clear is not None and self.t_clear <= self.t:
                self.up = self.dn = False
                self.t_clear = None
            if self.t >= t_end:
                return out

    def _set(self, side, t):
        setattr(self, side, True)
        if self.up and self.dn and self.t_clear is None:
            self.t_clear = t + self.p.t_reset


def _exit(flow, dt, lo, hi):
    """dt, or the first time in (0, dt] at which v1 leaves [lo, hi] (v1 is monotone either side of its
    one extremum). A v1 sitting on a piece's edge and leaving it at once gets a 0.1 fs step."""
    te = flow.extremum(0.0, dt)
    for ta, tb in ([(0.0, dt)] if te is None else [(0.0, te), (te, dt)]):
        vb = flow.v1(tb)
        if lo <= vb <= hi:
            continue
        t = _crossing(flow, ta, tb, hi if vb > hi else lo)
        return max(t, 1e-16)
    return dt


def _crossing(flow, ta, tb, vx):
    """The time in [ta, tb] where a v1 monotone there crosses vx (Newton kept inside the bracket)."""
    rising = flow.v1(tb) > flow.v1(ta)
    t = 0.5 * (ta + tb)
    for _ in range(100):
        e = flow.v1(t) - vx
        if (e < 0) == rising:
            ta = t
        else:
            tb = t
        d = flow.dv1(t)
        t_new = t - e / d if d else 0.5 * (ta + tb)
        if abs(e) < 1e-13 or tb - ta < 1e-18:
            return t
        t = t_new if ta < t_new < tb else 0.5 * (ta + tb)
    return t


class _Shift:
    """A _Flow seen from a later origin: v1(t) of the shifted flow is v1(t + t0) of the original."""

    __slots__ = ("flow", "t0")

    def __init__(self, flow, t0):
        if isinstance(flow, _Shift):
            flow, t0 = flow.flow, flow.t0 + t0
        self.flow, self.t0 = flow, t0

    def v1(self, t):
        return self.flow.v1(t + self.t0)

    def v2(self, t):
        return self.flow.v2(t + self.t0)

    def dv1(self, t):
        return self.flow.dv1(t + self.t0)

    def int_v1(self, t0, t1):
        return self.flow.int_v1(t0 + self.t0, t1 + self.t0)

    def extremum(self, t0, t1):
        t = self.flow.extremum(t0 + self.t0, t1 + self.t0)
        return None if t is None else t - self.t0


def lock_vctrl(ring, band, f_target, ring_scale=1.0):
    """The vctrl at which ring_scale f(band, vctrl) = f_target on the band's rising curve (piecewise-linear
    inverse); ValueError if the band does not reach it."""
    vs, a, g = ring.segments(band)
    for k in range(1, len(vs)):
        f_lo, f_hi = ring_scale * (a[k] + g[k] * vs[k - 1]), ring_scale * (a[k] + g[k] * vs[k])
        if g[k] > 0 and f_lo <= f_target <= f_hi:
            return (f_target / ring_scale - a[k]) / g[k]
    raise ValueError(f"band {band} does not reach {f_target / 1e6:.3f} MHz between {vs[0]} and {vs[-1]} V")


def preset_run(p, *, band, trim, n, v1, v2, phase, ref_phase, t_run, step=0.0, t_step=None):
    """The loop from a preset state: vctrl v1 on C1, v2 on C2, the ring's phase (cycles counted by the
    divider), the reference's first rising edge at ref_phase; the reference later by `step` from t_step
    on. Runs reference period by reference period to t_run and returns (fb edge times, phase errors
    t_fb - t_ref), each fb edge paired with the nearest reference edge (benches/edges.py phase_errors).
    """
    from benches.edges import phase_errors

    loop = EdgeLoop(p, v1=v1, v2=v2, ref_phase=ref_phase, phase=phase)
    t_ref = 1 / p.f_ref
    marks = sorted({*(k * t_ref for k in range(1, int(t_run / t_ref) + 1)), t_run,
                    *(() if t_step is None else (t_step,))})
    for t in marks:
        if t <= loop.t:
            continue
        loop.advance(t, band=band, trim=trim, n=n)
        if t_step is not None and t == t_step:
            loop.ref_phase += step
    return phase_errors(loop.ref_edges_seen, loop.fb_edges)


def step_error_pct(model_t, model_err, tran_t, tran_err, step):
    """Largest gap between two phase-error sequences as a share of the step (%):
    100 max_k |e_model[k] - e_tran[k]| / |step|, fb edge k matched to fb edge k.

    Both runs start from the same preset state and phase error, so their fb edges pair by index; the
    sequences must be equally long and each pair of edges closer than a quarter of their median spacing.
    """
    mt, me, tt, te = (np.asarray(x, float) for x in (model_t, model_err, tran_t, tran_err))
    if not (mt.shape == me.shape and tt.shape == te.shape and mt.ndim == 1 and tt.ndim == 1):
        raise ValueError("each sequence needs as many errors as fb edge times, in one dimension")
    if mt.size != tt.size:
        raise ValueError(f"the model has {mt.size} fb edges, the transistor run {tt.size}: they do not match")
    if mt.size < 2:
        raise ValueError("fewer than two fb edges to compare")
    if not (step and math.isfinite(step)) or not np.all(np.isfinite(np.concatenate([mt, me, tt, te]))):
        raise ValueError("step must be non-zero and every value finite")
    spacing = float(np.median(np.diff(tt)))
    off = np.abs(mt - tt)
    if np.any(off > spacing / 4):
        k = int(np.argmax(off))
        raise ValueError(f"fb edge {k} is {off[k] * 1e9:.3f} ns apart in the two runs: not the same edge")
    return float(100 * np.max(np.abs(me - te)) / abs(step))
