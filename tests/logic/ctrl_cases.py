"""plarx_ctrl's cases, each closed around the edge model at tt (run by benches/logic.py)."""
import math

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer, with_timeout
from cocotb.utils import get_sim_time

from plant import F_REF, Plant, expected_band, possible_bands, possible_trims, spi, tt_params, unsigned

OUTPUTS = ("spi_miso", "band", "trim", "s", "en_bias", "en_ring", "en_cp", "pfd_rst", "div_rst_n", "vset_en",
           "vset", "lock", "lol", "err", "band_byp")
T_CAL_US = 250      # power-up to lock: search, guard and gain counts (4 x 1024 cycles), acquisition, 256-cycle hold
REG_N, REG_RELOCK, REG_STATUS, REG_BAND, REG_TRIM = 0x00, 0x01, 0x04, 0x05, 0x06
REG_WAKE_WAIT, REG_WAKE_HOLD = 0x02, 0x03


async def power_up(dut, n=None, seed=1, **params):
    """Reset, the plant at tt (params change LoopParams), and N written over SPI if given."""
    dut.rst_n.value = 0
    dut.standby.value = 0
    dut.spi_csn.value = 1
    dut.spi_sclk.value = 0
    dut.spi_mosi.value = 0
    plant = Plant(dut, tt_params(**params), seed=seed)
    plant.start()
    await Timer(60, unit="ns")
    dut.rst_n.value = 1
    plant.t_reset = get_sim_time("ps")
    if n is not None:
        await spi(dut, True, REG_N, n - 12)
    return plant


async def until(dut, name, value, us):
    """Wait until output `name` reads value (at most `us` microseconds); the time waited (s)."""
    t = get_sim_time("ps")
    handle = getattr(dut, name)
    while unsigned(handle) != value:
        await with_timeout(RisingEdge(handle) if value else FallingEdge(handle), us, "us")
    return (get_sim_time("ps") - t) * 1e-12


async def lock_at(dut, plant, n):
    """Lock from power-up or search; then band and trim must be ones the rules give from the curves (DR-1,
    DR-3), each window reading the floor or the ceiling of its mean."""
    await until(dut, "lock", 1, T_CAL_US)
    p = plant.loop.p
    band, trim = unsigned(dut.band), unsigned(dut.trim)
    bands, trims = possible_bands(p, n), possible_trims(p, n, band)
    since = (get_sim_time("ps") - plant.t_reset) * 1e-6
    dut._log.info(f"N = {n}: locked {since:.2f} us after reset in band {band}, trim {trim} (curves: bands "
                  f"{sorted(bands, key=str)}, floor counts give {expected_band(p, n)}; trims {sorted(trims)})")
    assert band in bands, f"N = {n}: band {band}, the curves give {sorted(bands, key=str)}"
    assert trim in trims, f"N = {n}: trim {trim}, the curves give {sorted(trims)}"
    assert unsigned(dut.s) == n - 12 and unsigned(dut.err) == 0


@cocotb.test()
async def reset_no_unknown(dut):
    """Every output known (no x or z) through reset and for 200 cycles after it."""
    dut.rst_n.value = 0
    dut.standby.value = 0
    dut.spi_csn.value = 1
    dut.spi_sclk.value = 0
    dut.spi_mosi.value = 0
    plant = Plant(dut, tt_params())
    plant.start()
    await Timer(1, unit="ps")
    for k in range(210):
        if k == 5:
            dut.rst_n.value = 1
        for name in OUTPUTS:
            value = getattr(dut, name).value
            assert value.is_resolvable, f"{name} = {value} at {get_sim_time('ns')} ns"
        await Timer(10, unit="ns")


@cocotb.test()
async def n12_found(dut):
    """DR-1: N = 12 finds the curves' band and locks."""
    plant = await power_up(dut, n=12)
    await lock_at(dut, plant, 12)


