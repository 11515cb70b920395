"""Spur bench measurements (benches/spur.py) on synthetic signals with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.spur import MeasureError, fundamental, spur_dbc, trim_code  # noqa: E402

F = 50e6
T = 1 / F


def ripple(t, a1, phase=0.3, drift=0.0, a2=0.0, a3=0.0):
    """vctrl-like: 0.85 V, a linear drift, and harmonics 1..3 of 50 MHz."""
    w = 2 * np.pi * F
    return 0.85 + drift * t + a1 * np.cos(w * t + phase) + a2 * np.cos(2 * w * t) + a3 * np.sin(3 * w * t + 1)


def grid(t_a, t_b, n=4000, uneven=True):
    """Sample times past both ends of the window, unevenly spaced (dense near each reference edge), as trap's are."""
    u = np.linspace(0, 1, n)
    if uneven:
        u = u + 0.3 * np.sin(2 * np.pi * 7 * u) / (2 * np.pi * 7)
    return (t_a - 3e-9) + u * (t_b - t_a + 6e-9)


@pytest.mark.parametrize("a1", [40e-6, 150e-6])
def test_fundamental_of_a_known_sine(a1):
    t_a, t_b = 63e-9, 143e-9
    t = grid(t_a, t_b, 20000)
    assert fundamental(t, ripple(t, a1), F, t_a, t_b) == pytest.approx(a1, rel=1e-4)


def test_fundamental_ignores_harmonics_and_drift():
    """Harmonics 2 and 3 five times larger and a drift of 1 mV over the window leave V1 alone."""
    t_a, t_b = 63e-9, 143e-9
    t = grid(t_a, t_b, 20000)
    v = ripple(t, 50e-6, drift=1e-3 / (t_b - t_a), a2=250e-6, a3=250e-6)
    assert fundamental(t, v, F, t_a, t_b) == pytest.approx(50e-6, rel=1e-3)


def test_fundamental_is_not_fooled_by_a_drift_alone():
    t_a, t_b = 0.0, 4 * T
    t = grid(t_a, t_b)
    t = t[t >= 0]
    t = np.concatenate([[0.0], t])
    assert fundamental(t, 0.85 + 1e4 * t, F, t_a, t_b) < 1e-9


def test_fundamental_of_a_pulse_train():
    """Square pulses of height h and width w each period: V1 = (2 h / pi) |sin(pi w / T)|."""
    h, w = 1e-3, 0.2 * T
    t_a, t_b = 0.0, 4 * T
    edges = np.concatenate([[k * T + d for d in (0.0, 1e-15, w, w + 1e-15)] for k in range(6)])
    v = np.tile([0.0, h, h, 0.0], 6)
    t = np.concatenate([[-1e-9], edges, [t_b + 1e-9]])
    v = np.concatenate([[0.0], v, [0.0]])
    assert fundamental(t, v, F, t_a, t_b) == pytest.approx(2 * h / np.pi * np.sin(np.pi * w / T), rel=1e-6)


def test_fundamental_refuses_a_window_of_no_whole_period():
    t = grid(0, 90e-9)
    with pytest.raises(MeasureError, match="whole number"):
        fundamental(t, ripple(t, 1e-4), F, 0, 90e-9)


def test_fundamental_refuses_samples_short_of_the_window():
    t = np.linspace(0, 60e-9, 100)
    with pytest.raises(MeasureError, match="cover"):
        fundamental(t, ripple(t, 1e-4), F, 0, 80e-9)
    with pytest.raises(MeasureError):
        fundamental([], [], F, 0, 80e-9)


def test_spur_dbc_known_answer():
    """K 250 MHz/V, V1 100 uV: beta = K V1 / f_ref = 5e-4, a sideband beta / 2: 20 log10(2.5e-4) = -72.04 dBc."""
    assert spur_dbc(250e6, 100e-6) == pytest.approx(20 * math.log10(250e6 * 100e-6 / (2 * 50e6)))
    assert spur_dbc(250e6, 100e-6) == pytest.approx(-72.04, abs=0.01)
    assert spur_dbc(250e6, 200e-6) - spur_dbc(250e6, 100e-6) == pytest.approx(6.02, abs=0.01)


def test_spur_dbc_refuses_a_non_positive_gain_or_amplitude():
    with pytest.raises(MeasureError):
        spur_dbc(-250e6, 100e-6)
    with pytest.raises(MeasureError):
        spur_dbc(250e6, 0.0)


def test_trim_from_gain_counts():
    """800 MHz at N = 16: counts over 1024 cycles at 0.55 and 1.15 V of 725.2 and 876.2 MHz are 928 and 1121;
    dc = 193, trim = floor(2701 / 193 + 1/2) = 14."""
    assert trim_code(725.2e6, 876.2e6) == 14
    with pytest.raises(MeasureError):
        trim_code(876.2e6, 725.2e6)
