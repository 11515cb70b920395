#!/usr/bin/env python3
"""Ring bench (rows band_low, band_high, band_overlap, divider_every_band): plarx_ring as the PLL holds it
(bias_gen's own current, the nine loaded buffers with their dummies, the divider: DR-5), with the drawn
ring_core and ring_bias extracted.

    python3 benches/ring.py                  under signoff (SIGNOFF_* set)
    python3 benches/ring.py --corner tt      by hand: build/kit/tt.spice, build/netlist/ and build/extracted/merged/

The bench's assumption: the band DAC is monotonic, every band faster than the one below at every level (so
in every run so far), and every band faster at a higher vctrl. It is checked wherever two neighbouring points
are measured, and a violation exits non-zero (rising_bands). Under it a band above the first one at MID_ABOVE
or more at 0.45 V bears on no row: fmin is band 0's, fmax band 31's, no pair from there up reaches into
600..800 MHz, and the search's probe is fast there at every N, so the divider needs only the highest band it
can probe (highest_probe). So the bands run at the guard levels 0.45 and 1.25 V (DR-10, DR-12) are 0, 1, 2, ...
up to that first fast one (with DECK_HIGH's margin), the highest probe, and band 31 (level_bands).
Each runs from its dc point (vctrl forced, a kick into p0); f is ph0's mean period over MEAS periods after
SETTLE periods. One ngspice run steps through them with alter and stops by itself (level_deck); each
transient's length follows a frequency measured before it (the control language's meas), so a slow corner
gets the same number of cycles as a fast one, and so does its largest step (a 50th of a period).
A second run measures mid, 0.85 V, at the bands a figure needs (mid_bands: the pairs judged for overlap, and
every band slow enough at 0.45 V that the search's probe there could be slow).
The divider is checked at the compliance end 1.35 V, the most the pump can drive, in a third ngspice run,
with the divider released, at N = 12 and 16, the ratios the row names: at each N, at the bands the loop can
end on for the target N x 50 MHz (the band the search ends on, the next one up that it compares, and the
neighbours DR-12's in-band test may move to), and at the fastest band DR-1's search probes at any N (at mid,
so every probe runs below that band's top). The ring's cycles from fb's wake edge to the next must be N
within 0.1 %.
Under signoff the drawn ring_core and ring_bias are their extraction (signoff/plarx.toml); by hand too,
unless PLARX_SCHEMATIC=1 (the schematic with estimated wire loads).

    fmin_mhz    = min_b f(b, 0.45) = f(0, 0.45)      fmax_mhz = max_b f(b, 1.25) = f(31, 1.25)
    overlap_pct = min over adjacent (b, b+1) whose ranges reach into 600..800 MHz of
                  (f_b(1.25) - f_b+1(0.45)) / (f_b+1(0.85) - f_b(0.85)) x 100
    div_errors  = count of (band, N) whose fb period is not N ring periods within 0.1 %
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.bench import W_SEARCH, Bench, bits, logic  # noqa: E402
from benches.calibrate import count  # noqa: E402
from benches.edges import WrdataError, read_wrdata, rising_edges  # noqa: E402
from benches.ngspice import SimError, echo, run  # noqa: E402

LEVELS = (0.45, 0.85, 1.25)   # guard levels and mid (DR-12)
V_TOP = 1.35                  # compliance end: the most the pump can drive
BANDS = range(32)
NS = (12, 16)                 # s = 0 and 4
BAND_LO, BAND_HI = 600e6, 800e6
MID_ABOVE = 840e6             # 0.45 V frequency above which a band's mid point is needed by no figure (mid_bands)
DECK_HIGH = 1.02              # the levels run stops after the first band whose 0.45 V f, as the run reads it (its
                              # rising edges 3..5), is MID_ABOVE x this or more: that reading is 0.07..0.24 % above
                              # frequency()'s at tt (levels run of 2026-12-22, commit 59b100e), and up to 1 % where
                              # the third period is still short (ff_cold); the bench checks that it went far enough
DIV_TOL = 1e-3
SETTLE, MEAS = 3, 3           # periods dropped after the kick (at ff_cold the third is still 1 % short), averaged
FB_PERIODS = 1                # fb periods checked from the wake edge on
TOP_MORE = 1                  # ring periods a top run lasts past the wake and the fb periods, for the ring edge after
                              # fb's last edge: 2.29..2.56 periods are left past that fb edge at tt (signoff sim
                              # signoff/plarx.toml ring --corner tt, 2026-12-22, commit 38eb7ce; SETTLE + 2 until then)
SPREAD = 0.01                 # largest spread of the measured periods: settled
STEPS = 50                    # trap's largest step: a 50th of the period last measured (the house rule for frequency);
                              # a fixed 40 ps (18 steps a cycle at the top band) cost ff_cold twice the Newton iterations
                              # in rejected steps (docs/failures/ring-step-coarser-than-the-cycle.md)
STEP_FIRST = 40e-12           # band 0 at 0.45 V, the slowest point (324.57 MHz at ss_hot in CI b1977e3: 62 ps would
                              # be a 50th)
T_FIRST = 26e-9               # band 0 at 0.45 V, no frequency known yet: RING_CYCLES periods at 300 MHz and 1 ns (its
                              # 7th rising edge at 17.0 ns at tt, 2026-12-22, commit 59b100e; 40 ns until then)
RING = ("xtop vdd 0 en_bias en_ring band_byp vctrl b4 b3 b2 b1 b0 div_rst_n s2 s1 s0 "
        "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb ib_cp plarx_ring\n"
        "rcp ib_cp 0 60k   ; stands for the pump's bias diode\n")
SAVE = "save v(ph0)"          # only what the runs read: with every vector kept a phases run took a sixth longer
KICK = "ikick xtop.p0 0 pulse(0 200u 0.1n 0.1n 0.1n 0.3n 1)"   # breaks the ring's symmetric dc point
T_REL = 0.5e-9                # divider released


class MeasureError(ValueError):
    """An edge train that does not give the figure: too few edges, unsettled, out of order."""


def frequency(t_edges, settle=SETTLE, meas=MEAS, spread=SPREAD):
    """f = meas / (t[settle + meas] - t[settle]) from rising-edge times; the meas periods must agree within spread."""
    t = np.asarray(t_edges, float)
    if t.size < settle + meas + 1:
        raise MeasureError(f"{t.size} rising edges, {settle + meas + 1} needed")
    p = np.diff(t[settle:settle + meas + 1])
    if np.any(p <= 0):
        raise MeasureError("edge times out of order")
    if (p.max() - p.min()) / p.mean() > spread:
        raise MeasureError(f"periods not settled: {p.min() * 1e12:.1f}..{p.max() * 1e12:.1f} ps")
    return meas / (t[settle + meas] - t[settle])


def divide_ratios(t_ring, t_fb, periods=FB_PERIODS):
    """Ring cycles in each of the first `periods` fb periods from the wake edge on (fb edges 0, 1, ...): the
    ring's cycle count at an fb edge is interpolated linearly between the ring's rising edges."""
    t_ring, t_fb = np.asarray(t_ring, float), np.asarray(t_fb, float)
    if t_fb.size < periods + 1:
        raise MeasureError(f"{t_fb.size} fb edges, {periods + 1} needed")
    ends = t_fb[:periods + 1]
    if ends[0] < t_ring[0] or ends[-1] > t_ring[-1]:
        raise MeasureError("fb edges outside the ring's edges")
    cycles = np.interp(ends, t_ring, np.arange(t_ring.size))
    return np.diff(cycles)


def rising_bands(f):
    """The bench's assumption, checked: at every level, each band measured is faster than the nearest measured band
    below it; and each band is faster at a higher level. f: {(band, level): f}."""
    bands = sorted({b for b, _ in f})
    for v in sorted({v for _, v in f}):
        at = [b for b in bands if (b, v) in f]
        for lower, upper in zip(at, at[1:]):
            if f[(upper, v)] <= f[(lower, v)]:
                raise MeasureError(f"band {upper} ({f[(upper, v)] / 1e6:.2f} MHz) is not above band {lower} "
                                   f"({f[(lower, v)] / 1e6:.2f} MHz) at {v} V: the band DAC is not monotonic")
    for b in bands:
        at = sorted(v for a, v in f if a == b)
        for lower, upper in zip(at, at[1:]):
            if f[(b, upper)] <= f[(b, lower)]:
                raise MeasureError(f"band {b} is not faster at {upper} V than at {lower} V")


def judged_pairs(f, lo=BAND_LO, hi=BAND_HI):
    """The bands b whose pair (b, b+1) reaches into lo..hi (f_b(0.45) <= hi and f_b+1(1.25) >= lo), from
    f[(band, level)] at the guard levels. A band not measured is at least as fast as the nearest measured one below
    (rising_bands): from the first band above hi at 0.45 V up, no pair is judged. A judged pair with a band not
    measured raises MeasureError."""
    v0, _, v1 = LEVELS
    bands = sorted({b for b, _ in f})
    pairs = []
    for b in range(bands[0], bands[-1]):
        below = max(a for a in bands if a <= b)
        if f[(below, v0)] > hi:
            continue
        if b not in bands or b + 1 not in bands:
            raise MeasureError(f"bands {b} and {b + 1} may reach into {lo / 1e6:.0f}..{hi / 1e6:.0f} MHz: "
                               "both must be measured")
        if f[(b + 1, v1)] >= lo:
            pairs.append(b)
    return pairs


def band_figures(f, lo=BAND_LO, hi=BAND_HI):
    """fmin, fmax and overlap (%) from f[(band, level)] at LEVELS; the pairs judged reach into lo..hi."""
    bands = sorted({b for b, _ in f})
    v0, vm, v1 = LEVELS
    fmin = min(f[(b, v0)] for b in bands)
    fmax = max(f[(b, v1)] for b in bands)
    ratios = []
    for b in judged_pairs(f, lo, hi):
        spacing = f[(b + 1, vm)] - f[(b, vm)]
        if spacing <= 0:
            raise MeasureError(f"band {b + 1} is not above band {b} at {vm} V")
        ratios.append(100 * (f[(b, v1)] - f[(b + 1, v0)]) / spacing)
    if not ratios:
        raise MeasureError(f"no adjacent bands reach into {lo / 1e6:.0f}..{hi / 1e6:.0f} MHz")
    return fmin, fmax, min(ratios)


def search_bands(f_mid, ns=range(12, 17)):
    """(probes, ends) of the search for the targets n x F_REF: DR-1's probes (bits 16..1 of the band kept while
    the count of fb over W_SEARCH reference cycles stays below W_SEARCH), and the band it ends on with the next
    one up, which it compares, and the neighbours DR-12's in-band test may move to from either.
    f_mid: {band: f at mid}."""
    probes, ends = set(), set()
    for n in ns:
        def slow(b):   # a band with no mid point is fast at every N (mid_bands)
            return b in f_mid and count(f_mid[b], n, W_SEARCH) < W_SEARCH
        band = 0
        for bit in (16, 8, 4, 2, 1):
            probes.add(band | bit)
            if slow(band | bit):
                band |= bit
        ends.update(b for b in range(band - 1, band + 3) if b in BANDS)
    return probes, ends


def visited_bands(f_mid, ns=range(12, 17)):
    """Every band the search visits: its probes and the bands it can end on or move to (search_bands)."""
    probes, ends = search_bands(f_mid, ns)
    return sorted(probes | ends)


def highest_probe(first_fast):
    """The highest band the search can probe at any N when no band from first_fast up can be slow: the search with
    every band below first_fast slow, since a probe above a slow prefix is at most that prefix's next bit up."""
    probes, _ = search_bands({b: 0.0 for b in range(first_fast)})
    return max(probes)


