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


class StubBench:
    """What deck() reads of a Bench: vdd, and deck() returning the body and the control lines."""
    vdd = 1.8

    def deck(self, title, sources, control, top=True, body=""):
        return body, control.splitlines()


def test_probes_end_at_their_last_measured_edge():
    """One .meas card, on the probes' last edge; autostop on for the probes, off for every measured run."""
    from benches.phases import PROBE_RISES, T_RUN, T_SHORT, deck
    body, control = deck(StubBench())
    cards = [line for line in body.splitlines() if line.startswith(".meas")]
    assert cards == [f".meas tran probe_end when v(ph0)=0.9 rise={PROBE_RISES[1]}"]
    trans = [i for i, line in enumerate(control) if line.startswith("tran ")]
    measured = [i for i in trans if float(control[i].split()[2]) in (float(f"{T_SHORT:.4g}"), float(f"{T_RUN:.4g}"))]
    probes = [i for i in trans if i not in measured]
    assert len(probes) == 3 and len(measured) == 4   # search, fmid, fup; two measured runs, each with its fallback
    assert control.index("set autostop") < probes[0]
    assert max(probes) < min(measured)
    for i in measured:
        assert "unset autostop" in control[probes[-1]:i]
        assert "set autostop" not in control[probes[-1]:i]
    for i in probes:
        assert control[i + 1:i + 3] == [f"meas tran ta when v(ph0)=0.9 rise={PROBE_RISES[0]}",
                                        f"meas tran tb when v(ph0)=0.9 rise={PROBE_RISES[1]}"]


def test_measured_run_stops_short_and_falls_back_to_t_run():
    """The measured run first runs to T_SHORT; with fewer than SETTLE + MEAS + 1 rising edges of ph0 there it runs
    again to T_RUN before anything is read."""
    from benches.phases import T_RUN, T_SHORT, deck
    _, control = deck(StubBench())
    short = [i for i, line in enumerate(control) if line == f"tran 2.5e-11 {T_SHORT:.4g} 0 2.5e-11"]
    assert len(short) == 2
    for i in short:
        block = control[i + 1:i + 11]
        check = block.index(f"if nrise < {SETTLE + MEAS + 1}")
        # a mean times a length, rounded: unrounded, 8 edges came out under 8 in 5 of 30 tt samples
        assert block[:check][-1].startswith("let nrise = floor(") and block[:check][-1].endswith(" + 0.5)")
        assert block[check + 1:check + 4] == ["destroy all", f"tran 2.5e-11 {T_RUN:.4g} 0 2.5e-11", "end"]
        assert block[check + 4].startswith("wrdata phases.dat")
        assert block[check + 5] == f"meas tran ta when v(ph0)=0.9 rise={SETTLE + 1}"


def test_t_short_holds_the_measured_edges_a_little_off_frequency():
    """First edge at 1 ns, f 4.9 % low: ph0's rise SETTLE + MEAS + 1 and the point after it fall before T_SHORT."""
    from benches.phases import F_SHORT, STEP, T_RUN, T_SHORT
    last = 1e-9 + (SETTLE + MEAS) * T / (1 - 0.98 * F_SHORT)
    assert last + STEP < T_SHORT < T_RUN


def test_deck_quits_after_its_figures():
    """After the control section ngspice -b would run the deck again, and the .meas card fails on that run."""
    from benches.phases import deck
    _, control = deck(StubBench())
    assert control[-3:] == ['echo "@@ band = $&band"', 'echo "@@ vctrl = $&vc"', "quit"]
