"""Phase spacing measurement (benches/phases.py) on synthetic edge trains with known spacings."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.phases import MEAS, SETTLE, MeasureError, spacing_errors  # noqa: E402

T = 1.25e-9   # 800 MHz


def train(offsets, periods=SETTLE + MEAS + 3, t0=0.7e-9, jitter=None):
    """Rising edges of ph0..ph7: ph_k at t0 + k T/8 + offsets[k] + m T."""
    out = []
    for k in range(8):
        t = t0 + k * T / 8 + offsets[k] + np.arange(periods) * T
        if jitter is not None:
            t = t + jitter[k]
        out.append(t)
    return out


def test_even_phases_give_zero():
    err, period = spacing_errors(train([0] * 8))
    assert period == pytest.approx(T)
    assert np.max(np.abs(err)) < 1e-18


def test_one_late_phase_moves_two_spacings():
    """ph3 5 ps late: spacing 2-3 is 5 ps long, 3-4 is 5 ps short, the rest exact."""
    off = [0] * 8
    off[3] = 5e-12
    err, _ = spacing_errors(train(off))
    want = np.zeros(8)
    want[2], want[3] = 5e-12, -5e-12
    assert err == pytest.approx(want, abs=1e-16)


def test_wrap_spacing_ph7_to_next_ph0():
    """ph7 3 ps early: 6-7 is 3 ps short, 7-0 (to ph0 one period later) 3 ps long."""
    off = [0] * 8
    off[7] = -3e-12
    err, _ = spacing_errors(train(off))
    assert err[6] == pytest.approx(-3e-12, abs=1e-16)
    assert err[7] == pytest.approx(3e-12, abs=1e-16)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_errors_in_both_orders(order):
    off = order * np.array([0, 1, -2, 4, 0, -7, 2, 0]) * 1e-12
    err, _ = spacing_errors(train(list(off)))
    want = np.diff(np.append(off, off[0]))
    assert err == pytest.approx(want, abs=1e-16)
    assert np.max(np.abs(err)) == pytest.approx(np.max(np.abs(want)))


def test_errors_average_over_the_measured_periods():
    """A 2 ps edge wobble on ph2 that alternates sign averages out over an even number of periods."""
    wobble = [np.zeros(SETTLE + MEAS + 3) for _ in range(8)]
    wobble[2] = 2e-12 * (-1.0) ** np.arange(SETTLE + MEAS + 3)
    err, _ = spacing_errors(train([0] * 8, jitter=wobble), meas=4)
    assert np.max(np.abs(err)) < 1.1e-12


def test_phases_swapped_fail():
    e = train([0] * 8)
    e[2], e[5] = e[5], e[2]
    with pytest.raises(MeasureError):
        spacing_errors(e)


def test_missing_phase_or_edges_fail():
    e = train([0] * 8)
    with pytest.raises(MeasureError, match="8 needed"):
        spacing_errors(e[:7])
    short = [x[:SETTLE + MEAS] for x in e]
    with pytest.raises(MeasureError):
        spacing_errors(short)


def test_a_skipped_edge_fails():
    e = train([0] * 8)
    e[4] = np.delete(e[4], SETTLE + 1)
    with pytest.raises(MeasureError):
        spacing_errors(e)
