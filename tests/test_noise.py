"""The jitter estimate's arithmetic (model/noise.py) and the kick measurement of benches/noise.py, on
signals with known answers."""
import math
from pathlib import Path

import numpy as np
import pytest

from benches import noise as bn
from benches.ngspice import SimError
from model import noise as nm
from model.filter import Filter

F0 = 800e6
TT = Filter(c1=1.163e-12, c2=37.71e-12, r2=9552.0, f_z=0.0, f_p=0.0)   # tt as measured in place


def figures(**change):
    fig = dict(f0=F0, n=16, i_cp=106.3e-6, k_vco=240.4e6, filt=TT, t_ref=20e-9, t_d=1e-9, temp_k=300.15,
               ring_w=2e3, ring_fl=1e8, df_dv=400e6, bias_f=np.array([1e3, 1e8]),
               bias_sv=np.array([1e-14, 1e-16]), pump_f=np.array([1e3, 1e8]), pump_si=np.array([1e-23, 1e-24]),
               sigma_det=0.3e-12)
    fig.update(change)
    return fig


def test_flat_phase_noise_over_a_decade():
    # L = -100 dBc/Hz from 1 to 10 MHz: sigma_phi^2 = 2 L (f2 - f1) = 1.8e-3 rad^2
    f = np.logspace(6, 7, 200)
    j = nm.rms_jitter(f, np.full(f.size, 2e-10), F0, 1e6, 1e7)
    assert j == pytest.approx(math.sqrt(1.8e-3) / (2 * math.pi * F0), rel=1e-9)


def test_one_over_f2_integral():
    # S = a / f^2 integrates to a (1/f1 - 1/f2)
    f = np.logspace(4, math.log10(25e6), 4000)
    j = nm.rms_jitter(f, 1e3 / f ** 2, F0)
    assert j == pytest.approx(math.sqrt(1e3 * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * F0), rel=1e-4)


def test_transfer_limits():
    h = nm.closed_loop_h(106.3e-6, 240.4e6, 16, TT, [1e3, 100e6], 20e-9, 1e-9)
    assert abs(h[0] - 1) < 1e-3            # H -> 1 far below the bandwidth
    assert abs(1 - h[0]) < 1e-3            # so the ring's noise is held off there
    assert abs(h[1]) < 0.02                # H -> 0 far above
    assert abs(1 - h[1]) == pytest.approx(1, abs=0.02)   # 1 - H -> 1: the free ring's noise passes


def test_isf_from_synthetic_kicks():
    # Gamma(x) = 0.3 + cos(2 pi x): rms sqrt(0.09 + 0.5), dc 0.3; kicks given out of order
    x = np.random.default_rng(7).permutation(np.arange(40) / 40)
    dq = 2e-16
    gamma = 0.3 + np.cos(2 * math.pi * x)
    xs, sens, g_rms, g_dc = nm.isf_from_kicks(x, gamma * dq, dq)
    assert np.all(np.diff(xs) > 0)
    assert g_rms == pytest.approx(math.sqrt(0.59), rel=0.01)
    assert g_dc == pytest.approx(0.3, rel=0.01)
    _, _, _, g_dc_neg = nm.isf_from_kicks(x, -gamma * dq, dq)
    assert g_dc_neg == pytest.approx(-0.3, rel=0.01)    # a swapped sign shows


def test_isf_needs_the_whole_cycle():
    x = np.arange(10) / 20   # half the cycle only
    with pytest.raises(ValueError):
        nm.isf_from_kicks(x, np.ones(10), 1.0)


def test_kick_shift_measured_against_the_unkicked_ring():
    # a sine ring at f0; the kicked copy is advanced by phi_k (rad) from each kick on
    period = 1 / F0
    t = np.arange(0, 60 * period, period / 200)
    times = [5 * period + k * 2.5 * period + 0.1 * period for k in range(6)]
    steps = np.array([0.01, -0.02, 0.005, 0.03, -0.01, 0.0])
    phase = sum(np.where(t > tk, s, 0.0) for tk, s in zip(times, steps))
    va = np.sin(2 * math.pi * F0 * t)
    vb = np.sin(2 * math.pi * F0 * t + phase)
    va[:40] = 1e-6 * np.sin(np.arange(40))   # wiggles about zero at the start, in one ring only
    x, dphi = bn.kick_shifts(t, va, vb, times, period)
    assert dphi == pytest.approx(steps, abs=2e-4)      # an advance is a positive phase
    assert x == pytest.approx([0.1, 0.6] * 3, abs=1e-3)   # 2.5 cycles apart


def test_kick_shift_with_a_lost_crossing_fails():
    period = 1 / F0
    t = np.arange(0, 30 * period, period / 200)
    va = np.sin(2 * math.pi * F0 * t)
    vb = np.where(t > 20 * period, 0.5, np.sin(2 * math.pi * F0 * t))   # the kicked ring stopped
    with pytest.raises(SimError):
        bn.kick_shifts(t, va, vb, [5 * period], period)