@cocotb.test()
async def n16_found(dut):
    """DR-1: N = 16 finds the curves' band and locks. DR-3: every 1024-cycle window opens at least 2.0 us
    after vctrl_set's level was set (the count reads fb 1.5 cycles late through the synchroniser)."""
    plant = await power_up(dut, n=16)
    opens = []

    async def windows():
        while True:
            await RisingEdge(dut.meas_counting)
            if unsigned(dut.meas_window) == 1024:
                opens.append(plant.now() - 1.5 / F_REF)
    cocotb.start_soon(windows())
    await lock_at(dut, plant, 16)
    levels = [t for (_, a), (t, b) in zip(plant.history, plant.history[1:]) if a["vset_sel"] != b["vset_sel"]]
    gaps = [t - max(x for x in levels if x < t) for t in opens]
    dut._log.info(f"1024-cycle windows open {', '.join(f'{g * 1e6:.3f}' for g in gaps)} us after their level")
    assert len(opens) >= 4 and min(gaps) >= 2.0e-6 - 1e-12


@cocotb.test()
async def out_of_band_err(dut):
    """The specification's case, a target outside every band: the ring scaled so that band 31 tops out 5 %
    under 800 MHz at the 1.25 V guard level (0.517 of the tt curves). err rises and the pump is off."""
    p = tt_params()
    plant = await power_up(dut, n=16, ring_scale=0.95 * 800e6 / p.ring.f(31, p.vset[4]))
    assert possible_bands(plant.loop.p, 16) == {None}, "the case is not outside every band"
    await until(dut, "err", 1, T_CAL_US)
    dut._log.info(f"err {(get_sim_time('ps') - plant.t_reset) * 1e-6:.2f} us after reset")
    await Timer(200, unit="ns")
    assert unsigned(dut.en_cp) == 0 and unsigned(dut.lock) == 0 and unsigned(dut.pfd_rst) == 1
    assert unsigned(dut.band_byp) == 1, "parked on err with the band low-pass in (DR-21)"


@cocotb.test()
async def top_band_end(dut):
    """DR-10: 800 MHz just inside the top band's end (0.3 % under band 31 at the 1.25 V guard level)."""
    p = tt_params()
    scale = 800e6 / p.ring.f(31, p.vset[4]) * 1.003
    plant = await power_up(dut, n=16, ring_scale=scale)
    assert possible_bands(plant.loop.p, 16) == {31}
    await lock_at(dut, plant, 16)


@cocotb.test()
async def slow_ring_loses_lock(dut):
    """DR-9: locked, then the loop pinned at the pump's top end and the ring made 1 % slow: loss of lock."""
    plant = await power_up(dut, n=14)
    await lock_at(dut, plant, 14)
    loop = plant.loop
    loop.p.v_high = loop.v1 - 0.1 + 0.005      # the up current is gone 5 mV above today's vctrl
    loop.p.ring_scale = 0.99
    waited = await until(dut, "lol", 1, 20)
    dut._log.info(f"loss of lock {waited * 1e6:.2f} us after the pin and the slow ring")
    assert unsigned(dut.lock) == 0


@cocotb.test()
async def standby_held_until_lock(dut):
    """Standby asked during the search is held until lock, then honoured (DR-16); wake locks again."""
    plant = await power_up(dut)
    await Timer(5, unit="us")
    dut.standby.value = 1
    await until(dut, "lock", 1, T_CAL_US)
    t_lock = plant.now()
    early = [t for t, c in plant.history if t < t_lock - 1e-9 and c["en_ring"] == 0]
    assert not early, f"ring off at {early[0] * 1e6:.2f} us, before lock at {t_lock * 1e6:.2f} us"
    await until(dut, "en_ring", 0, 0.2)
    await Timer(30, unit="ns")
    c = plant.controls()
    assert (c["pfd_rst"], c["div_rst_n"], c["en_cp"], unsigned(dut.en_bias)) == (1, 0, 1, 1)
    await Timer(3, unit="us")
    dut.standby.value = 0
    waited = await until(dut, "lock", 1, 2)
    dut._log.info(f"wake to lock {waited * 1e6:.3f} us")


