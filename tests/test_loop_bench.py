"""The loop bench's own measurements (benches/loop.py) on signals with known answers, and the behavioural
ring and divider of its settling runs (benches/behavioural/ring_div.spice) in a short ngspice run."""
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import loop  # noqa: E402
from benches.bench import N_TRAN, T_MAX_SETTLE, TR_FB  # noqa: E402
from benches.ngspice import SimError  # noqa: E402

T = 20e-9
VDD = 1.8


def clock(rises, width, t_end, edge=20e-12):
    """Corner points of a clock rising through vdd/2 at each of `rises`, high for `width`."""
    t, v = [0.0], [0.0]
    for r in rises:
        t += [r - edge / 2, r + edge / 2, r + width - edge / 2, r + width + edge / 2]
        v += [0.0, VDD, VDD, 0.0]
    t.append(t_end)
    v.append(0.0)
    return np.array(t), np.array(v)


def on_grid(*waves):
    t = np.unique(np.concatenate([w[0] for w in waves]))
    return t, [np.interp(t, w[0], w[1]) for w in waves]


def pwl_points(deck_line):
    vals = [float(x) if x != "{vdd}" else VDD for x in re.search(r"pwl\((.*)\)", deck_line).group(1).split()]
    return np.array(vals[0::2]), np.array(vals[1::2])


def test_reference_rises_at_its_phase_and_steps_late():
    line = loop.reference(46e-9, 200e-9, t_step=106e-9, step=0.5e-9).splitlines()[0]
    t, v = pwl_points(line)
    ref_in_falls = loop.edges.rising_edges(t, VDD - v, VDD / 2)   # the kit inverter turns the PWL over
    want = np.array([6, 26, 46, 66, 86, 106.5, 126.5, 146.5, 166.5, 186.5]) * 1e-9 + loop.EDGE / 2
    assert np.allclose(ref_in_falls[:10], want, atol=1e-13)
    assert np.allclose(np.round(t[t < 100e-9] / loop.GRID) * loop.GRID, t[t < 100e-9], atol=1e-15)


def test_reference_goes_through_a_kit_inverter():
    text = loop.reference(46e-9, 100e-9)
    assert "sky130_fd_pr__pfet_01v8" in text and "sky130_fd_pr__nfet_01v8" in text
    assert re.search(r"(?m)^xrefdrv refsup 0 refin ref ref_drv$", text)
    assert not re.search(r"(?m)^v\w* ref 0", text)   # no ideal source on ref itself


def test_detector_lets_go_on_the_next_falling_edge():
    assert loop.t_detector(40e-9, 46e-9) == pytest.approx(56e-9)
    assert loop.t_detector(40e-9, 55e-9) == pytest.approx(45e-9)   # a falling edge at 45 ns comes first
    assert loop.t_detector(40e-9, 31e-9) == pytest.approx(41e-9)


def divider_waves(n, t_div, f=800e6, skip=0):
    period = 1 / f
    clk = [1e-9 + k * period for k in range(3 * n)]
    fb = [clk[n - 1 + skip] + t_div, clk[2 * n - 1 + skip] + t_div]
    return on_grid(clock(clk, period / 2, 3 * n * period + 2e-9), clock(fb, period, 3 * n * period + 2e-9))


def test_divider_delay_and_count():
    t, (dclk, fb) = divider_waves(16, 300e-12)
    t_div, cycles = loop.divider_figures(t, dclk, fb, VDD, 16)
    assert t_div == pytest.approx(300e-12, abs=1e-13)
    assert cycles == 16


def test_divider_wrong_count_fails():
    t, (dclk, fb) = divider_waves(16, 300e-12)
    with pytest.raises(SimError, match="16 ring cycles"):
        loop.divider_figures(t, dclk, fb, VDD, 15)


def test_divider_needs_two_fb_edges():
    t, (dclk, _) = divider_waves(16, 300e-12)
    with pytest.raises(SimError, match="two needed"):
        loop.divider_figures(t, dclk, np.zeros_like(t), VDD, 16)


def inlock_waves(err, n=16, missing=None):
    """A reference from 30 ns, fb edges at ref + err[k], ph0 n cycles a period, in step with fb."""
    refs = 30e-9 + T * np.arange(len(err))
    fbs = refs + np.asarray(err)
    ph = np.concatenate([f + np.arange(n) * T / n for f in fbs])
    if missing is not None:
        fbs = np.delete(fbs, missing)
    t_end = refs[-1] + T / 2
    t, (ref, fb, ph0) = on_grid(clock(refs, T / 2, t_end), clock(fbs, 1e-9, t_end), clock(ph, T / (2 * n), t_end))
    return t, ref, fb, ph0