def divider_bands(f_mid, ns=NS):
    """{N: the bands whose top the divider is checked at} at the ratios the row names (N = 12 and 16): at each N, the
    bands the loop can end on or move to at that N, where it counts at up to the compliance end, and the fastest
    band the search probes at any ratio (it probes at mid, below that band's top, so every probe's frequency is under
    the fastest one's top)."""
    probes, _ = search_bands(f_mid)
    return {n: sorted(search_bands(f_mid, (n,))[1] | {max(probes)}) for n in ns}


def common(bench, divider):
    sources = logic({"en_bias": 1, "en_ring": 1}, bench.vdd) + f"\nvctl vctrl 0 dc {LEVELS[0]}\n{KICK}"
    if not divider:   # held in reset, as the logic holds it while it forces vctrl
        return sources
    return sources.replace("vdiv_rst_n div_rst_n 0 dc 0",
                           f"vdiv_rst_n div_rst_n 0 pwl(0 0 {T_REL:.3g} 0 {T_REL + 50e-12:.3g} {bench.vdd})")


def band_lines(vdd, var):
    """Control lines that set the band sources b4..b0 from the control vector `var`."""
    out = []
    for i in range(5):
        out += [f"let bv = {vdd} * (floor({var} / {2 ** i}) - 2 * floor({var} / {2 ** (i + 1)}))",
                f"alter vb{i} dc = $&bv"]
    return out