@cocotb.test()
async def n_written_while_locked(dut):
    """N written while locked restarts the search: N = 12, then 16, each in its own band; SPI read-back."""
    plant = await power_up(dut, n=12)
    await lock_at(dut, plant, 12)
    status = await spi(dut, False, REG_STATUS)
    assert status & 0x7 == 0x1, f"status {status:#04x}: lock bit not read back"
    assert await spi(dut, False, REG_BAND) == unsigned(dut.band)
    assert await spi(dut, False, REG_TRIM) == unsigned(dut.trim)
    await spi(dut, True, REG_N, 4)
    assert unsigned(dut.lock) == 0
    written = get_sim_time("ps")
    await lock_at(dut, plant, 16)
    dut._log.info(f"locked again {(get_sim_time('ps') - written) * 1e-6:.2f} us after the write of N")
    assert await spi(dut, False, REG_N) == 4


@cocotb.test()
async def wake_eight_phases(dut):
    """DR-8, review case 4: standby and wake at eight phases of the reference; lock inside 2 us of each wake."""
    plant = await power_up(dut)
    await lock_at(dut, plant, 14)
    mark = len(plant.history)
    times = []
    for k in range(8):
        dut.standby.value = 1
        await until(dut, "en_ring", 0, 0.2)
        await Timer(2000 + 310 * k, unit="ns")
        await RisingEdge(dut.ref_clk)
        if k:
            await Timer(2500 * k, unit="ps")
        dut.standby.value = 0
        try:
            times.append(await until(dut, "lock", 1, 2))
        except cocotb.triggers.SimTimeoutError:
            times.append(None)
        await Timer(1, unit="us")
        assert unsigned(dut.lol) == 0, f"wake {k}: loss of lock"
    dut._log.info("wake to lock (us): " + ", ".join("none" if t is None else f"{t * 1e6:.3f}" for t in times))
    assert all(t is not None and t <= 2e-6 for t in times), f"wake to lock over 2 us: {times}"
    releases = release_times(plant.history[mark - 1:])
    assert len(releases) == 8, f"{len(releases)} divider releases for 8 wakes"
    for t_div, t_pfd in releases:
        assert round(t_div * 2 * F_REF) % 2 == 0, f"divider released at {t_div * 1e9:.1f} ns, not on a rising edge"
        assert t_pfd is not None and round((t_pfd - t_div) * 2 * F_REF) == 1, \
            f"pfd_rst released at {t_pfd} after the divider at {t_div}: not the next falling edge"


def release_times(history):
    """(divider release, detector release) pairs from the plant's control history: the times (s) of each
    div_rst_n rise and of the pfd_rst fall that follows it."""
    out = []
    for (_, before), (t, now) in zip(history, history[1:]):
        if not before["div_rst_n"] and now["div_rst_n"]:
            out.append([t, None])
        if before["pfd_rst"] and not now["pfd_rst"] and out and out[-1][1] is None:
            out[-1][1] = t
    return out


@cocotb.test()
async def fb_at_reference_edge(dut):
    """Review case 5: with ring jitter from the loop's release on, fb edges fall on both sides of the
    reference edge within +-100 ps; lock is still reported and holds, with no loss of lock."""
    plant = await power_up(dut)
    await until(dut, "vset_en", 0, T_CAL_US)
    plant.loop.ring_jitter = 1e-12
    await lock_at(dut, plant, 14)
    first = len(plant.loop.fb_edges)
    await Timer(6, unit="us")
    assert unsigned(dut.lock) == 1 and unsigned(dut.lol) == 0
    offsets = [(t + 10e-9) % 20e-9 - 10e-9 for t in plant.loop.fb_edges[first:]]
    dut._log.info(f"fb against ref over {len(offsets)} edges: {min(offsets) * 1e12:+.1f} .. "
                  f"{max(offsets) * 1e12:+.1f} ps")
    assert len(offsets) > 250 and max(abs(x) for x in offsets) <= 100e-12
    assert min(offsets) < 0 < max(offsets), "fb never crosses the reference edge: the case tests nothing"


