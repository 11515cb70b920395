"""Ring bench measurements (benches/ring.py) on synthetic edge trains and frequency tables with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.ring import (LEVELS, MeasureError, band_figures, divide_ratios, frequency, highest_probe,  # noqa: E402
                          level_bands, level_figures, mid_bands, rising_bands, search_bands, visited_bands)


def kicked(f, n=10, first=(0.8, 0.95)):
    """Rising edges of a ring started by a kick: the first periods longer by `first`, then 1 / f."""
    p = [1 / (f * x) for x in first] + [1 / f] * (n - len(first))
    return 0.5e-9 + np.concatenate([[0], np.cumsum(p)])


def test_frequency_after_the_settling_periods():
    assert frequency(kicked(800e6)) == pytest.approx(800e6, rel=1e-12)
    assert frequency(kicked(377e6, n=6)) == pytest.approx(377e6, rel=1e-12)


def test_frequency_counts_periods_not_edges():
    """Four periods between five edges: a factor 4/5 would show."""
    t = np.arange(8) * 1e-9
    assert frequency(t, settle=1, meas=4) == pytest.approx(1e9)


def test_frequency_refuses_unsettled_periods():
    t = kicked(800e6, first=(0.8, 0.9, 0.95, 0.97))
    with pytest.raises(MeasureError, match="not settled"):
        frequency(t)


def test_frequency_refuses_too_few_edges():
    with pytest.raises(MeasureError, match="rising edges"):
        frequency(kicked(800e6, n=4))
    with pytest.raises(MeasureError):
        frequency([])


def test_frequency_refuses_edges_out_of_order():
    t = kicked(800e6)
    t[3], t[4] = t[4], t[3]
    with pytest.raises(MeasureError):
        frequency(t)


def ring_and_fb(f, n, t0=1e-9, extra=0):
    """Ring edges at f and fb edges every n ring periods (+ extra on the second period), 2 ns after a ring edge."""
    t_ring = t0 + np.arange(4 * n + 10) / f
    k = [3, 3 + n, 3 + 2 * n + extra, 3 + 3 * n + extra]
    return t_ring, t_ring[k] + 2e-9


@pytest.mark.parametrize("n", [12, 16])
def test_divide_ratio_is_n(n):
    t_ring, t_fb = ring_and_fb(1.45e9, n)
    assert divide_ratios(t_ring, t_fb, periods=3) == pytest.approx([n, n, n], abs=1e-9)


def test_divide_ratio_shows_a_miscount_in_the_period_it_happens():
    t_ring, t_fb = ring_and_fb(1.45e9, 12, extra=-1)
    assert divide_ratios(t_ring, t_fb, periods=3) == pytest.approx([12, 11, 12], abs=1e-9)


def test_divide_ratio_interpolates_a_drifting_ring():
    """The ring speeding up 1 % across the window: the count between fb edges stays exact."""
    f = 1.2e9 * (1 + 0.01 * np.linspace(0, 1, 80))
    t_ring = np.concatenate([[0], np.cumsum(1 / f)])
    t_fb = t_ring[[5, 21, 37]] + 0.3e-9
    assert divide_ratios(t_ring, t_fb, periods=2) == pytest.approx([16, 16], abs=0.002)


def test_divide_ratio_refuses_missing_fb_edges():
    t_ring, t_fb = ring_and_fb(1e9, 12)
    with pytest.raises(MeasureError, match="fb edges"):
        divide_ratios(t_ring, t_fb[:1], periods=1)
    with pytest.raises(MeasureError):
        divide_ratios(t_ring[:5], t_fb, periods=1)


def table(rows):
    """{(band, level): f} from rows of (f at LEVELS) in MHz."""
    return {(b, v): f * 1e6 for b, row in enumerate(rows) for v, f in zip(LEVELS, row)}


def test_band_figures_known_answer():
    # bands 1 and 2 reach into 600..800 MHz; pair (0, 1): band 0 tops at 590, band 1 from 560: counted too
    f = table([(500, 545, 590), (560, 610, 660), (620, 680, 740), (850, 900, 950)])
    fmin, fmax, overlap = band_figures(f)
    assert fmin == pytest.approx(500e6)
    assert fmax == pytest.approx(950e6)
    # (590 - 560) / (610 - 545) = 46.2 %; (660 - 620) / (680 - 610) = 57.1 %; (740 - 850) / (900 - 680) = -50 %
    assert overlap == pytest.approx(-50.0)


def test_band_figures_worst_pair_in_either_order():
    a = table([(560, 610, 660), (600, 650, 700), (690, 730, 780)])   # (660-600)/40 = 150 %, (700-690)/80 = 12.5 %
    b = table([(560, 610, 660), (650, 690, 730), (680, 720, 780)])   # (660-650)/80 = 12.5 %, (730-680)/30 = 166 %
    assert band_figures(a)[2] == pytest.approx(12.5)
    assert band_figures(b)[2] == pytest.approx(12.5)


def test_band_figures_skip_pairs_outside_600_800():
    f = table([(300, 330, 360), (350, 380, 410), (600, 700, 800), (700, 800, 900)])
    # pair (0, 1) lies below 600 MHz: its -3 % does not count; (1, 2) reaches 600
    assert band_figures(f)[2] == pytest.approx((410 - 600) / (700 - 380) * 100)


def test_band_figures_refuse_bands_out_of_order():
    f = table([(600, 700, 800), (590, 690, 790)])
    with pytest.raises(MeasureError, match="not above"):
        band_figures(f)


def test_band_figures_refuse_a_missing_point():
    f = table([(600, 700, 800), (650, 750, 850)])
    del f[(1, LEVELS[0])]
    with pytest.raises(KeyError):
        band_figures(f)


def test_visited_bands_follow_the_search():
    """f at mid rising 20 MHz a band from 500 MHz: 800 MHz sits at band 15 (f 800), 600 at band 5 (600)."""
    f_mid = {b: (500 + 20 * b) * 1e6 for b in range(32)}
    seen = visited_bands(f_mid)
    # N = 16: probes 16 (fast), 8, 12, 14, 15 (fast at exactly 800: count 64), ends on 14, compares 15
    for b in (16, 8, 12, 14, 15, 13):
        assert b in seen
    # N = 12: probes 16, 8 (fast), 4 (slow), 6 (fast), 5 (fast at 600), ends on 4; neighbours 3..6
    for b in (4, 6, 5, 3):
        assert b in seen
    assert 31 not in seen and 0 not in seen


def test_level_figures_refuse_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        level_figures(tmp_path, 1.8, bands=[0])


def test_level_figures_refuse_a_garbled_file(tmp_path):
    for k in range(3):
        (tmp_path / f"b0_v{k}.dat").write_text(" time v(ph0)\n 0 0.1\n 1e-9 x\n")
    with pytest.raises(MeasureError):
        level_figures(tmp_path, 1.8, bands=[0])


def test_mid_bands_cover_the_judged_pairs_and_the_slow_probes():
    # band 3 starts at 850 MHz: its pair with band 2 is judged (2 reaches 740 at 0.45..1.25); band 4 is not needed
    f = table([(500, 545, 590), (560, 610, 660), (620, 680, 740), (850, 900, 950), (900, 950, 1000)])
    f = {k: v for k, v in f.items() if k[1] != LEVELS[1]}
    assert mid_bands(f) == [0, 1, 2, 3]


def test_visited_bands_take_a_band_without_mid_as_fast():
    full = {b: (500 + 20 * b) * 1e6 for b in range(32)}
    part = {b: f for b, f in full.items() if f < 840e6}
    assert visited_bands(part) == visited_bands(full)


def test_divider_bands_are_the_ends_at_each_n_and_the_fastest_probe_at_both():
    from benches.ring import divider_bands, search_bands
    f_mid = {b: (560 + 40 * b) * 1e6 for b in range(32)}   # 600 MHz at band 1, 800 at band 6
    probes, ends = search_bands(f_mid)
    _, ends_12_16 = search_bands(f_mid, (12, 16))
    assert max(probes) == 16 and 16 not in ends and max(ends) < 10
    assert ends_12_16 < ends   # N = 13..15 end in bands of their own
    runs = divider_bands(f_mid)
    # N = 12 ends on band 0 (band 1 at exactly 600 MHz counts 64: fast), N = 16 on band 5 (band 6 at 800: fast)
    assert runs == {12: [0, 1, 2, 16], 16: [4, 5, 6, 7, 16]}
    for n in (12, 16):
        assert set(runs[n]) == search_bands(f_mid, (n,))[1] | {16}
        assert set(runs[n]) <= set(visited_bands(f_mid, (n,))) | {16}
    # every band of the row is checked, each at the ratio whose search can visit it
    assert set(runs[12]) | set(runs[16]) == ends_12_16 | {16}
    assert set(divider_bands(f_mid)[12]) | set(divider_bands(f_mid)[16]) < set(visited_bands(f_mid))


def test_highest_probe_bounds_the_search():
    """No band from first_fast up slow: no probe above highest_probe(first_fast), whatever the slow bands below."""
    assert [highest_probe(b) for b in (0, 15, 16, 17, 24, 25, 28, 29, 30, 31, 32)] == \
        [16, 16, 16, 24, 24, 28, 28, 30, 30, 31, 31]
    rng = np.random.default_rng(7)
    for first_fast in range(33):
        for _ in range(20):
            # f at mid from slow (under 600 MHz) to fast (over 800), in any order below first_fast
            f_mid = {b: rng.uniform(300e6, 1000e6) for b in range(first_fast)}
            probes, _ = search_bands(f_mid)
            assert max(probes) <= highest_probe(first_fast)


def test_level_bands_hold_the_highest_probe_of_every_band_below():
    """The levels run stops at `last`, at or above the first band at MID_ABOVE (first_fast): the highest probe for
    first_fast is among the bands it ran."""
    for last in range(32):
        bands = level_bands(last)
        assert bands[-1] == 31 and set(range(last + 1)) <= set(bands)
        for first_fast in range(last + 1):
            assert highest_probe(first_fast) in bands
    assert level_bands(15) == [*range(17), 31]
    assert level_bands(20) == [*range(21), 24, 31]


def test_rising_bands_refuse_a_band_not_above_the_one_below():
    f = table([(500, 545, 590), (560, 610, 660), (620, 680, 740)])
    rising_bands(f)
    f[(2, LEVELS[0])] = 559e6
    with pytest.raises(MeasureError, match="not monotonic"):
        rising_bands(f)


def test_rising_bands_compare_across_a_band_not_measured():
    f = table([(500, 545, 590), (560, 610, 660)])
    f.update({(31, LEVELS[0]): 900e6, (31, LEVELS[2]): 1000e6})
    rising_bands(f)
    f[(31, LEVELS[2])] = 650e6   # band 31 at 1.25 V under band 1
    with pytest.raises(MeasureError, match="not monotonic"):
        rising_bands(f)


def test_rising_bands_refuse_a_band_slower_at_a_higher_level():
    f = table([(500, 545, 590), (560, 610, 600)])
    with pytest.raises(MeasureError, match="not faster"):
        rising_bands(f)


def lines(f0=500, df=25, k=250):
    """f(b, v) = f0 + df b + k (v - 0.45) MHz for every band at LEVELS."""
    return {(b, v): (f0 + df * b + k * (v - 0.45)) * 1e6 for b in range(32) for v in LEVELS}


def test_band_figures_and_mid_bands_need_no_band_above_the_first_fast():
    """Bands 0..first_fast, its highest probe and band 31 give the figures and mid bands of every band."""
    full = lines()   # 0.45 V: 800 MHz at band 12, 850 (MID_ABOVE or more) at band 14
    part = {(b, v): f for (b, v), f in full.items() if b in level_bands(14)}
    assert band_figures(part) == band_figures(full)
    assert mid_bands(part) == mid_bands(full) == list(range(14))


def test_band_figures_refuse_a_judged_pair_not_measured():
    full = lines()
    part = {(b, v): f for (b, v), f in full.items() if b != 5}
    with pytest.raises(MeasureError, match="both must be measured"):
        band_figures(part)


class FakeBench:
    """Stands for Bench in level_deck: ph0 a sine at f(band, vctrl) = f0 + df band + k (vctrl - 0.45)."""
    vdd, corner = 1.8, "test"

    def __init__(self, f0, df, k=250e6):
        self.f = (f"{f0:g} + {df:g} * (v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3) + 16 * v(b4)) / 1.8"
                  f" + {k:g} * (v(vctrl) - 0.45)")

    def deck(self, title, sources, control, top=True, body=""):
        osc = (f"bph0 ph0 0 v = 0.9 - 0.9 * sin(6.283185307 * ({self.f}) * time)\nrph0 ph0 0 1k\n"
               "rp0 xtop.p0 0 1k\n")   # the kick's node
        return (f"* {title}\nvdd vdd 0 dc 1.8\n{sources}\n{osc}.options method=trap\n"
                f".control\nset num_threads=1\n{control}\n.endc\n.end\n")


@pytest.mark.parametrize("f0, df, last, first_fast", [
    (500, 25, 15, 14),     # stops at 875 MHz (band 15), the first at 840 MHz or more is band 14: bands 0..16 and 31
    (300, 25, 23, 22),     # stops at band 23: its highest probe 24 and band 31
    (300, 10, 31, None),   # 610 MHz at most: every band
])
def test_level_and_mid_decks_run_the_bands_the_bench_reads(tmp_path, f0, df, last, first_fast):
    from benches.ngspice import run
    from benches.ring import clear, guard_figures, level_deck, mid_deck
    (tmp_path / "b30_v0.dat").write_text("left by an earlier run\n")
    clear(tmp_path)
    got = run(level_deck(FakeBench(f0 * 1e6, df * 1e6)), tmp_path, "levels", ["last", "done"])["last"]
    assert got == last
    ran = sorted({int(p.name[1:].split("_")[0]) for p in tmp_path.glob("b*_v*.dat")})
    assert ran == level_bands(last)
    f = guard_figures(tmp_path, 1.8, got)
    assert sorted({b for b, _ in f}) == level_bands(last)
    for (b, v), x in f.items():
        assert x == pytest.approx((f0 + df * b + 250 * (v - 0.45)) * 1e6, rel=1e-4)
    mids = mid_bands(f)
    run(mid_deck(FakeBench(f0 * 1e6, df * 1e6), f, mids), tmp_path, "mids", ["done"])
    for (b, v), x in level_figures(tmp_path, 1.8, bands=mids, levels=(1,)).items():
        assert x == pytest.approx((f0 + df * b + 250 * (v - 0.45)) * 1e6, rel=1e-4)
    if first_fast is not None:
        assert min(b for b, v in f if v == LEVELS[0] and f[(b, v)] >= 840e6) == first_fast
        # a run that stopped under MID_ABOVE is refused
        with pytest.raises(MeasureError, match="DECK_HIGH"):
            guard_figures(tmp_path, 1.8, first_fast - 1)
