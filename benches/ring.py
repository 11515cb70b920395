#!/usr/bin/env python3
"""Ring bench (rows band_low, band_high, band_overlap, divider_every_band): plarx_ring as the PLL holds it
(bias_gen's own current, the nine loaded buffers with their dummies, the divider: DR-5), with the drawn
ring_core and ring_bias extracted.

    python3 benches/ring.py                  under signoff (SIGNOFF_* set)
    python3 benches/ring.py --corner tt      by hand: build/kit/tt.spice, build/netlist/ and build/extracted/merged/

Every band 0..31 runs from its dc point (vctrl forced, a kick into p0) at the guard levels 0.45 and 1.25 V
(DR-10, DR-12); f is ph0's mean period over MEAS periods after SETTLE periods. One ngspice run steps through
them with alter; each transient's length follows the last measured frequency (the control language's meas), so
a slow corner gets the same number of cycles as a fast one, and so does its largest step (a 50th of a period).
A second run measures mid, 0.85 V, at the bands a figure needs (mid_bands: the pairs judged for overlap, and
every band slow enough at 0.45 V that the search's probe there could be slow).
The bands the loop can end on for the targets N x 50 MHz at N = 12 and 16, the ratios the row names (the band
the search ends on, the next one up that it compares, and the neighbours DR-12's in-band test may move to), and
the fastest band DR-1's search probes at any N (at mid, so every probe runs below that band's top), then run at
the compliance end 1.35 V, the most the pump can drive, in a third ngspice run, with the divider released at
N = 12 and again at N = 16: the ring's cycles from fb's wake edge to the next must be N within 0.1 %.
Under signoff the drawn ring_core and ring_bias are their extraction (signoff/plarx.toml); by hand too,
unless PLARX_SCHEMATIC=1 (the schematic with estimated wire loads).

    fmin_mhz    = min_b f(b, 0.45)           fmax_mhz = max_b f(b, 1.25)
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
from benches.ngspice import SimError, run  # noqa: E402

LEVELS = (0.45, 0.85, 1.25)   # guard levels and mid (DR-12)
V_TOP = 1.35                  # compliance end: the most the pump can drive
BANDS = range(32)
NS = (12, 16)                 # s = 0 and 4
BAND_LO, BAND_HI = 600e6, 800e6
MID_ABOVE = 840e6             # 0.45 V frequency above which a band's mid point is needed by no figure (mid_bands)
DIV_TOL = 1e-3
SETTLE, MEAS = 3, 3           # periods dropped after the kick (at ff_cold the third is still 1 % short), averaged
FB_PERIODS = 1                # fb periods checked from the wake edge on
SPREAD = 0.01                 # largest spread of the measured periods: settled
STEPS = 50                    # trap's largest step: a 50th of the period last measured (the house rule for frequency);
                              # a fixed 40 ps (18 steps a cycle at the top band) cost ff_cold twice the Newton iterations
                              # in rejected steps (docs/failures/ring-step-coarser-than-the-cycle.md)
STEP_FIRST = 40e-12           # band 0 at 0.45 V, the slowest point (at least 360 MHz: 55 ps would be a 50th)
T_FIRST = 40e-9               # band 0 at 0.45 V: no frequency known yet
RING = ("xtop vdd 0 en_bias en_ring vctrl b4 b3 b2 b1 b0 div_rst_n s2 s1 s0 "
        "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb ib_cp plarx_ring\n"
        "rcp ib_cp 0 60k   ; stands for the pump's bias diode\n")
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


def band_figures(f, lo=BAND_LO, hi=BAND_HI):
    """fmin, fmax and overlap (%) from f[(band, level)] at LEVELS; the pairs judged reach into lo..hi."""
    bands = sorted({b for b, _ in f})
    v0, vm, v1 = LEVELS
    fmin = min(f[(b, v0)] for b in bands)
    fmax = max(f[(b, v1)] for b in bands)
    ratios = []
    for b in bands[:-1]:
        if f[(b, v0)] > hi or f[(b + 1, v1)] < lo:
            continue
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


def divider_bands(f_mid, ns=NS):
    """The bands whose top the divider is checked at, at the ratios the row names (N = 12 and 16): those the loop
    can end on or move to at those ratios, where it counts at up to the compliance end, and the fastest band the
    search probes at any ratio (it probes at mid, below that band's top, so every probe's frequency is under the
    fastest one's top)."""
    probes, _ = search_bands(f_mid)
    _, ends = search_bands(f_mid, ns)
    return sorted(ends | {max(probes)})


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


def level_deck(bench, bands=BANDS):
    """Every band at the guard levels; each run's length is RING_CYCLES periods of the frequency measured last,
    its largest step a STEPS-th of that period."""
    vdd, half = bench.vdd, bench.vdd / 2
    lines = ["set wr_singlescale", "set wr_vecnames", f"set tlow = {T_FIRST:.4g}", f"set slow = {STEP_FIRST:.4g}"]

    def tran(name, length, then):
        step = "s" + length[1:]
        return [f"tran ${step} ${length} 0 ${step}", f"wrdata {name}.dat v(ph0)",
                f"meas tran ta when v(ph0)={half} rise={SETTLE}", f"meas tran tb when v(ph0)={half} rise={SETTLE + 2}",
                f"let tn = {RING_CYCLES:g} * (tb - ta) / 2 + 1n", f"let sn = (tb - ta) / {2 * STEPS}",
                *(f'set {var} = "$&tn"' for var in then), *(f'set s{var[1:]} = "$&sn"' for var in then),
                "destroy all"]

    for band in bands:
        lines += [f"alter v{p} dc={vdd * bit}" for p, bit in bits("b", band).items()]
        # the 0.45 V run sets the next band's first length too: the next band is faster
        lines += [f"alter vctl dc={LEVELS[0]}", *tran(f"b{band}_v0", "tlow", ("tlow", "tmid")),
                  f"alter vctl dc={LEVELS[2]}", *tran(f"b{band}_v2", "tmid", ("tmid",))]
    lines += ['echo "@@ done = 1"']
    return bench.deck("ring bench: every band at the guard levels", common(bench, False), "\n".join(lines),
                      top=False, body=RING)


def mid_bands(f, lo=BAND_LO, hi=BAND_HI):
    """Bands whose mid-level frequency a figure needs, from f[(band, level)] at the guard levels: both bands of
    each pair band_figures judges, and every band whose 0.45 V frequency is under MID_ABOVE: above it f at mid
    is above 16 x 50 MHz by more than a count in 64, so the search's probe there is fast at every N (DR-1)."""
    v0, _, v1 = LEVELS
    bands = sorted({b for b, _ in f})
    need = {b for b in bands if f[(b, v0)] < MID_ABOVE}
    for b in bands[:-1]:
        if not (f[(b, v0)] > hi or f[(b + 1, v1)] < lo):
            need.update((b, b + 1))
    return sorted(need)


def mid_deck(bench, f, bands):
    """The given bands at mid; each run's length is RING_CYCLES periods at its 0.45 V frequency (the longest),
    its largest step a STEPS-th of the period at the mean of its guard levels' frequencies."""
    vdd = bench.vdd
    v0, vm, v1 = LEVELS
    lines = ["set wr_singlescale", "set wr_vecnames", f"alter vctl dc={vm}"]
    for band in bands:
        t_stop = RING_CYCLES / f[(band, v0)] + 1e-9
        step = 2 / (STEPS * (f[(band, v0)] + f[(band, v1)]))
        lines += [f"alter v{p} dc={vdd * bit}" for p, bit in bits("b", band).items()]
        lines += [f"tran {step:.4g} {t_stop:.4g} 0 {step:.4g}", f"wrdata b{band}_v1.dat v(ph0)", "destroy all"]
    lines += ['echo "@@ done = 1"']
    return bench.deck("ring bench: the bands the figures need at mid", common(bench, False), "\n".join(lines),
                      top=False, body=RING)


def top_deck(bench, f_high):
    """The divider at N = 12 and 16 at the top (V_TOP) of each band of f_high {band: f at LEVELS[-1]}: each run
    lasts the wake and FB_PERIODS fb periods at that (lower) frequency, and SETTLE + 2 ring periods more."""
    vdd = bench.vdd
    lines = ["set wr_singlescale", "set wr_vecnames", f"alter vctl dc={V_TOP}"]
    for band, f in f_high.items():
        lines += [f"alter v{p} dc={vdd * bit}" for p, bit in bits("b", band).items()]
        for n in NS:
            t_stop = T_REL + ((FB_PERIODS + 1) * n + SETTLE + 2) / f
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


def top_figures(folder, vdd, bands):
    """{(band, n): (f_ring, ring cycles per fb period)} from the top run's files."""
    out = {}
    for band in bands:
        for n in NS:
            t_ring, t_fb = edges(folder, f"b{band}_n{n}", "v(fb)", vdd)
            try:
                out[(band, n)] = frequency(t_ring), divide_ratios(t_ring, t_fb)
            except MeasureError as e:
                raise MeasureError(f"band {band} top, N = {n}: {e}") from None
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", help="by hand only; under signoff the corner is signoff's")
    args = ap.parse_args()
    bench = Bench(args.corner, folder=ROOT / "build" / "run" / "benches" / "ring" / args.corner)
    try:
        run(level_deck(bench), bench.folder, "levels", ["done"])
        f = level_figures(bench.folder, bench.vdd, levels=(0, 2))
        mids = mid_bands(f)
        run(mid_deck(bench, f, mids), bench.folder, "mids", ["done"])
        f.update(level_figures(bench.folder, bench.vdd, bands=mids, levels=(1,)))
        fmin, fmax, overlap = band_figures(f)
        tops = divider_bands({b: f[(b, LEVELS[1])] for b in mids})
        run(top_deck(bench, {b: f[(b, LEVELS[-1])] for b in tops}), bench.folder, "tops", ["done"])
        top = top_figures(bench.folder, bench.vdd, tops)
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
    for (band, n), (f_top, _) in top.items():
        if n == NS[0]:
            print(f"f_b{band}_{round(V_TOP * 100):03d}_mhz = {f_top / 1e6:.2f}")


if __name__ == "__main__":
    main()
