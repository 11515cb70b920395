"""The linear loop, model/loop.py, at the architecture's design point.

N = 14, K_vco = 250 MHz/V, I_cp = 100 uA, filter from (2.8) at 2.5 MHz and 70 deg, f_ref = 50 MHz.
Expected values come from the equations, not from a run:
  - (2.8) places |G| = 1 and the phase peak at f_c, so f_c = 2.5 MHz and PM = 70 deg;
  - a delay tau leaves |G| alone and lags 360 f_c tau at f_c, so the sampled margin is smaller by
    180 f_c / f_ref = 9 deg (the detector's T_ref/2) plus 360 f_c t_d (0.9 deg at t_d = 1 ns).
"""
import sys
from math import pi
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loop  # noqa: E402
from model.filter import synthesize  # noqa: E402

I_CP, K_VCO, N, F_C, PM, F_REF = 100e-6, 250e6, 14, 2.5e6, 70.0, 50e6
T_D = 1e-9  # s, reset and divider delay: the architecture's "1..2 deg of delays"
FILT = synthesize(I_CP, K_VCO, N, F_C, PM)
G = loop.open_loop(I_CP, K_VCO, N, FILT)


def test_bandwidth_and_continuous_margin():
    assert loop.crossover(G) == pytest.approx(F_C, rel=1e-3)
    assert loop.phase_margin(G) == pytest.approx(PM, abs=0.1)


def test_bandwidth_after_trim_estimate():
    """Architecture, Loop: bandwidth after trim is about I_cp K_vco R2 / (2 pi N); within 5 % here."""
    assert I_CP * K_VCO * FILT.r2 / (2 * pi * N) == pytest.approx(loop.crossover(G), rel=0.05)


def test_sampled_margin_is_smaller_by_the_sampling_lag():
    """PM - PM_sampled lies in [180 f_c/f_ref, 180 f_c/f_ref + 360 f_c t_d], 0.1 deg tolerance each side."""
    lag = 180 * F_C / F_REF  # 9 deg
    drop = loop.phase_margin(G) - loop.sampled_phase_margin(G, 1 / F_REF, T_D)
    assert lag == pytest.approx(9.0)
    assert lag - 0.1 <= drop <= lag + 360 * F_C * T_D + 0.1
    assert loop.sampled_phase_margin(G, 1 / F_REF, T_D) >= 56  # architecture: >= 56 deg sampled


def test_sampled_margin_matches_the_delayed_gain():
    """Cross-check: 180 + arg(G D) at w_c, with D the Pade delay, agrees with the closed form to 0.01 deg."""
    w_c = 2 * pi * loop.crossover(G)
    gd = loop.delay(0.5 / F_REF + T_D) * G
    assert abs(gd(1j * w_c)) == pytest.approx(1, rel=1e-6)
    pm = 180 + np.degrees(np.angle(gd(1j * w_c)))
    assert pm == pytest.approx(loop.sampled_phase_margin(G, 1 / F_REF, T_D), abs=0.01)


def test_phase_step_settles_to_one():
    """Type-2 loop: fb phase follows a reference phase step fully; the lag adds overshoot."""
    t = np.linspace(0, 4e-6, 401)
    y = loop.phase_step(I_CP, K_VCO, N, FILT, t)
    ys = loop.phase_step(I_CP, K_VCO, N, FILT, t, t_ref=1 / F_REF, t_d=T_D)
    assert y.shape == t.shape and y[0] == pytest.approx(0, abs=1e-9)
    assert y[-1] == pytest.approx(1, abs=1e-3) and ys[-1] == pytest.approx(1, abs=1e-3)
    assert 1.0 < y.max() < ys.max() < 1.3
