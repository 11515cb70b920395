"""ring_bias's figures (benches/blocks/ring_figures.py) on synthetic band curves with known answers."""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))
from ring_figures import chosen_band, gain_at, load, local_over_chord, overlap, vctrl_for  # noqa: E402

LEVELS = (0.35, 0.45, 0.55, 0.85, 1.15, 1.25, 1.35)


def line(f0, k):
    """f = f0 + k (v - 0.85) at every level."""
    return {v: f0 + k * (v - 0.85) for v in LEVELS}


def test_local_over_chord_of_a_line_is_one():
    assert local_over_chord(line(800e6, 250e6)) == pytest.approx(1.0, rel=1e-12)


def test_local_over_chord_finds_the_weak_end_at_either_end():
    low = line(800e6, 250e6)
    low[0.35] = low[0.45] - 0.5 * 250e6 * 0.1   # half the gain over 0.35..0.45 V
    chord = (low[1.35] - low[0.35]) / 1.0
    assert local_over_chord(low) == pytest.approx(125e6 / chord, rel=1e-9)
    high = line(800e6, 250e6)
    high[1.35] = high[1.25] + 0.5 * 250e6 * 0.1   # the same at the top
    chord = (high[1.35] - high[0.35]) / 1.0
    assert local_over_chord(high) == pytest.approx(125e6 / chord, rel=1e-9)


def test_local_over_chord_needs_both_ends_and_no_stopped_point():
    c = line(800e6, 250e6)
    del c[1.35]
    with pytest.raises(ValueError):
        local_over_chord(c)
    c = line(800e6, 250e6)
    c[0.55] = None
    with pytest.raises(ValueError):
        local_over_chord(c)


def test_overlap_at_guard_levels_over_spacing():
    b, b1 = line(700e6, 200e6), line(750e6, 200e6)   # spacing 50 MHz, guard span 160 MHz
    # f_b(1.25) = 780, f_b+1(0.45) = 670: 110 / 50
    assert overlap(b, b1) == pytest.approx(2.2, rel=1e-12)
    # bands 100 MHz apart with 40 MHz of guard span: a gap, so a negative overlap
    nb, nb1 = line(700e6, 50e6), line(800e6, 50e6)
    assert overlap(nb, nb1) == pytest.approx((720e6 - 780e6) / 100e6, rel=1e-12)


def test_vctrl_for_interpolates_and_says_outside():
    c = line(800e6, 250e6)
    assert vctrl_for(c, 800e6) == pytest.approx(0.85, abs=1e-12)
    assert vctrl_for(c, 800e6 + 0.1 * 250e6) == pytest.approx(0.95, abs=1e-12)
    assert vctrl_for(c, 500e6) is None
    assert vctrl_for(c, 1100e6) is None


def test_chosen_band_is_nearest_at_mid_among_those_holding_the_target():
    f = {}
    for b, f0 in ((0, 640e6), (1, 690e6), (2, 720e6)):
        for v, x in line(f0, 200e6).items():
            f[b, v, 27.0] = x
    assert chosen_band(f, [0, 1, 2], 27.0, 700e6) == 1    # 690 nearer than 720
    assert chosen_band(f, [2, 1, 0], 27.0, 700e6) == 1    # order of the list does not matter
    assert chosen_band(f, [0, 1, 2], 27.0, 715e6) == 2
    # band 0 nearest at mid for 560 MHz but its guard range (560..720) holds it only at the edge
    assert chosen_band(f, [0, 1, 2], 27.0, 560e6) == 0
    assert chosen_band(f, [0, 1, 2], 27.0, 500e6) is None


def test_gain_at_uses_the_levels_around_the_point():
    c = line(800e6, 250e6)
    c[1.35] = c[1.25] + 10e6
    assert gain_at(c, 0.9) == pytest.approx(250e6)
    assert gain_at(c, 1.3) == pytest.approx(100e6)


def test_load_keeps_stopped_points_and_rejects_mixed_corners(tmp_path):
    a = tmp_path / "a.json"
    a.write_text(json.dumps({"corner": "tt", "f_mhz": {"0,0.35,-40": None, "0,0.85,-40": 450.0}}))
    corner, f = load([a])
    assert corner == "tt" and f[0, 0.35, -40.0] is None and f[0, 0.85, -40.0] == pytest.approx(450e6)
    b = tmp_path / "b.json"
    b.write_text(json.dumps({"corner": "ss_hot", "f_mhz": {}}))
    with pytest.raises(ValueError):
        load([a, b])
    c = tmp_path / "c.json"
    c.write_text("{not json")
    with pytest.raises(ValueError):
        load([c])


def test_stopped_points_accepts_only_failed_period_measures(tmp_path):
    from ring_sweep import stopped_points
    from benches.ngspice import SimError
    log = tmp_path / "sweep.log"
    log.write_text(" meas tran tb when v(ph0)=0.9 rise=9 td=10n failed!\n"
                   "Error: measure  tb  when(WHEN) : out of interval\n"
                   "@@ f0 = -8\n@@ ta0 = 1.1e-08\n@@ tb0 = -1\n")
    v = stopped_points(log, ["f0", "ta0", "tb0"])
    assert v["tb0"] == -1 and v["ta0"] == pytest.approx(1.1e-8)
    log.write_text(" meas tran tb when v(ph0)=0.9 rise=9 td=10n failed!\nError: singular matrix\n@@ f0 = 1\n")
    with pytest.raises(SimError):
        stopped_points(log, ["f0"])
    log.write_text("@@ f0 = 8e8\n")
    with pytest.raises(SimError):
        stopped_points(log, ["f0", "ta0"])