RECOVERING = -0.5e-9 + 0.5e-9 * (1 - np.exp(-np.arange(N_TRAN) / 3.0))


def test_inlock_counts_and_sign():
    t, ref, fb, ph0 = inlock_waves(RECOVERING)
    r = loop.inlock_figures(t, ref, fb, ph0, VDD, 16, 20e-9, 0.0)
    assert r["count_ok"] and r["sign_ok"]
    assert r["err"][0] == pytest.approx(-0.5e-9, abs=1e-12)


def test_inlock_error_moving_away_is_the_wrong_sign():
    t, ref, fb, ph0 = inlock_waves(-0.5e-9 - 0.3e-9 * (1 - np.exp(-np.arange(N_TRAN) / 3.0)))
    r = loop.inlock_figures(t, ref, fb, ph0, VDD, 16, 20e-9, 0.0)
    assert r["count_ok"] and not r["sign_ok"]


@pytest.mark.parametrize("shift", [0.5e-12, -0.5e-12])
def test_inlock_count_with_fb_on_a_ring_edge(shift):
    """fb within a ps of a ph0 edge, before it in some periods and after it in others: n cycles each (ss_hot)."""
    err = np.array(RECOVERING)
    refs = 30e-9 + T * np.arange(err.size)
    fbs = refs + err
    ph = np.concatenate([f + shift * (-1) ** k + np.arange(16) * T / 16 for k, f in enumerate(fbs)])
    t_end = refs[-1] + T / 2
    t, (ref, fb, ph0) = on_grid(clock(refs, T / 2, t_end), clock(fbs, 1e-9, t_end), clock(ph, T / 32, t_end))
    r = loop.inlock_figures(t, ref, fb, ph0, VDD, 16, 20e-9, 0.0)
    assert r["count_ok"] and r["cycles"] == [16] * (N_TRAN - 1)


def test_inlock_fb_outside_the_ring_edges_is_a_wrong_count():
    """ph0 stops before the last fb edge: no count is taken for it."""
    t, ref, fb, ph0 = inlock_waves(RECOVERING)
    ph0 = np.where(t > t[-1] - 30e-9, 0.0, ph0)
    r = loop.inlock_figures(t, ref, fb, ph0, VDD, 16, 20e-9, 0.0)
    assert not r["count_ok"]


def test_inlock_missing_fb_edge_is_a_wrong_count():
    t, ref, fb, ph0 = inlock_waves(RECOVERING, missing=4)
    r = loop.inlock_figures(t, ref, fb, ph0, VDD, 16, 20e-9, 0.0)
    assert not r["count_ok"]


def test_inlock_wrong_ring_count():
    t, ref, fb, ph0 = inlock_waves(RECOVERING, n=15)
    assert not loop.inlock_figures(t, ref, fb, ph0, VDD, 16, 20e-9, 0.0)["count_ok"]


RING_DIV_DECK = """* ring_div alone: vctrl held, released at 10 ns
.include "{lib}"
vdd vdd 0 dc 1.8
vc vctrl 0 dc {vc}
vr rst_n 0 pwl(0 0 10n 0 10.05n 1.8)
x1 vdd 0 vctrl rst_n fb ring_div v0=0.35 f0=500e6 v1=0.55 f1=600e6 v2=0.85 f2=800e6 v3=1.15 f3=900e6 v4=1.35 f4=950e6
+ v5=1.45 f5=950e6 v6=1.55 f6=950e6 v7=1.65 f7=950e6 n={n} tdiv=300p tr={tr}
cfb fb 0 5f
.control
tran 10p 80n 0 {tmax}
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {out} v(fb)
.endc
.end
"""


@pytest.mark.parametrize("vc, f, n", [(0.85, 800e6, 16), (0.70, 700e6, 12), (1.6, 950e6, 16), (0.1, 500e6, 12),
                                      (1.6, 950e6, 12)])