def probe_lines(vdd, f_name, t_stop, step, first, last):
    """Control lines: one transient from the dc point; f_name = ph0's mean frequency between its rising edges
    `first` and `last` (a failed meas voids the run)."""
    return [f"tran {step:.3g} {t_stop:.4g} 0 {step:.3g}",
            f"meas tran ta when v(ph0)={vdd / 2} rise={first}", f"meas tran tb when v(ph0)={vdd / 2} rise={last}",
            f"let {f_name} = {last - first} / (tb - ta)", "destroy all"]


RING_CYCLES = SETTLE + MEAS + 1.5   # a level run's length in periods


def level_bands(last):
    """The bands the levels run measures when its run from band 0 up ends at band `last` (level_deck): 0..last, the
    highest band the search can then probe, and band 31 (fmax)."""
    return sorted(set(range(last + 1)) | {highest_probe(last), BANDS[-1]})


def level_deck(bench):
    """The bands that can bear on a row at the guard levels: 0, 1, 2, ... until one reads MID_ABOVE x DECK_HIGH or
    more at 0.45 V (the run prints that band as `last`), then the highest band the search can probe with no band
    from `last` up slow (highest_probe), and band 31 (level_bands). A 0.45 V run's length is RING_CYCLES periods of
    the frequency measured last at 0.45 V (the band below's: slower), its largest step a STEPS-th of that period; a
    1.25 V run's largest step is a STEPS-th of the same band's 0.45 V period, its length RING_CYCLES periods of the
    band below's at 1.25 V (band 0's: of its own at 0.45 V). A run ends past the edges it is measured on, and its
    points up to its end do not depend on where it ends: the same step from the same dc point."""
    vdd, half = bench.vdd, bench.vdd / 2
    lines = [SAVE, "set wr_singlescale", "set wr_vecnames", f"set tlow = {T_FIRST:.4g}", f"set slow = {STEP_FIRST:.4g}",
             "set f_low = 0", "let last = -1", "let going = 1"]

    def tran(name, length, step, lengths, steps):
        return [f"tran ${step} ${length} 0 ${step}", f"wrdata {name}.dat v(ph0)",
                f"meas tran ta when v(ph0)={half} rise={SETTLE}", f"meas tran tb when v(ph0)={half} rise={SETTLE + 2}",
                f"let tn = {RING_CYCLES:g} * (tb - ta) / 2 + 1n", f"let sn = (tb - ta) / {2 * STEPS}",
                "let fn = 2 / (tb - ta)", 'set f_now = "$&fn"',
                *(f'set {var} = "$&tn"' for var in lengths), *(f'set {var} = "$&sn"' for var in steps),
                "destroy all"]

    def band_runs(band):
        # the 0.45 V run sets the next band's first length too (the next band is faster), and band 0's 1.25 V length
        return [*(f"alter v{p} dc={vdd * bit}" for p, bit in bits("b", band).items()),
                f"alter vctl dc={LEVELS[0]}",
                *tran(f"b{band}_v0", "tlow", "slow", ("tlow", "thigh") if band == 0 else ("tlow",), ("slow", "shigh")),
                "set f_low = $f_now",
                f"alter vctl dc={LEVELS[2]}", *tran(f"b{band}_v2", "thigh", "shigh", ("thigh",), ())]

    for band in BANDS:
        lines += ["if going = 1", *band_runs(band), f"let last = {band}",
                  f"if $f_low >= {MID_ABOVE * DECK_HIGH:.6g}", "let going = 0", "end", "end"]
    # the highest probe for the band the run stopped at (none past 31: that is band 31 itself)
    jumps = {}
    for last in BANDS:
        top = highest_probe(last)
        if top > last:
            jumps.setdefault(top, []).append(last)
    for top, lasts in sorted(jumps.items()):
        assert top < BANDS[-1] and lasts == list(range(lasts[0], top)), (top, lasts)
        lines += [f"if last >= {lasts[0]}", f"if last < {top}", *band_runs(top), "end", "end"]
    lines += [f"if last < {BANDS[-1]}", *band_runs(BANDS[-1]), "end", echo("last"), 'echo "@@ done = 1"']
    return bench.deck("ring bench: the bands that can bear on a row at the guard levels", common(bench, False),
                      "\n".join(lines), top=False, body=RING)