BYPASS_WATCH = ("band_byp", "vset_en", "en_ring", "lock", "lol")


def changes(samples, name):
    """[(time, value)] of each change of output `name` in samples of (time, rising, {output: value}): the time
    of the first sample that shows the new value."""
    return [(t, now[name]) for (_, _, before), (t, _, now) in zip(samples, samples[1:]) if before[name] != now[name]]


def bypass_expected(samples):
    """DR-21's rule for band_byp as the changes the other outputs call for: 0 where vctrl_set lets vctrl go
    (vset_en's first fall), 1 at standby entry (en_ring's first fall), 0 where lock is reported after the wake
    (lock's first rise after that), 1 where loss of lock returns to the search (vset_en's rise with lol)."""
    let_go = next(t for t, v in changes(samples, "vset_en") if v == 0)
    standby = next(t for t, v in changes(samples, "en_ring") if v == 0)
    relock = next(t for t, v in changes(samples, "lock") if v == 1 and t > standby)
    search = next(t for t, v in changes(samples, "vset_en") if v == 1 and t > relock)
    return [(let_go, 0), (standby, 1), (relock, 0), (search, 1)]


@cocotb.test()
async def band_bypass(dut):
    """DR-21: the band low-pass's bypass (band_byp) closed from reset through the search and the guard and gain
    counts, open from vctrl's release through acquisition and lock, closed from standby entry through the
    wake until lock is reported, open again, and closed when loss of lock returns to the search (auto-relock).
    On every ref_clk edge of the case: never open while vset_en is 1, and changing on rising edges only."""
    samples = []

    async def watch():
        while True:
            for edge, rising in ((RisingEdge, 1), (FallingEdge, 0)):
                await edge(dut.ref_clk)
                await ReadOnly()
                samples.append((get_sim_time("ps") * 1e-12, rising,
                                {name: unsigned(getattr(dut, name)) for name in BYPASS_WATCH}))

    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    assert unsigned(dut.band_byp) == 1, "bypass open in reset"
    cocotb.start_soon(watch())
    plant = await power_up(dut)
    await lock_at(dut, plant, 14)
    await Timer(5, unit="us")
    dut.standby.value = 1
    await until(dut, "en_ring", 0, 0.2)
    await Timer(3, unit="us")
    dut.standby.value = 0
    waited = await until(dut, "lock", 1, 2)
    await Timer(5, unit="us")
    loop = plant.loop                            # slow_ring_loses_lock's pin: loss of lock, back to the search
    loop.p.v_high = loop.v1 - 0.1 + 0.005
    loop.p.ring_scale = 0.99
    await until(dut, "lol", 1, 20)
    await Timer(2, unit="us")

    open_forced = [t for t, _, v in samples if v["vset_en"] and not v["band_byp"]]
    assert not open_forced, f"band_byp 0 with vset_en 1 at {open_forced[0] * 1e6:.3f} us"
    falling = [t for (t, rising, v), (_, _, w) in zip(samples[1:], samples) if not rising
               and v["band_byp"] != w["band_byp"]]
    assert not falling, f"band_byp changed on a falling edge at {falling[0] * 1e6:.3f} us"
    assert samples[0][2]["band_byp"] == 1
    got, want = changes(samples, "band_byp"), bypass_expected(samples)
    t0 = plant.t_reset * 1e-12
    dut._log.info("band_byp after reset: " + ", ".join(f"{v} at {(t - t0) * 1e6:.3f} us" for t, v in got)
                  + f"; wake to lock {waited * 1e6:.3f} us")
    assert got == want, f"band_byp changed at {got}, the rule gives {want}"


