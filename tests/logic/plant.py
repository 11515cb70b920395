"""The logic bench's plant: model.edge's EdgeLoop closed around plarx_ctrl.

At every reference edge, rising and falling (pfd_rst moves on the falling one: DR-8), the plant reads the
logic's outputs, runs the model to the next edge with them held, and drives fb_clk's rising edges at the
times the model returns (1 ps grid). Also the rules the logic keeps, computed from the same curves, for the
cases to check the logic against. The curves are tests/cases/ring_curves_tt.csv unless PLARX_RING_CURVES
names another file written by benches/curves.py.
"""
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.bench import I_UNIT, TRIM_K  # noqa: E402
from model.edge import EdgeLoop, LoopParams, RingCurves  # noqa: E402

F_REF = 50e6
T_REF_PS = 20000
FB_HIGH_PS = 1000       # fb's high time: one ring period or so; only its rising edge counts
W_SEARCH, W_GAIN = 64, 1024
CURVES = Path(os.environ.get("PLARX_RING_CURVES", ROOT / "tests" / "cases" / "ring_curves_tt.csv"))


def tt_params(**extra):
    """LoopParams at tt: the ring curves, the filter as measured in place (C1 1.163 pF, R2 9.552 kOhm,
    C2 37.71 pF) and the pump's nominal unit a trim code (I_UNIT), up and dn."""
    return LoopParams(ring=RingCurves.from_csv(CURVES), c1=1.163e-12, r2=9.552e3, c2=37.71e-12,
                      i_up_unit=I_UNIT, i_dn_unit=I_UNIT, **extra)


def unsigned(handle):
    """A port's value as an integer; an unknown bit (x or z) raises ValueError."""
    value = handle.value
    if not value.is_resolvable:
        raise ValueError(f"{handle._name} = {value} is not resolvable")
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


def count(f, n, window):
    """fb cycles in `window` reference cycles: floor(window f / (n f_ref))."""
    return math.floor(window * f / (n * F_REF))


def expected_band(p, n):
    """The band the logic must choose at divide ratio n, or None for err: DR-1's search at the mid level
    (highest band still slow over 64 cycles, or the next one up if it counts nearer 64), then the
    in-band test on 1024-cycle counts at the guard levels, taking a neighbour once (DR-10, DR-12)."""
    def f(band, sel):
        return p.ring_scale * p.ring.f(band, p.vset[sel])

    band = 0
    for bit in (16, 8, 4, 2, 1):
        if count(f(band | bit, 2), n, W_SEARCH) < W_SEARCH:
            band |= bit
    if band < 31 and (abs(count(f(band + 1, 2), n, W_SEARCH) - W_SEARCH)
                      < abs(count(f(band, 2), n, W_SEARCH) - W_SEARCH)):
        band += 1

    def inside(b):
        return in_band(p, n, b)

    if inside(band):
        return band
    if count(f(band, 4), n, W_GAIN) < W_GAIN and band < 31:
        band += 1
    elif count(f(band, 0), n, W_GAIN) > W_GAIN and band > 0:
        band -= 1
    else:
        return None
    return band if inside(band) else None


def readings(f, n, window):
    """The counts a window can read: floor or ceiling of its mean, by where the window falls in fb's period."""
    x = window * f / (n * F_REF)
    return {math.floor(x), math.ceil(x)}


def possible_bands(p, n):
    """Every outcome of expected_band's rules when each window may read either of its readings(): the
    set of bands (None for err) a right logic can end on."""
    def f(band, sel):
        return p.ring_scale * p.ring.f(band, p.vset[sel])

    def guard(band, tried):
        out = set()
        for lo in readings(f(band, 0), n, W_GAIN):
            for hi in readings(f(band, 4), n, W_GAIN):
                if lo <= W_GAIN <= hi:
                    out.add(band)
                elif not tried and hi < W_GAIN and band < 31:
                    out |= guard(band + 1, True)
                elif not tried and lo > W_GAIN and band > 0:
                    out |= guard(band - 1, True)
                else:
                    out.add(None)
        return out

    def search(band, bits):
        if not bits:
            if band == 31:
                return guard(band, False)
            out = set()
            for a in readings(f(band, 2), n, W_SEARCH):
                for b in readings(f(band + 1, 2), n, W_SEARCH):
                    out |= guard(band + 1 if abs(b - W_SEARCH) < abs(a - W_SEARCH) else band, False)
            return out
        bit, rest = bits[0], bits[1:]
        out = set()
        for c in readings(f(band | bit, 2), n, W_SEARCH):
            out |= search(band | bit if c < W_SEARCH else band, rest)
        return out

    return search(0, (16, 8, 4, 2, 1))