def mid_bands(f, lo=BAND_LO, hi=BAND_HI):
    """Bands whose mid-level frequency a figure needs, from f[(band, level)] at the guard levels: both bands of
    each pair band_figures judges, and every band whose 0.45 V frequency is under MID_ABOVE: above it f at mid
    is above 16 x 50 MHz by more than a count in 64, so the search's probe there is fast at every N (DR-1)."""
    v0 = LEVELS[0]
    need = {b for b, v in f if v == v0 and f[(b, v)] < MID_ABOVE}
    for b in judged_pairs(f, lo, hi):
        need.update((b, b + 1))
    return sorted(need)


def mid_deck(bench, f, bands):
    """The given bands at mid; each run's largest step is a STEPS-th of the period at the mean of its guard levels'
    frequencies, its length RING_CYCLES periods of the band below's at mid (the first band's: of its own at 0.45 V)."""
    vdd, half = bench.vdd, bench.vdd / 2
    v0, vm, v1 = LEVELS
    lines = [SAVE, "set wr_singlescale", "set wr_vecnames", f"alter vctl dc={vm}",
             f"set tmid = {RING_CYCLES / f[(bands[0], v0)] + 1e-9:.4g}"]
    for band in bands:
        step = 2 / (STEPS * (f[(band, v0)] + f[(band, v1)]))
        lines += [f"alter v{p} dc={vdd * bit}" for p, bit in bits("b", band).items()]
        lines += [f"tran {step:.4g} $tmid 0 {step:.4g}", f"wrdata b{band}_v1.dat v(ph0)",
                  f"meas tran ta when v(ph0)={half} rise={SETTLE}",
                  f"meas tran tb when v(ph0)={half} rise={SETTLE + 2}",
                  f"let tn = {RING_CYCLES:g} * (tb - ta) / 2 + 1n", 'set tmid = "$&tn"', "destroy all"]
    lines += ['echo "@@ done = 1"']
    return bench.deck("ring bench: the bands the figures need at mid", common(bench, False), "\n".join(lines),
                      top=False, body=RING)