async def watch_lock(dut, falls):
    """Times (s) of every fall of lock, appended to falls."""
    while True:
        await FallingEdge(dut.lock)
        falls.append(get_sim_time("ps") * 1e-12)


@cocotb.test()
async def spi_n_out_of_range(dut):
    """A write of N outside 12..16 (data 8, 9, 5 and 255, s above 4) is refused: s, the search and the lock
    kept, and STATUS bit 3 reads 1 until a whole read of STATUS clears it. A write inside the range is then
    taken and leaves bit 3 at 0."""
    plant = await power_up(dut, n=14)
    await lock_at(dut, plant, 14)
    falls = []
    cocotb.start_soon(watch_lock(dut, falls))
    for data in (8, 9, 5, 0xFF):
        await spi(dut, True, REG_N, data)
        await Timer(200, unit="ns")
        assert unsigned(dut.s) == 2, f"a write of {data} moved s to {unsigned(dut.s)}"
        assert unsigned(dut.lock) == 1 and not falls, f"a write of {data} dropped lock"
        assert await spi(dut, False, REG_N) == 2
        status = await spi(dut, False, REG_STATUS)
        assert status == 0x89, f"status {status:#04x} after a write of {data}: locked with bit 3 set wanted (0x89)"
        status = await spi(dut, False, REG_STATUS)
        assert status == 0x81, f"status {status:#04x} at the second read: bit 3 not cleared by the first"
    await spi(dut, True, REG_N, 4)
    assert unsigned(dut.s) == 4 and unsigned(dut.lock) == 0
    status = await spi(dut, False, REG_STATUS)
    assert status & 0x08 == 0, f"status {status:#04x}: bit 3 set by a write inside the range"
    dut._log.info("writes of 8, 9, 5 and 255 refused with lock held; N = 16 then taken, the search restarted")


@cocotb.test()
async def spi_frame_cut_short(dut):
    """Frames cut short by spi_csn (1, 8, 12 and 15 of their 16 sclk cycles) change no register: N, CONFIG,
    WAKE_WAIT and WAKE_HOLD read back their reset values, the lock holds, and a STATUS read cut short keeps
    a refusal's bit 3."""
    plant = await power_up(dut)
    await lock_at(dut, plant, 14)
    falls = []
    cocotb.start_soon(watch_lock(dut, falls))
    writes = ((REG_N, 4, 15), (REG_N, 0, 8), (REG_RELOCK, 0, 12), (REG_WAKE_WAIT, 0x55, 15),
              (REG_WAKE_HOLD, 0x00, 1), (REG_WAKE_HOLD, 0x00, 15))
    for address, data, bits in writes:
        await spi(dut, True, address, data, bits=bits)
    values = [await spi(dut, False, a) for a in (REG_N, REG_RELOCK, REG_WAKE_WAIT, REG_WAKE_HOLD)]
    assert values == [2, 1, 2, 64], f"N, CONFIG, WAKE_WAIT, WAKE_HOLD read {values} after cut frames, not [2, 1, 2, 64]"
    assert unsigned(dut.s) == 2 and unsigned(dut.lock) == 1 and not falls, "a cut frame dropped lock or moved s"

    await spi(dut, True, REG_N, 8)
    assert unsigned(dut.s) == 2 and unsigned(dut.lock) == 1, "a write of 8 taken as N (spi_n_out_of_range)"
    await spi(dut, False, REG_STATUS, bits=12)
    status = await spi(dut, False, REG_STATUS)
    assert status == 0x89, f"status {status:#04x}: a STATUS read cut short cleared bit 3 (0x89 wanted)"
    dut._log.info(f"{len(writes)} cut writes and a cut STATUS read changed nothing; lock held")


