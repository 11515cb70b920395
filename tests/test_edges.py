"""Lock-time measurement, benches/edges.py, on synthetic wrdata edge trains written in tmp_path.

Each train is a 50 MHz reference and an fb clock whose rising edges sit at t_ref + err; waveforms
are trapezoids (100 ps edges, 0..1.8 V), written at their corner points in ngspice's wrdata layout
(wr_singlescale, wr_vecnames), so the vdd/2 crossings are exact.
"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.edges import NoLock, WrdataError, lock_from_file, phase_errors, read_wrdata, rising_edges  # noqa: E402

T_REF = 20e-9  # s, 50 MHz reference
VDD = 1.8
T_EDGE = 100e-12  # s, rise and fall time of the synthetic clocks


def trapezoid(rise_times, period):
    """Corner points (t, v) of a 50 % clock whose rising edges cross vdd/2 at rise_times."""
    t, v = [0.0], [0.0]
    for r in rise_times:
        for tc, vc in ((r - T_EDGE / 2, 0.0), (r + T_EDGE / 2, VDD),
                       (r + period / 2 - T_EDGE / 2, VDD), (r + period / 2 + T_EDGE / 2, 0.0)):
            t.append(tc)
            v.append(vc)
    return np.array(t), np.array(v)


def write_train(path, err, columns=("ref_clk", "fb_clk", "vctrl"), nan_at=None):
    """wrdata file of n reference periods; fb's k-th rising edge is err[k] after the reference's."""
    n = len(err)
    t_ref = T_REF * (np.arange(n) + 1)  # first edge at 20 ns, so edge k pairs with reference edge k
    tr, vr = trapezoid(t_ref, T_REF)
    tf, vf = trapezoid(t_ref + np.asarray(err), T_REF)
    t = np.union1d(tr, tf)
    cols = {"ref_clk": np.interp(t, tr, vr), "fb_clk": np.interp(t, tf, vf), "vctrl": np.full(t.size, 0.85)}
    data = np.column_stack([t] + [cols[c] for c in columns])
    if nan_at is not None:
        data[nan_at] = np.nan
    with open(path, "w") as f:
        f.write(" " + " ".join(f"{c:<15s}" for c in ("time",) + tuple(columns)) + "\n")
        for row in data:
            f.write(" " + " ".join(f"{x:.8e}" for x in row) + " \n")
    return t_ref


def test_rising_edges_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.6, 1.8, 0.0])
    assert rising_edges(t, v, 0.9) == pytest.approx([1.25])


def test_pairing_takes_the_nearest_reference_edge():
    t_ref = np.array([20e-9, 40e-9, 60e-9])
    tf, e = phase_errors(t_ref, np.array([19.5e-9, 40.2e-9, 69e-9]))
    assert e == pytest.approx([-0.5e-9, 0.2e-9, 9e-9])


def test_fb_edge_past_the_last_reference_edge_is_dropped():
    """A run that ends between an fb edge and its reference partner must not pair it a period away."""
    t_ref = T_REF * np.arange(1, 6)
    tf, e = phase_errors(t_ref, np.array([20.1e-9, 40.1e-9, 100.1e-9, 119.9e-9]))
    assert tf == pytest.approx([20.1e-9, 40.1e-9, 100.1e-9])
    assert e == pytest.approx([0.1e-9, 0.1e-9, 0.1e-9])


def test_settling_exponential(tmp_path):
    """err = 2 ns exp(-t/1 us) + 35 ps enters the 20 ps band at 1 us ln(100) = 4.605 us."""
    a, tau, final = 2e-9, 1e-6, 35e-12
    n = 1000  # 20 us
    t = T_REF * (np.arange(n) + 1)
    write_train(tmp_path / "settle.dat", a * np.exp(-t / tau) + final)
    r = lock_from_file(tmp_path / "settle.dat", vdd=VDD)
    t_in = tau * math.log(a / 20e-12)
    k = math.ceil(t_in / T_REF)  # the first reference edge after the crossing (edges at k T_REF)
    assert r.lock_s == pytest.approx(k * T_REF + a * math.exp(-k * T_REF / tau) + final, abs=1e-13)  # its fb edge
    assert r.final_s == pytest.approx(final, abs=0.1e-12)
    assert r.n_edges == n


def test_negative_final_phase(tmp_path):
    """fb settling early of the reference: a negative final phase, same crossing rule."""
    n = 600
    t = T_REF * (np.arange(n) + 1)
    write_train(tmp_path / "early.dat", -1e-9 * np.exp(-t / 0.5e-6) - 50e-12)
    r = lock_from_file(tmp_path / "early.dat")
    assert r.final_s == pytest.approx(-50e-12, abs=0.1e-12)
    k = math.ceil(0.5e-6 * math.log(50) / T_REF)
    assert r.lock_s == pytest.approx(k * T_REF - 1e-9 * math.exp(-k * T_REF / 0.5e-6) - 50e-12, abs=1e-13)


def test_tail_still_settling_is_fitted(tmp_path):
    """A run cut while the slow tail is still 3 ps from its end: the final phase is the fitted asymptote."""
    a, tau, final = 2e-9, 0.6e-6, 35e-12
    n = 200  # 4 us: the tail is 2.5 ps from final at the end, 27 ps at the start of the fit window
    t = T_REF * (np.arange(n) + 1)
    write_train(tmp_path / "tail.dat", a * np.exp(-t / tau) + final)
    r = lock_from_file(tmp_path / "tail.dat")
    assert r.fitted
    assert r.final_s == pytest.approx(final, abs=0.5e-12)
    k = math.ceil(tau * math.log(a / 20e-12) / T_REF)
    assert r.lock_s == pytest.approx(k * T_REF + a * math.exp(-k * T_REF / tau) + final, abs=1e-13)


def test_tail_too_slow_to_tell(tmp_path):
    """A tail whose time constant is longer than the window it is fitted on: the run is too short, no lock."""
    n = 150
    t = T_REF * (np.arange(n) + 1)
    write_train(tmp_path / "slow.dat", 200e-12 * np.exp(-t / 5e-6) + 10e-12)
    with pytest.raises(NoLock):
        lock_from_file(tmp_path / "slow.dat")


def test_lock_too_late_to_hold(tmp_path):
    """Settled at 0 ps except for a 30 ps error five edges before the end: not held for eight edges, no lock."""
    err = np.zeros(200)
    err[-6] = 30e-12
    write_train(tmp_path / "late.dat", err)
    with pytest.raises(NoLock):
        lock_from_file(tmp_path / "late.dat")


def test_never_settles(tmp_path):
    """A persistent 100 ps ring (a loop near instability) is no lock."""
    n = 1000
    t = T_REF * (np.arange(n) + 1)
    write_train(tmp_path / "ring.dat", 100e-12 * np.sin(2 * np.pi * 1e6 * t))
    with pytest.raises(NoLock):
        lock_from_file(tmp_path / "ring.dat")


def test_slipping_is_no_lock(tmp_path):
    """A 0.2 % frequency error: the error walks through the period and wraps; no lock."""
    n = 1000
    err = (0.002 * T_REF * np.arange(n) + T_REF / 2) % T_REF - T_REF / 2
    write_train(tmp_path / "slip.dat", err)
    with pytest.raises(NoLock):
        lock_from_file(tmp_path / "slip.dat")


def test_too_short(tmp_path):
    """Ten edges, all at a fixed phase, are too few to call a lock."""
    write_train(tmp_path / "short.dat", np.full(10, 5e-12))
    with pytest.raises(NoLock):
        lock_from_file(tmp_path / "short.dat")


def test_nan_fails_loudly(tmp_path):
    write_train(tmp_path / "nan.dat", np.full(100, 5e-12), nan_at=50)
    with pytest.raises(WrdataError, match="non-finite"):
        lock_from_file(tmp_path / "nan.dat")


def test_missing_column_fails_loudly(tmp_path):
    write_train(tmp_path / "nofb.dat", np.full(100, 5e-12), columns=("ref_clk", "vctrl"))
    with pytest.raises(WrdataError, match="fb_clk"):
        lock_from_file(tmp_path / "nofb.dat")


def test_short_row_fails_loudly(tmp_path):
    p = tmp_path / "cut.dat"
    write_train(p, np.full(100, 5e-12))
    lines = p.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:2])
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(WrdataError, match="row 41"):
        read_wrdata(p)


def test_locked_loop_hunting_between_two_levels(tmp_path):
    """Settled to 2 ns exp(-t/0.3 us), then hunting 14 or 28 ps edge by edge with no trend (the settling run at
    ff_cold): settled, final phase the mean (21 ps), lock where the decay enters the band around it."""
    n = 200
    t = T_REF * (np.arange(n) + 1)
    high = np.arange(n) % 2 == 0                  # 14 and 28 ps in turn, ...
    high[120:140] = np.arange(20) % 5 < 3         # ... 12 of 20 high where the fit window starts,
    high[180:200] = np.arange(20) % 5 < 2         # 8 of 20 at its end: quarters' means 2.8 ps apart
    hunt = np.where(high, 28e-12, 14e-12)
    write_train(tmp_path / "hunt.dat", 2e-9 * np.exp(-t / 0.3e-6) + hunt)
    r = lock_from_file(tmp_path / "hunt.dat")
    assert not r.fitted
    assert r.final_s == pytest.approx(21e-12, abs=2.5e-12)
    assert 1.0e-6 < r.lock_s < 1.8e-6


def test_noisy_drift_is_not_settled(tmp_path):
    """A 40 ps ramp over the fit window under the same hunting: a trend, not wander; its tail fits no
    exponential, so no lock."""
    n = 200
    t = T_REF * (np.arange(n) + 1)
    hunt = np.where(np.random.default_rng(7).random(n) < 0.5, -7e-12, 7e-12)
    write_train(tmp_path / "drift.dat", np.clip(t - 2.4e-6, 0, None) / 1.6e-6 * 40e-12 + hunt)
    with pytest.raises(NoLock):
        lock_from_file(tmp_path / "drift.dat")
