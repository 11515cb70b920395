"""Jitter statistics: the method's known answers, a synthetic edge train, the locked loop's jitter."""
import numpy as np
import pytest

from model import stats
from model.edge import LoopParams, RingCurves

TRAIN_SEED = 1207   # the synthetic edge trains' seed


def test_kappa_from_closed_loop_jitter():
    """The method's table 4: 2 ps closed-loop jitter at an 886 kHz loop bandwidth is kappa 4.72e-9 s^0.5."""
    k = stats.kappa_from_closed_loop(2e-12, 886e3)
    assert k == pytest.approx(4.72e-9, rel=1e-3)
    assert stats.closed_loop_jitter(k, 886e3) == pytest.approx(2e-12, rel=1e-12)
    assert stats.kappa_from_closed_loop(2e-12, 2 * 886e3) == pytest.approx(4.72e-9 * np.sqrt(2), rel=1e-3)


def test_period_jitter_and_phase_noise_at_2p56_ghz():
    """Table 4 again: that kappa is 93.26 fs period jitter at 2.56 GHz and -110.40 dBc/Hz at 4 MHz."""
    c = stats.kappa_from_closed_loop(2e-12, 886e3) ** 2
    assert stats.ring_jitter(c, 2.56e9) == pytest.approx(93.26e-15, rel=1e-3)
    assert stats.phase_noise_dbc(c, 4e6, 2.56e9) == pytest.approx(-110.40, abs=0.02)
    assert stats.c_from_phase_noise(-110.40, 4e6, 2.56e9) == pytest.approx(c, rel=5e-3)
    assert stats.kappa(c) == pytest.approx(4.72e-9, rel=1e-3)


def test_synthetic_train_recovered():
    """A 700 MHz train with 2 ps of white edge jitter: J_abs = 2 ps, J_per = 2 sqrt 2 ps; and a free-running
    train with 0.5 ps of period jitter: J_per = 0.5 ps."""
    rng = np.random.Generator(np.random.PCG64(TRAIN_SEED))
    n = np.arange(20000)
    t = 3e-9 + n / 700e6 + 2e-12 * rng.standard_normal(n.size)
    assert stats.absolute_jitter(t) == pytest.approx(2e-12, rel=0.03)
    assert stats.period_jitter(t) == pytest.approx(2e-12 * np.sqrt(2), rel=0.03)
    walk = np.cumsum(1 / 700e6 + 0.5e-12 * rng.standard_normal(n.size))
    assert stats.period_jitter(walk) == pytest.approx(0.5e-12, rel=0.03)


def test_absolute_jitter_uses_the_trains_own_period():
    """A clean train 1 % off the nominal period has no absolute jitter; swapped edges fail."""
    t = np.arange(1000) / 707e6
    assert stats.absolute_jitter(t) < 1e-18
    assert stats.period_jitter(t) < 1e-18
    with pytest.raises(ValueError, match="rise"):
        stats.period_jitter(t[[0, 2, 1, 3]])


@pytest.mark.parametrize("bad", [[], [1e-9, 2e-9], [1e-9, float("nan"), 3e-9, 4e-9], [[1e-9, 2e-9, 3e-9]]])
def test_missing_or_garbled_train_fails(bad):
    with pytest.raises(ValueError):
        stats.absolute_jitter(bad)


def test_bad_constants_fail():
    with pytest.raises(ValueError):
        stats.kappa_from_closed_loop(2e-12, 0)
    with pytest.raises(ValueError):
        stats.ring_jitter(-1e-18, 1e9)


def test_loop_jitter_falls_as_bandwidth_rises():
    """The edge model with 1 ps of ring period jitter at N = 14: J_per stays near 1 ps at either trim,
    J_abs at trim 31 (about 4.8 MHz) is below J_abs at trim 8 (about 1.3 MHz)."""
    ring = RingCurves([(9, v, 700e6 + 250e6 * (v - 0.85)) for v in (0.35, 1.35)])
    p = LoopParams(ring=ring, c1=1.28e-12, r2=9.1e3, c2=39.8e-12, i_up_unit=6.5e-6, i_dn_unit=6.5e-6)
    slow = stats.loop_jitter(p, band=9, trim=8, n=14, v_lock=0.85, j_ring=1e-12, periods=1000, settle=100)
    fast = stats.loop_jitter(p, band=9, trim=31, n=14, v_lock=0.85, j_ring=1e-12, periods=1000, settle=100)
    for j_per, _ in (slow, fast):
        assert j_per == pytest.approx(1e-12, rel=0.05)
    assert fast[1] < 0.8 * slow[1]