def test_factor_two_in_a_source_is_root_two_in_its_jitter():
    _, _, j1 = nm.jitter_by_source(figures())
    _, _, j2 = nm.jitter_by_source(figures(pump_si=2 * np.array([1e-23, 1e-24]), ring_w=4e3, ring_fl=2e8))
    assert j2["pump"] / j1["pump"] == pytest.approx(math.sqrt(2), rel=1e-9)
    assert j2["ring"] / j1["ring"] == pytest.approx(math.sqrt(2), rel=1e-9)
    assert j2["bias"] == pytest.approx(j1["bias"], rel=1e-12)
    assert j2["total"] ** 2 == pytest.approx(sum(j2[k] ** 2 for k in ("ring", "bias", "pump", "r2", "det")), rel=1e-9)


def test_r2_thermal_noise_at_the_zero():
    # far below the zero the series C2 blocks it; far above, R2's 4kTR2 / R2^2 flows as a current
    r2, c2, tk = 9552.0, 37.71e-12, 300.0
    lo, hi = nm.r2_current(np.array([1.0, 1e10]), r2, c2, tk)
    assert hi == pytest.approx(4 * nm.K_B * tk / r2, rel=1e-3)
    assert lo < hi * 1e-6


@pytest.mark.parametrize("key", ["df_dv", "pump_si", "ring_w", "sigma_det"])
def test_missing_figure_fails(key):
    fig = figures()
    del fig[key]
    with pytest.raises(ValueError):
        nm.jitter_by_source(fig)


def test_nan_figure_fails():
    with pytest.raises(ValueError):
        nm.jitter_by_source(figures(ring_w=float("nan")))


def test_spectrum_that_does_not_cover_the_band_fails():
    with pytest.raises(ValueError):
        nm.jitter_by_source(figures(bias_f=np.array([1e5, 1e8])))
    with pytest.raises(ValueError):
        nm.rms_jitter(np.logspace(5, 7, 10), np.ones(10), F0)


def test_garbled_noise_file_fails(tmp_path):
    p = tmp_path / "nz.dat"
    p.write_text("1e4 1e-10 3e-11\n1e8 1e-11\n")     # a short row
    with pytest.raises(SimError):
        bn.columns(p, 2)
    p.write_text("1e4 1e-10 3e-11\n")                 # a vector missing
    with pytest.raises(SimError):
        bn.columns(p, 3)
    p.write_text("1e4 1e-10 nan\n")
    with pytest.raises(SimError):
        bn.columns(p, 2)
    p.write_text("1e4 1e-10 3e-11\n1e8 1e-11 2e-12\n")
    f, m = bn.columns(p, 2)
    assert f == pytest.approx([1e4, 1e8]) and m[1, 1] == pytest.approx(2e-12)


def test_raw_split_by_instance(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise.m.xtop.xbias.xm1.mn", "onoise.m.xtop.xbias.xm1.mn.id",
             "onoise_r.xtop.xrb.xr1.rbody", "onoise_r.xtop.xrb.xr1.rbody_thermal", "onoise_spectrum"]
    rows = [[1e3, 0, 3e-9, 3e-9, 4e-9, 4e-9, 5e-9], [1e6, 0, 1e-9, 1e-9, 0, 0, 1e-9]]
    text = ["Title: t", "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(rows)}", "Variables:"]
    text += [f"\t{k}\t{n}\tvoltage-density" for k, n in enumerate(names)] + ["Values:"]
    for i, r in enumerate(rows):
        text += [f" {i}\t{r[0]}"] + [f"\t{v}" for v in r[1:]]
    p = tmp_path / "v.raw"
    p.write_text("\n".join(text) + "\n")
    f, total, split = bn.raw_by_prefix(p, ("xtop.xbias", "xtop.xrb"))
    assert f == pytest.approx([1e3, 1e6])
    assert total == pytest.approx([25e-18, 1e-18])
    assert split["xtop.xbias"] == pytest.approx([9e-18, 1e-18])   # the partial '.id' is not counted twice
    assert split["xtop.xrb"] == pytest.approx([16e-18, 0])


def test_kick_plan():
    plan = bn.kick_plan()
    singles = sorted(o for o, c in plan if c == 1)
    assert singles == pytest.approx([k / bn.KICKS for k in range(bn.KICKS)])   # every offset once
    for k, (o, c) in enumerate(plan):
        if c == 2:
            assert plan[k - 1] == (o, 1)   # a 2 q kick follows its partner at the same offset
    for n in (12, 16):
        period = 1 / (n * 50e6)
        gaps = np.diff(bn.kick_times(n, period * 1.02)) / (period * 1.02)
        assert gaps.min() >= bn.SPACING - 0.01
        assert gaps[[k - 1 for k, (_, c) in enumerate(plan) if c == 2]] == pytest.approx(3.0, abs=0.01)