def top_deck(bench, f_high, runs):
    """The divider at the top (V_TOP) of each band of runs {N: bands}, at that N; f_high {band: f at LEVELS[-1]}: each
    run lasts the wake and FB_PERIODS fb periods at that (lower) frequency, and TOP_MORE ring periods more."""
    vdd = bench.vdd
    lines = [SAVE + " v(fb)", "set wr_singlescale", "set wr_vecnames", f"alter vctl dc={V_TOP}"]
    for band in sorted({b for bands in runs.values() for b in bands}):
        f = f_high[band]
        lines += [f"alter v{p} dc={vdd * bit}" for p, bit in bits("b", band).items()]
        for n in (n for n in NS if band in runs.get(n, ())):
            t_stop = T_REL + ((FB_PERIODS + 1) * n + TOP_MORE) / f
            step = 1 / (STEPS * f)
            lines += [f"alter vs{i} dc={vdd * ((n - 12 >> i) & 1)}" for i in range(3)]
            lines += [f"tran {step:.3g} {t_stop:.4g} 0 {step:.3g}", f"wrdata b{band}_n{n}.dat v(ph0) v(fb)",
                      "destroy all"]
    lines += ['echo "@@ done = 1"']
    return bench.deck("ring bench: the divider at the top of the bands the search visits", common(bench, True),
                      "\n".join(lines), top=False, body=RING)


def edges(folder, name, col, vdd):
    try:
        d = read_wrdata(folder / f"{name}.dat", ["v(ph0)", col])
    except (OSError, WrdataError) as e:
        raise MeasureError(str(e)) from e
    return rising_edges(d["time"], d["v(ph0)"], vdd / 2), rising_edges(d["time"], d[col], vdd / 2)


def level_figures(folder, vdd, bands=BANDS, levels=(0, 1, 2)):
    """f[(band, LEVELS[k])] for k in levels from the level runs' files."""
    f = {}
    for band in bands:
        for k, v in ((k, LEVELS[k]) for k in levels):
            t, _ = edges(folder, f"b{band}_v{k}", "v(ph0)", vdd)
            try:
                f[(band, v)] = frequency(t)
            except MeasureError as e:
                raise MeasureError(f"band {band}, vctrl {v} V: {e}") from None
    return f