@cocotb.test()
async def fb_absent_err(dut):
    """A dead ring or divider: fb_clk held low from reset ends in err after the search, and fb_clk held high
    while locked (auto-relock on) in loss of lock, a new search and err. Each inside the longest calibration
    by count, 2 + 50 + 7 x 83 + 6 x 1127 reference cycles; parked with the pump off, and STATUS reads err."""
    bound_us = math.ceil((2 + 50 + 7 * 83 + 6 * 1127) / F_REF * 1e6)
    plant = await power_up(dut)
    plant.hold_fb(0)
    waited = await until(dut, "err", 1, bound_us)
    await Timer(5, unit="us")
    assert unsigned(dut.en_cp) == 0 and unsigned(dut.lock) == 0 and unsigned(dut.div_rst_n) == 0
    status = await spi(dut, False, REG_STATUS)
    assert status & 0xF4 == 0xB4, f"status {status:#04x}: err state (11) and err bit wanted"
    first = waited

    plant.fb_stuck = None                       # fb back; a write of N clears err and searches again
    await spi(dut, True, REG_N, 2)
    assert unsigned(dut.err) == 0
    await lock_at(dut, plant, 14)
    plant.hold_fb(1)
    await until(dut, "lol", 1, 0.2)
    waited = await until(dut, "err", 1, bound_us)
    await Timer(5, unit="us")
    assert unsigned(dut.en_cp) == 0 and unsigned(dut.lock) == 0 and unsigned(dut.lol) == 1
    dut._log.info(f"fb low from reset: err {first * 1e6:.2f} us after reset; fb high while locked: err "
                  f"{waited * 1e6:.2f} us after loss of lock (bound {bound_us:.2f} us)")


REF_STOP_CYCLES = 500


@cocotb.test()
async def ref_stops_while_locked(dut):
    """ref_clk stopped for 500 cycles (10 us) while locked at N = 14: the logic's outputs hold, lock included,
    and an SPI read meanwhile returns 0; the ring keeps running and the model gives its frequency. When
    ref_clk returns, loss of lock within 4 cycles, the search again (auto-relock) and lock."""
    plant = await power_up(dut, n=14)
    await lock_at(dut, plant, 14)
    edges = plant.loop.fb_edges
    f_locked = 14 / (edges[-1] - edges[-2])
    t_stop, t_start = plant.stop_reference(REF_STOP_CYCLES)
    await Timer(round((t_stop - plant.now()) * 1e12) + 1000, unit="ps")
    frozen = {name: unsigned(getattr(dut, name)) for name in OUTPUTS}
    assert frozen["lock"] == 1
    status = await spi(dut, False, REG_STATUS)
    assert status == 0, f"status {status:#04x} read with ref_clk stopped"
    moved = []
    while plant.now() < t_start - 100e-9:
        now = {name: unsigned(getattr(dut, name)) for name in OUTPUTS}
        moved += [name for name in OUTPUTS if now[name] != frozen[name]]
        await Timer(100, unit="ns")
    assert not moved, f"outputs moved with ref_clk stopped: {sorted(set(moved))}"
    during = [t for t in edges if t_stop < t < t_start]
    assert len(during) > 100, f"{len(during)} fb edges while ref_clk was stopped: the ring stopped"
    f_end = 14 / (during[-1] - during[-2])
    after = [t for t in during if t > t_stop + 1e-6][:2]
    f_1us = 14 / (after[1] - after[0])
    v_end = plant.loop.v1

    await Timer(round((t_start - plant.now()) * 1e12), unit="ps")
    waited = await until(dut, "lol", 1, 4 / F_REF * 1e6)
    assert unsigned(dut.lock) == 0
    relock = await until(dut, "lock", 1, T_CAL_US)
    dut._log.info(f"ring {f_locked / 1e6:.1f} MHz locked; with ref_clk stopped {len(during)} fb edges, "
                  f"{f_1us / 1e6:.1f} MHz 1 us into the stop, {f_end / 1e6:.1f} MHz and vctrl {v_end:.3f} V at the end of the stop; lol "
                  f"{waited * 1e9:.0f} ns after ref_clk returned, lock again {relock * 1e6:.2f} us later")