def possible_trims(p, n, band):
    """The trims a right logic can reach in band: each gain count read either way (readings())."""
    return {min(31, max(1, (2 * TRIM_K + hi - lo) // (2 * (hi - lo))))
            for lo in readings(p.ring_scale * p.ring.f(band, p.vset[1]), n, W_GAIN)
            for hi in readings(p.ring_scale * p.ring.f(band, p.vset[3]), n, W_GAIN)}


def in_band(p, n, band):
    """The target lies between the band's 1024-cycle counts at the guard levels (DR-10, DR-12)."""
    return (count(p.ring_scale * p.ring.f(band, p.vset[0]), n, W_GAIN) <= W_GAIN
            <= count(p.ring_scale * p.ring.f(band, p.vset[4]), n, W_GAIN))


def expected_trim(p, n, band):
    """DR-3: dc = count(1.15 V) - count(0.55 V) over 1024 cycles; trim = clip(round(TRIM_K / dc), 1, 31)."""
    dc = (count(p.ring_scale * p.ring.f(band, p.vset[3]), n, W_GAIN)
          - count(p.ring_scale * p.ring.f(band, p.vset[1]), n, W_GAIN))
    return min(31, max(1, (2 * TRIM_K + dc) // (2 * dc))), dc


class Plant:
    """EdgeLoop driven by the logic's outputs; fb_clk driven from its edges; every change of the logic's
    controls kept in `history` as (time in s, controls)."""

    def __init__(self, dut, params, seed=1, ring_jitter=0.0):
        self.dut = dut
        self.loop = EdgeLoop(params, seed=seed, ring_jitter=ring_jitter)
        self.t0 = None
        self.queue = []
        self.wake = Event()
        self.history = []
        self.ref_stop = None     # (first, last) half periods of a stopped ref_clk
        self.clock = None
        self.fb_stuck = None     # 0 or 1: fb_clk held there, the model's edges dropped

    def start(self):
        self.dut.ref_clk.value = 0
        self.dut.fb_clk.value = 0
        cocotb.start_soon(self._reference())
        cocotb.start_soon(self._feedback())

    def now(self):
        """Model time now (s)."""
        return (get_sim_time("ps") - self.t0) * 1e-12

    def controls(self):
        d = self.dut
        return dict(band=unsigned(d.band), trim=unsigned(d.trim), n=12 + unsigned(d.s),
                    en_ring=unsigned(d.en_ring), en_cp=unsigned(d.en_cp), pfd_rst=unsigned(d.pfd_rst),
                    div_rst_n=unsigned(d.div_rst_n), vset_en=unsigned(d.vset_en), vset_sel=unsigned(d.vset))

    async def _reference(self):
        await Timer(1, unit="ns")
        self.clock = Clock(self.dut.ref_clk, T_REF_PS, unit="ps")
        self.clock.start(start_high=True)
        await RisingEdge(self.dut.ref_clk)
        self.t0 = get_sim_time("ps")
        half = 0
        while True:
            await ReadOnly()
            half = self._step(half)
            if self.ref_stop and half == self.ref_stop[0]:
                half = await self._stopped(half)
            await (FallingEdge(self.dut.ref_clk) if half % 2 else RisingEdge(self.dut.ref_clk))

    def _step(self, half):
        """Read the logic's outputs and run the model to the next half period; returns its number."""
        c = self.controls()
        if not self.history or self.history[-1][1] != c:
            self.history.append((half / 2 / F_REF, c))
        half += 1
        if self.ref_stop and half == self.ref_stop[0]:
            # the model's reference grid starts again where ref_clk does
            self.loop.ref_phase = self.ref_stop[1] / 2 / F_REF
        # the model's own expression for its edges, k / (2 f_ref); before DR-17's fix a t_end one ulp off a
        # reference edge lost that edge, and the model now gives the same edges either way (tests/test_edge_step.py)
        edges = self.loop.advance(half / 2 / F_REF, **c)
        if edges:
            self.queue += edges
            self.wake.set()
        return half

    async def _stopped(self, half):
        """ref_clk held low from half period `half` (a rising one) until ref_stop[1]; the model runs on with
        the logic's outputs as they stand, and fb_clk keeps its edges."""
        self.clock.stop()
        while half < self.ref_stop[1] - 1:
            await Timer(T_REF_PS // 2, unit="ps")
            await ReadOnly()
            half = self._step(half)
        await Timer(T_REF_PS // 2, unit="ps")
        self.clock.start(start_high=False)
        await ReadOnly()
        return self._step(half)

    def stop_reference(self, cycles, after=2):
        """Hold ref_clk low for `cycles` periods from its rising edge `after` periods from now, or the one
        after; returns the model times (s) of the first missing rising edge and of the edge it starts on."""
        start = 2 * (math.floor(self.now() * F_REF) + after)
        self.ref_stop = (start, start + 2 * cycles)
        return start / 2 / F_REF, (start + 2 * cycles) / 2 / F_REF

    async def _feedback(self):
        while True:
            while not self.queue:
                self.wake.clear()
                await self.wake.wait()
            t = self.queue.pop(0)
            if self.fb_stuck is not None:
                continue
            wait = self.t0 + round(t * 1e12) - get_sim_time("ps")
            if wait < 0:
                raise RuntimeError(f"fb edge at {t * 1e9:.4f} ns comes {-wait} ps after its time")
            # an edge inside the ps of a reference edge goes 1 ps later: the grid's own error
            await Timer(max(1, wait), unit="ps")
            if self.fb_stuck is None:
                self.dut.fb_clk.value = 1
            await Timer(FB_HIGH_PS, unit="ps")
            if self.fb_stuck is None:
                self.dut.fb_clk.value = 0

    def hold_fb(self, level):
        """A dead ring or divider: fb_clk held at level from now, whatever the model's edges."""
        self.fb_stuck = level
        self.dut.fb_clk.value = level


async def spi(dut, write, address, data=0, bits=16):
    """One mode-0 frame at 10 MHz: write flag, 7-bit address, 8 data bits, MSB first; returns the byte the
    logic shifted out in the data phase (sampled on sclk's rising edges). bits < 16 cuts the frame short:
    spi_csn rises after that many sclk cycles."""
    frame = (int(write) << 15) | (address << 8) | (data & 0xFF)
    dut.spi_csn.value = 0
    await Timer(100, unit="ns")
    read = 0
    for bit in range(15, 15 - bits, -1):
        dut.spi_mosi.value = (frame >> bit) & 1
        await Timer(50, unit="ns")
        dut.spi_sclk.value = 1
        if bit < 8:
            read = (read << 1) | unsigned(dut.spi_miso)
        await Timer(50, unit="ns")
        dut.spi_sclk.value = 0
    await Timer(100, unit="ns")
    dut.spi_csn.value = 1
    await Timer(100, unit="ns")
    return read