def test_subckt_found_through_includes(tmp_path):
    """signoff hands a command bench one netlist of .include lines: the devices are read through them."""
    from types import SimpleNamespace
    from benches.noise import subckt_devices
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt ring_stage vdd vss vtb vtc slp inp inn outp outn\n"
                    "XM1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4\n.ends\n")
    top = tmp_path / "cells.spice"
    top.write_text(f'* the cells\n.include "{leaf}"\n')
    ports, devs = subckt_devices(SimpleNamespace(cells=[str(top)]), "ring_stage")
    assert ports[:5] == ["vdd", "vss", "vtb", "vtc", "slp"] and devs[0][0] == "xm1"
    with pytest.raises(SimError, match="no .subckt"):
        subckt_devices(SimpleNamespace(cells=[str(top)]), "ring_core")


def ring_device_parts(cells):
    from collections import Counter
    from types import SimpleNamespace
    from benches.noise import ring_devices
    devs = ring_devices(SimpleNamespace(cells=[str(c) for c in cells]))
    return devs, Counter((role[1:], tuple(sorted(sign.items()))) for _, _, role, sign in devs)


def test_ring_devices_of_schematic_and_extraction_agree():
    """The noise estimate reads ring_core's devices from the schematic or from the drawn ring's extraction
    (fingers merged): the same parts with the same signs into the same nodes, four stages each."""
    root = Path(__file__).resolve().parents[1]
    sch, extracted = root / "build/netlist/ring_core.spice", root / "build/extracted/merged/ring_core.spice"
    for path in (sch, extracted):
        assert path.exists(), f"{path}: run make netlist extract"
    devs, parts = ring_device_parts([sch])
    assert len(devs) == 36
    assert sum(parts.values()) == 36
    kinds = {}
    for (part, _), k in parts.items():
        kinds[part] = kinds.get(part, 0) + k
    assert kinds == {("in", "out"): 8, ("own", "out"): 8, ("cross", "out"): 8, ("bias:vtb", "tail"): 4,
                     ("bias:vtc", "tail"): 4, ("bias:slp", "tail"): 4}
    _, parts_x = ring_device_parts([extracted])
    assert parts_x == parts


def test_ring_devices_refuse_a_device_outside_the_stages(tmp_path):
    bad = tmp_path / "ring_core.spice"
    bad.write_text(".subckt ring_core vdd vss vtb vtc slp p0 p1 p2 p3 n0 n1 n2 n3\n"
                   "X0 vdd vtb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    with pytest.raises(SimError, match="touches no stage"):
        ring_device_parts([bad])


def test_reference_ring_has_the_kicks_breakpoints_at_zero_charge():
    """isf_decks: the unkicked ring's deck carries the kick source's corners with no charge, so both runs take
    the same time steps; the kicked one carries the plan's charges."""
    import re
    from types import SimpleNamespace
    bench = SimpleNamespace(vdd=1.8, deck=lambda title, sources, control, top, body: body + control)
    period = 1 / 600e6
    decks, times = bn.isf_decks(bench, dict(band=3, vctrl=0.94), 12, period)
    pwl = {x: [float(v) for v in re.search(r"ikick 0 x%s\.p0 pwl\(([^)]*)\)" % x, decks[x]).group(1).split()]
           for x in "ab"}
    assert pwl["a"][0::2] == pwl["b"][0::2]                              # the same corners
    assert not any(pwl["a"][1::2])                                       # no charge into the reference
    peaks = [v for v in pwl["b"][1::2] if v]
    w = bn.W_KICK * period / bn.STEPS
    assert peaks == pytest.approx([c * bn.Q_KICK / w for _, c in bn.kick_plan()], rel=1e-6)
    assert pwl["b"][2::6] == pytest.approx([t - w for t in times])
    tran = {x: re.search(r"^tran .*$", decks[x], re.M).group(0) for x in "ab"}
    assert tran["a"] == tran["b"]


def test_runs_on_different_steps_fail(tmp_path, monkeypatch):
    from types import SimpleNamespace
    period = 1 / F0
    t = np.arange(0, 30 * period, period / 200)
    nodes = ["v(xa.p0)", "v(xa.n0)"] + [f"v(xa.{nd})" for nd in bn.RING_NODES[1:4] + bn.RING_NODES[5:]]
    head = "time " + " ".join(nodes)
    rows = "\n".join(" ".join(f"{v:.12e}" for v in [x] + [math.sin(2 * math.pi * F0 * x)] * len(nodes)) for x in t)
    (tmp_path / "isfa_n12.dat").write_text(head + "\n" + rows + "\n")
    t2 = t.copy()
    t2[100] += period / 1000                                             # one step taken elsewhere
    rows = "\n".join(f"{x:.12e} {math.sin(2 * math.pi * F0 * x):.12e} 0" for x in t2)
    (tmp_path / "isfb_n12.dat").write_text("time v(xb.p0) v(xb.n0)\n" + rows + "\n")
    with pytest.raises(SimError, match="different time steps"):
        bn.isf_read(SimpleNamespace(folder=tmp_path), 12, [10 * period])