def guard_figures(folder, vdd, last):
    """f at the guard levels of level_bands(last) from the levels run's files; the run must have gone up to a band at
    MID_ABOVE or more at 0.45 V (as frequency() reads it), or to band 31."""
    if last not in BANDS or last != int(last):
        raise MeasureError(f"the levels run printed last = {last}")
    last = int(last)
    f = level_figures(folder, vdd, bands=level_bands(last), levels=(0, 2))
    rising_bands(f)
    if last < BANDS[-1] and f[(last, LEVELS[0])] < MID_ABOVE:
        raise MeasureError(f"the levels run stopped at band {last}, {f[(last, LEVELS[0])] / 1e6:.2f} MHz at "
                           f"{LEVELS[0]} V, under {MID_ABOVE / 1e6:.0f} MHz: DECK_HIGH is too small")
    return f


def top_figures(folder, vdd, runs):
    """{(band, n): (f_ring, ring cycles per fb period)} from the top run's files; runs {N: bands}."""
    out = {}
    for band in sorted({b for bands in runs.values() for b in bands}):
        for n in (n for n in NS if band in runs.get(n, ())):
            t_ring, t_fb = edges(folder, f"b{band}_n{n}", "v(fb)", vdd)
            try:
                out[(band, n)] = frequency(t_ring), divide_ratios(t_ring, t_fb)
            except MeasureError as e:
                raise MeasureError(f"band {band} top, N = {n}: {e}") from None
    return out


def clear(folder):
    """Remove the wave files an earlier run left in folder: this run reads only what it wrote."""
    for old in [*Path(folder).glob("b*_v[0-9].dat"), *Path(folder).glob("b*_n*.dat")]:
        old.unlink()


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", help="by hand only; under signoff the corner is signoff's")
    args = ap.parse_args()
    bench = Bench(args.corner, folder=ROOT / "build" / "run" / "benches" / "ring" / args.corner)
    v0, vm, v1 = LEVELS
    clear(bench.folder)
    try:
        last = run(level_deck(bench), bench.folder, "levels", ["last", "done"])["last"]
        f = guard_figures(bench.folder, bench.vdd, last)
        mids = mid_bands(f)
        run(mid_deck(bench, f, mids), bench.folder, "mids", ["done"])
        f.update(level_figures(bench.folder, bench.vdd, bands=mids, levels=(1,)))
        rising_bands(f)
        fmin, fmax, overlap = band_figures(f)
        runs = divider_bands({b: f[(b, vm)] for b in mids})
        tops = sorted({b for bands in runs.values() for b in bands})
        unknown = [b for b in tops if (b, v1) not in f]
        if unknown:
            raise MeasureError(f"bands {unknown} are to be checked at their top but were not run at {v1} V")
        run(top_deck(bench, {b: f[(b, v1)] for b in tops}, runs), bench.folder, "tops", ["done"])
        top = top_figures(bench.folder, bench.vdd, runs)
    except (SimError, MeasureError) as e:
        sys.exit(f"ring.py: {e}")
    wrong = [(b, n, r) for (b, n), (_, r) in top.items() if np.any(np.abs(r / n - 1) > DIV_TOL)]
    for band, n, r in wrong:
        print(f"# divider miscounts at band {band}'s top, N = {n}: ring cycles per fb period {np.round(r, 3)}")
    print(f"fmin_mhz = {fmin / 1e6:.2f}\nfmax_mhz = {fmax / 1e6:.2f}\noverlap_pct = {overlap:.2f}\n"
          f"div_errors = {len(wrong)}\ndiv_bands_checked = {len(tops)}")
    for band in BANDS:
        for v in LEVELS:
            if (band, v) in f:
                print(f"f_b{band}_{round(v * 100):03d}_mhz = {f[(band, v)] / 1e6:.2f}")
    for band in tops:   # from the band's first run (N = 12 where it has one)
        f_top = next(top[(band, n)][0] for n in NS if (band, n) in top)
        print(f"f_b{band}_{round(V_TOP * 100):03d}_mhz = {f_top / 1e6:.2f}")


if __name__ == "__main__":
    main()
