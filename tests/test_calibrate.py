"""The logic's choices and the lock point (benches/calibrate.py) on synthetic ring curves with known answers.

The curves: band b at vctrl v runs at f_mid r^b (1 + g (v - 0.85)); vctrl_set's levels are the nominal ones.
Expected bands are worked by hand from the counts (64-cycle at 0.85 V, 1024-cycle at the guard levels).
"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.bench import V_SEL  # noqa: E402
from benches.calibrate import (MissingPoint, OutOfBand, OutOfReach, count, gain_and_trim, lock_point,  # noqa: E402
                               ring_frequency, search)

LEVELS = dict(V_SEL)


def curves(f_mid, ratio, gain, bands=range(32)):
    return {(b, v): f_mid * ratio**b * (1 + gain * (v - 0.85)) for b in bands for v in LEVELS.values()}


def test_levels_are_the_guard_levels():
    assert [LEVELS[s] for s in range(5)] == [0.45, 0.55, 0.85, 1.15, 1.25]


def test_count_is_the_fb_count_over_the_window():
    assert count(700e6, 14, 64) == 64        # fb at 50 MHz: one per reference cycle
    assert count(699.9e6, 14, 64) == 63      # a hair slow reads one short
    assert count(600e6, 12, 1024) == 1024
    assert count(1200e6, 12, 1024) == 2048   # twice the frequency, twice the count
    assert count(800e6, 16, 64) == 64        # compared with W, never N x W (DR-1)


def test_search_finds_the_band_at_n12_and_n16():
    # mids 400 x 1.11^b MHz: N = 12 (600 MHz) ends the binary search on band 3 (547.0 MHz, count 58), band 4
    # (607.3 MHz) counts 64, nearer; N = 16 (800 MHz) ends on band 6 (748.2, count 59), band 7 (830.5) counts 66
    f = curves(400e6, 1.11, 0.35)
    assert search(f, LEVELS, 12) == 4
    assert search(f, LEVELS, 16) == 7


def test_search_takes_the_neighbour_that_holds_the_target():
    # N = 12: a flat band 4 (612 MHz at mid, count 65) is nearer than band 3 (547 MHz, count 58), but starts at
    # 605.9 MHz at 0.45 V (count 1034 > 1024): band 3, whose guard levels span 470..624 MHz, is taken
    f = curves(400e6, 1.11, 0.35)
    f.update({(4, v): 612e6 * (1 + 0.025 * (v - 0.85)) for v in LEVELS.values()})
    assert search(f, LEVELS, 12) == 3
    f.update({(3, v): 547e6 * (1 + 0.025 * (v - 0.85)) for v in LEVELS.values()})   # band 3 flat too: err
    with pytest.raises(OutOfBand):
        search(f, LEVELS, 12)


def test_target_outside_every_band_is_err():
    slow = curves(300e6, 1.02, 0.35)       # band 31 reaches 554 x 1.14 = 632 MHz at 1.25 V
    with pytest.raises(OutOfBand):
        search(slow, LEVELS, 16)
    fast = curves(900e6, 1.11, 0.35)       # band 0 starts at 900 x 0.86 = 774 MHz at 0.45 V
    with pytest.raises(OutOfBand):
        search(fast, LEVELS, 12)


def test_target_just_inside_the_top_band_guard_level_is_found():
    f = curves(300e6, 1.02, 0.35)
    top = {v: 800.1e6 * (1 + 0.35 * (v - 1.25)) for v in LEVELS.values()}   # 800.1 MHz at 1.25 V: count 1025
    f.update({(31, v): x for v, x in top.items()})
    assert search(f, LEVELS, 16) == 31
    f.update({(31, v): x * 799.9 / 800.1 for v, x in top.items()})         # 799.9 MHz: count 1023, outside
    with pytest.raises(OutOfBand):
        search(f, LEVELS, 16)


def test_gain_count_and_trim():
    # N = 14: 650 MHz at 0.55 V counts 950, 800 MHz at 1.15 V counts 1170: dc 220, K 250.65 MHz/V,
    # trim round(2701 / 220) = 12
    f = {(7, 0.55): 650e6, (7, 1.15): 800e6}
    k_vco, trim = gain_and_trim(f, LEVELS, 14, 7)
    assert k_vco == pytest.approx(220 * 14 * 50e6 / 1024 / 0.6, rel=1e-12)
    assert k_vco == pytest.approx(250.65e6, rel=1e-4)
    assert trim == 12
    f[(7, 1.15)] = 660e6                      # dc 14: 193 units, clipped to the top code
    assert gain_and_trim(f, LEVELS, 14, 7)[1] == 31
    f[(7, 1.15)] = 640e6                      # falling counts: the logic raises err
    with pytest.raises(OutOfBand):
        gain_and_trim(f, LEVELS, 14, 7)


def knee(v):
    """MHz: flat below 0.55 V (the V-to-I off), 520 + 400 x - 150 x^2 above, x = v - 0.55."""
    if v < 0.55:
        return (500 + 100 * (v - 0.35)) * 1e6
    x = v - 0.55
    return (520 + 400 * x - 150 * x * x) * 1e6


def test_lock_point_and_local_gain_on_a_knee():
    # 540 MHz at x = (400 - sqrt(148000)) / 300 = 0.050973: v = 0.600973 V, local gain 400 - 300 x = 384.7 MHz/V;
    # the chord over 0.55..1.15 V is 310 MHz/V
    band, target = 2, 540e6
    f = {(band, v): knee(v) for v in LEVELS.values()}
    with pytest.raises(MissingPoint) as missing:
        lock_point(f, band, LEVELS.values(), target)
    assert len(missing.value.points) == 2                     # the +-25 mV pair, measured in the same run
    f.update({p: knee(p[1]) for p in missing.value.points})
    v, k = lock_point(f, band, LEVELS.values(), target)
    assert v == pytest.approx(0.600973, abs=1e-3)
    assert k == pytest.approx(384.7e6, rel=0.01)
    chord = (knee(1.15) - knee(0.55)) / 0.6
    assert chord == pytest.approx(310e6, rel=1e-9)
    assert abs(k / chord - 1) > 0.2                           # a chord or a fit would not pass


def test_lock_point_outside_the_measured_points_is_out_of_reach():
    f = {(0, v): (600 + 200 * (v - 0.85)) * 1e6 for v in (0.35, 0.85, 1.35)}   # 500..700 MHz
    with pytest.raises(OutOfReach) as out:
        lock_point(f, 0, (0.35, 0.85, 1.35), 720e6)
    assert out.value.vctrl == pytest.approx(1.45, abs=1e-9)
    with pytest.raises(OutOfReach) as out:
        lock_point(f, 0, (0.35, 0.85, 1.35), 480e6)
    assert out.value.vctrl == pytest.approx(0.25, abs=1e-9)


def test_a_missing_point_fails():
    with pytest.raises(MissingPoint) as missing:
        search({}, LEVELS, 12)
    assert missing.value.points == [(16, 0.85)]               # the search starts at band 16, mid level
    f = curves(400e6, 1.11, 0.35)
    del f[(4, 1.25)]
    with pytest.raises(MissingPoint):
        search(f, LEVELS, 12)
    with pytest.raises(MissingPoint):
        gain_and_trim({(7, 0.55): 650e6}, LEVELS, 14, 7)


def kicked_sine(f, t_stop, settle_error=0.2, step=25e-12):
    """A 0.9 +- 0.9 V sine at f whose first three periods run 20 % fast (the kicked ring's start)."""
    t = np.arange(0.0, t_stop, step)
    fast = 3 / (f * (1 + settle_error))
    phase = np.where(t < fast, t * f * (1 + settle_error), 3 + (t - fast) * f)
    return t, 0.9 - 0.9 * np.cos(2 * np.pi * phase)


def test_ring_frequency_leaves_out_the_start():
    t, v = kicked_sine(640e6, 15e-9)
    assert ring_frequency(t, v, 0.9) == pytest.approx(640e6, rel=1e-4)
    assert ring_frequency(t, v, 0.9, settle=0) > 660e6        # the fast start, kept, reads high
    t, v = kicked_sine(1280e6, 15e-9)
    assert ring_frequency(t, v, 0.9) == pytest.approx(1280e6, rel=1e-4)


def test_ring_frequency_too_few_cycles_is_none():
    t, v = kicked_sine(300e6, 15e-9)                          # 4.5 cycles: 1 left after the start
    assert ring_frequency(t, v, 0.9) is None
    assert ring_frequency(t, np.full_like(t, 0.2), 0.9) is None   # a dead ring


def test_run_length_bounded_by_a_slower_measured_point():
    from benches.calibrate import MIN_CYCLES, RUNS, SETTLE_RISES, T_FIRST_RISE, run_length
    known = {(4, 0.85): 700e6, (8, 0.45): 650e6, (10, 1.25): 900e6}
    # band 9 at 0.85 V: bounded by band 8 at 0.45 (650 MHz) and band 4 at 0.85 (700 MHz): the faster bound
    assert run_length((9, 0.85), known) == pytest.approx(T_FIRST_RISE + (SETTLE_RISES + MIN_CYCLES + 2) / 700e6)
    # nothing measured at or below band 3, or below 0.45 V: the full first run
    assert run_length((3, 1.25), known) == RUNS[0]
    assert run_length((31, 0.35), known) == RUNS[0]
    assert run_length((31, 1.25), {}) == RUNS[0]
    # a slow bound never makes a run longer than the first run length
    assert run_length((9, 0.85), {(0, 0.35): 100e6}) == RUNS[0]


def test_temperatures_run_the_corner_first():
    from benches.calibrate import temp_order
    assert temp_order([-40.0, None, 125.0, -40.0]) == [None, -40.0, 125.0]   # the header's .temp before any option
    assert temp_order([125.0, -40.0]) == [125.0, -40.0]


def test_each_analysis_at_its_temperature(tmp_path):
    from benches.calibrate import check_temps
    from benches.ngspice import SimError
    line = "Doing analysis at TEMP = {:f} and TNOM = 27.000000\n"
    (tmp_path / "r.log").write_text("".join(line.format(t) for t in (27, 27, -40, 125)))
    check_temps(tmp_path, "r", [None, None, -40.0, 125.0])
    with pytest.raises(SimError):                              # one analysis at the wrong temperature
        check_temps(tmp_path, "r", [None, None, 125.0, 125.0])
    with pytest.raises(SimError):                              # an analysis missing
        check_temps(tmp_path, "r", [None, None, -40.0, 125.0, 125.0])


def test_jobs_side_by_side_measure_what_each_would_alone(monkeypatch):
    """resolve_at: every step one run for all temperatures, each job's points and run lengths its own."""
    from benches import calibrate
    curve = {None: curves(400e6, 1.11, 0.35), -40.0: curves(430e6, 1.11, 0.3), 125.0: curves(380e6, 1.11, 0.4)}
    calls = []

    def fake_run(bench, sets, tag):
        calls.append((tag, {t: (list(points), [calibrate.run_length(p, known) for p in points])
                            for t, (points, known) in sets.items()}))
        return {t: {p: curve[t][p] for p in points} for t, (points, _) in sets.items()}

    monkeypatch.setattr(calibrate, "ring_frequencies_at", fake_run)

    def job(t):
        f = {}
        return f, {n: (lambda f=f, n=n: calibrate.choose(f, LEVELS, n)) for n in (12, 16)}

    together = calibrate.resolve_at(None, {t: job(t) for t in curve}, "ring")
    steps = [c for c in calls]
    calls.clear()
    alone = {t: calibrate.resolve_at(None, {t: job(t)}, "ring")[t] for t in curve}
    assert together == alone
    assert len(steps) == max(sum(1 for _, s in calls if t in s) for t in curve)   # one run a step, not one a job
    for t in curve:                                                                # the same points, the same lengths
        assert [s[t] for _, s in steps if t in s] == [s[t] for _, s in calls if t in s]


def test_levels_at_three_temperatures_in_one_run(monkeypatch, tmp_path):
    """vset_levels_at: one deck, the corner's levels first, then `option temp` before each other temperature's."""
    from types import SimpleNamespace
    from benches import calibrate
    decks = []

    def fake_run(deck, folder, tag, figures):
        decks.append(deck)
        temps, at = [], 27.0
        for line in deck.splitlines():
            if line.startswith("option temp="):
                at = float(line.split("=")[1])
            elif line == "op":
                temps.append(at)
        (folder / f"{tag}.log").write_text("".join(f"Doing analysis at TEMP = {t:f} and TNOM = 27\n" for t in temps))
        return {name: 0.1 * int(name[2]) + (0 if name.endswith("_0") else 1) for name in figures}

    monkeypatch.setattr(calibrate, "run", fake_run)
    bench = SimpleNamespace(vdd=1.8, folder=tmp_path, deck=lambda title, sources, control, top, body: control)
    levels = calibrate.vset_levels_at(bench, [125.0, None, -40.0])
    assert len(decks) == 1
    lines = decks[0].splitlines()
    assert [x for x in lines if x.startswith("option temp")] == ["option temp=125", "option temp=-40"]
    assert lines.index("option temp=125") == 5 * 7                       # after the corner's five levels
    assert levels[None][3] == pytest.approx(0.3) and levels[125.0][3] == pytest.approx(1.3)