def test_behavioural_ring_and_divider(tmp_path, vc, f, n):
    """The ring's rising edges at (k + 1/2) / f from t = 0; fb's first edge on the n-th of them after the release
    (10.025 ns, rst_n's middle), plus tdiv, then one every n cycles; f flat beyond the outer points. At 950 MHz
    the ring is high at the release (its edge at 10.0 ns): that cycle is not counted."""
    out = tmp_path / "fb.dat"
    deck = RING_DIV_DECK.format(lib=ROOT / "benches" / "behavioural" / "ring_div.spice", vc=vc, n=n,
                                tmax=T_MAX_SETTLE, tr=TR_FB, out=out.name)
    (tmp_path / "d.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout + done.stderr
    d = loop.edges.read_wrdata(out, ["v(fb)"])
    rises = loop.edges.rising_edges(d["time"], d["v(fb)"], 0.9)
    first = math.ceil(10.025e-9 * f - 0.5)   # the first ring rising edge after the release
    want = (first + n - 1 + 0.5) / f + 300e-12 + np.arange(rises.size) * n / f
    assert rises.size >= 2
    assert np.allclose(rises, want, atol=2e-12), (rises, want)


def test_divider_power_is_the_rest_of_the_supply():
    """vdd's branch current is negative when it supplies; the divider gets what the ammeters do not see."""
    values = {f"i_{b}": 1e-4 * (k + 1) for k, b in enumerate(loop.SUPPLIES)}
    values["i_all"] = -(sum(values.values()) + 3e-4)
    p = loop.block_power(values, 1.8)
    assert p["div"] == pytest.approx(3e-4 * 1.8)
    assert p["bias"] == pytest.approx(1e-4 * 1.8)
    assert "div" not in loop.SUPPLIES


def test_no_ammeter_on_the_divider():
    text = (ROOT / "spice" / "plarx_ring.spice").read_text()
    assert re.search(r"(?m)^xdiv\s+vdd\s+vss\s", text)
    assert not re.search(r"(?m)^vi_div\b", text)


def edge_params(t_div=150e-12):
    rows = [(9, v, 700e6 + 250e6 * (v - 0.45)) for v in (0.45, 0.55, 0.85, 1.15, 1.25)]
    return loop.edge_model.LoopParams(ring=loop.edge_model.RingCurves(rows), c1=1.1e-12, r2=9.5e3, c2=37e-12,
                                      i_up_unit=6.3e-6, i_dn_unit=6.2e-6, t_div=t_div)


def reference_run(p, c, n, ref_phase, t_pfd, t_end):
    """The edge model run the plain way: divider released at 0 with the ring at phase 0, detector at t_pfd."""
    e = loop.edge_model.EdgeLoop(p, v1=0.85, v2=0.85, ref_phase=ref_phase, phase=0.0)
    kw = dict(band=c["band"], trim=c["trim"], n=n)
    e.advance(0.0, div_rst_n=0, pfd_rst=1, **kw)
    e.advance(t_pfd, pfd_rst=1, **kw)
    t = t_pfd
    while t < t_end:
        t = min(t + T, t_end)
        e.advance(t, **kw)
    refs = np.array(e.ref_edges(-1e-12, t_end))
    t_fb, err = loop.edges.phase_errors(refs, np.array(e.fb_edges))
    return refs, t_fb, err


def test_model_from_a_runs_state_retraces_the_run():
    p, c, n = edge_params(), {"band": 9, "trim": 17}, 16
    refs, t_fb, err = reference_run(p, c, n, 6e-9, 16e-9, 1.5e-6)
    pct, run_err, model_err = loop.step_error(p, c, n, t_fb, err, t_fb[0], 0.85, 0.85, refs, 16e-9, 1.5e-6,
                                              err[0] - err[-1])
    assert run_err.size > 60
    assert pct < 0.1


def test_model_started_a_ring_period_late_shows_the_gap():
    p, c, n = edge_params(), {"band": 9, "trim": 17}, 16
    refs, t_fb, err = reference_run(p, c, n, 6e-9, 16e-9, 1.5e-6)
    late = t_fb + 1.25e-9   # a run whose fb edges all sit one ring period later
    pct, _, _ = loop.step_error(p, c, n, late, err + 1.25e-9, late[0], 0.85, 0.85, refs, 16e-9, 1.5e-6,
                                err[0] - err[-1])
    assert pct > 10


def test_ring_curve_pads_flat_and_keeps_its_band():
    points = {(9, 0.85): 8e8, (9, 0.45): 7e8, (9, 1.25): 9e8, (8, 0.85): 7.7e8}
    curve = loop.ring_curve(points, 9)
    assert curve[:3] == [(0.45, 7e8), (0.85, 8e8), (1.25, 9e8)]
    assert len(curve) == loop.RING_POINTS and all(f == 9e8 for _, f in curve[3:])
    assert all(b[0] > a[0] for a, b in zip(curve, curve[1:]))


def test_ring_curve_of_a_band_not_measured_fails():
    with pytest.raises(SimError, match="0 ring points"):
        loop.ring_curve({(9, 0.85): 8e8}, 10)
