"""The edge-by-edge model against closed forms, a fine numerical integration and the linear loop."""
import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model import loop as linear
from model.edge import V_FADE, EdgeLoop, LoopParams, RingCurves, preset_run, step_error_pct
from model.filter import Filter

C1, R2, C2 = 1.28e-12, 9.1e3, 39.8e-12
K_VCO = 250e6
T_REF = 1 / 50e6


def straight(f0=700e6, k=K_VCO, band=9, points=(0.35, 1.35)):
    return RingCurves([(band, v, f0 + k * (v - 0.85)) for v in points])


def params(ring=None, **kw):
    return LoopParams(ring=ring or straight(), c1=C1, r2=R2, c2=C2, i_up_unit=6.5e-6, i_dn_unit=6.5e-6, **kw)


def test_charge_packet_closed_form():
    """A packet Q = I T_p into C1 from v1 = v2 = V0 (hand-derived from C1 dv1/dt = I - (v1 - v2)/R2,
    C2 dv2/dt = (v1 - v2)/R2): the charge spreads over C = C1 + C2, the difference d = v1 - v2 obeys
    d' = I/C1 - d/tau, tau = R2 C1 C2 / C, so at the packet's end d = I R2 C2 / C (1 - e^(-T_p/tau)), and
    a time s later d e^(-s/tau); v1 = V0 + Q/C + (C2/C) d, v2 = V0 + Q/C - (C1/C) d."""
    p = params()
    loop = EdgeLoop(p, v1=0.7, v2=0.7, ref_phase=1e-9)
    loop.advance(1.4e-9, band=9, trim=10, n=14, en_ring=0, div_rst_n=0)     # up from the edge at 1 ns
    loop.advance(3.4e-9, band=9, trim=10, n=14, en_ring=0, div_rst_n=0, pfd_rst=1)
    i, t_p, s = 10 * 6.5e-6, 0.4e-9, 2e-9
    c, tau = C1 + C2, R2 * C1 * C2 / (C1 + C2)
    d = i * R2 * C2 / c * (1 - math.exp(-t_p / tau)) * math.exp(-s / tau)
    assert loop.v1 == pytest.approx(0.7 + i * t_p / c + C2 / c * d, abs=1e-9)
    assert loop.v2 == pytest.approx(0.7 + i * t_p / c - C1 / c * d, abs=1e-9)
    assert loop.v1 - 0.7 > 2 * (i * t_p / c)         # the packet lands on C1 first


def test_leakage_droop_and_sign():
    """Standby: pfd reset, ring off; the charge i_leak t spreads over C1 + C2, a positive i_leak charging,
    and v1 settles i_leak R2 C2 / (C1 + C2) above v2."""
    for i_leak in (1e-9, -2e-9):
        loop = EdgeLoop(params(i_leak=i_leak), v1=0.8, v2=0.8)
        loop.advance(100e-6, band=9, trim=15, n=14, en_ring=0, pfd_rst=1, div_rst_n=0)
        mean = (C1 * loop.v1 + C2 * loop.v2) / (C1 + C2)
        assert mean - 0.8 == pytest.approx(i_leak * 100e-6 / (C1 + C2), rel=1e-6)
        assert loop.v1 - loop.v2 == pytest.approx(i_leak * R2 * C2 / (C1 + C2), rel=1e-6)


def reference_ring_edges(p, band, v1, v2, phase, i, t_end, v_s=None):
    """Ring edges from a fine numerical integration of [v1, v2, phase]; i is a current or i(v1)."""
    def rhs(t, x):
        cur = (i(x[0]) if callable(i) else i) + (0.0 if v_s is None else (v_s - x[0]) / p.r_vset)
        return [(cur - (x[0] - x[1]) / p.r2) / p.c1, (x[0] - x[1]) / p.r2 / p.c2,
                p.ring_scale * p.ring.f(band, x[0]) * 1e-9]
    # time in ns for the integrator's conditioning
    sol = solve_ivp(lambda t, x: np.array(rhs(t, x)) * np.array([1e-9, 1e-9, 1]), (0, t_end * 1e9),
                    [v1, v2, phase], method="DOP853", rtol=1e-13, atol=1e-15, dense_output=True, max_step=0.05)
    edges = []
    for k in range(math.floor(phase) + 1, math.floor(sol.y[2, -1]) + 1):
        a, b = 0.0, t_end * 1e9
        for _ in range(80):
            m = 0.5 * (a + b)
            a, b = (m, b) if sol.sol(m)[2] < k else (a, m)
        edges.append(0.5 * (a + b) * 1e-9)
    return np.array(edges)


@pytest.mark.parametrize("case", ["pump", "vset", "fade"])
def test_ring_phase_against_numerical_integration(case):
    """Every ring edge within 0.1 ps (asserted at 0.02 ps) of a fine integration, with vctrl sweeping
    through three breakpoints of a bent curve: a pump current held on, vctrl_set pulling vctrl, or the
    up current fading past v_high (1.35 V) as vctrl climbs towards 1.45 V."""
    ring = RingCurves([(3, 0.35, 400e6), (3, 0.55, 470e6), (3, 0.7, 560e6), (3, 0.85, 600e6), (3, 1.35, 760e6),
                       (3, 1.4, 770e6), (3, 1.5, 775e6)])
    p = params(ring)
    loop = EdgeLoop(p, v1=0.5, v2=0.45, ref_phase=0.0, phase=0.3)
    loop.ring_edges = []
    if case == "fade":
        loop = EdgeLoop(p, v1=1.3, v2=1.1, ref_phase=0.0, phase=0.3)
        loop.ring_edges, loop.up = [], True
        loop.advance(40e-9, band=3, trim=8, n=14, div_rst_n=0)
        i_up = 8 * 6.5e-6
        ref = reference_ring_edges(p, 3, 1.3, 1.1, 0.3, lambda v: i_up * min(1, max(0, 1 - (v - 1.35) / V_FADE)), 40e-9)
        got = np.array(loop.ring_edges)
        assert got.size == ref.size > 15
        assert 1.37 < loop.v1 < 1.45
        assert np.max(np.abs(got - ref)) < 0.02e-12
        return
    if case == "pump":
        loop.up = True       # as after a reference edge with the divider held: up stays on
        loop.advance(40e-9, band=3, trim=8, n=14, div_rst_n=0)
        ref = reference_ring_edges(p, 3, 0.5, 0.45, 0.3, 8 * 6.5e-6, 40e-9)
    else:
        loop.advance(40e-9, band=3, trim=8, n=14, div_rst_n=0, pfd_rst=1, vset_en=1, vset_sel=3)
        ref = reference_ring_edges(p, 3, 0.5, 0.45, 0.3, 0.0, 40e-9, v_s=p.vset[3])
    got = np.array(loop.ring_edges)
    assert got.size == ref.size > 15
    assert loop.v1 > 0.9                     # the sweep crossed 0.55, 0.7 and 0.85 V
    assert np.max(np.abs(got - ref)) < 0.02e-12


def locked_step(trim, step=20e-12, periods=200):
    """A locked loop at N = 14, 700 MHz, its reference later by `step` at 10.5 T_ref: (t after the step,
    fb phase over the step) from the edge model, and the linear loop's filter and pump current."""
    p = params()
    t_step = 10.5 * T_REF
    t, err = preset_run(p, band=9, trim=trim, n=14, v1=0.85, v2=0.85, phase=p.t_div * 700e6, ref_phase=0.0,
                        t_run=periods * T_REF, step=step, t_step=t_step)
    after = t > t_step
    assert np.all(np.abs(err[~after][1:]) < 1e-15)      # locked before the step
    return t[after] - t_step, 1 + err[after] / step, trim * 6.5e-6, Filter(C1, C2, R2, 0, 0)


def test_step_against_linear_loop():
    """A 20 ps reference step: the fb phase follows model/loop.py's continuous phase_step within 6 % of the
    step at every fb edge (the first periods carry the sampling's ripple)."""
    t, h, icp, filt = locked_step(15)
    grid = np.linspace(0, t[-1], 20001)     # phase_step's grid must start at the step
    lin = np.interp(t, grid, linear.phase_step(icp, K_VCO, 14, filt, grid))
    assert np.max(np.abs(h - lin)) < 0.06


def impulse_sampled_step(trim, periods, step=20e-12, f0=700e6, t_ref=T_REF):
    """fb phase over the step at each reference edge after it, from the sampled-data loop written
    independently of the model: at edge k the error e_k = -phi_k / f0 - step (s, phi the ring cycles
    gained) leaves a charge q_k = I_cp e_k on C1, then x = [v1, v2, phi] runs one period free,
    x' = A x, A = [[-1/(R2 C1), 1/(R2 C1), 0], [1/(R2 C2), -1/(R2 C2), 0], [K_vco, 0, 0]]."""
    from scipy.linalg import expm
    a = np.array([[-1 / (R2 * C1), 1 / (R2 * C1), 0], [1 / (R2 * C2), -1 / (R2 * C2), 0], [K_VCO, 0, 0]])
    hold = expm(a * t_ref)
    x, out = np.zeros(3), []
    for _ in range(periods):
        e = -x[2] / f0 - step
        out.append(1 + e / step)
        x = hold @ (x + np.array([trim * 6.5e-6 * e / C1, 0, 0]))
    return np.array(out)


def test_step_matches_impulse_sampled_loop():
    """A 20 ps step on the edge model against the sampled-data loop (impulse charges, exact between
    edges) within 1 % of the step at every fb edge, at trim 15 and 31: the model is the sampled loop."""
    for trim in (15, 31):
        t, h, _, _ = locked_step(trim)
        z = impulse_sampled_step(trim, h.size)
        assert np.max(np.abs(h - z)) < 0.01, trim


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending, DR-4): the edge model's overshoot follows the "
                   "continuous loop; the T_ref/2 lag overstates a charge pump's sampling lag")
def test_step_overshoot_follows_sampled_margin():
    """DR-4: the edge model's step overshoot agrees with the loop of sampled_phase_margin (the detector's
    lag T_ref/2 and the delays in the loop) rather than with the continuous loop, at trim 15 and 31."""
    for trim in (15, 31):
        t, h, icp, filt = locked_step(trim)
        grid = np.linspace(0, t[-1], 20001)
        cont = linear.phase_step(icp, K_VCO, 14, filt, grid).max() - 1
        sampled = linear.phase_step(icp, K_VCO, 14, filt, grid, t_ref=T_REF, t_d=150e-12 + 300e-12).max() - 1
        edge = h.max() - 1
        assert abs(edge - sampled) < 0.15 * sampled, (trim, edge, sampled, cont)
        assert abs(edge - sampled) < abs(edge - cont), (trim, edge, sampled, cont)


def test_target_outside_band_rails_and_slips():
    """800 MHz asked of a band that tops out at 700 MHz: vctrl rails past v_high, where the up current
    fades, and fb slips whole reference cycles."""
    p = params(straight(f0=600e6, k=100e6))
    loop = EdgeLoop(p, v1=0.85, v2=0.85)
    for k in range(1, 151):
        loop.advance(k * T_REF, band=9, trim=20, n=16)
    assert p.v_high < loop.v1 < p.v_high + V_FADE
    assert len(loop.ref_edges_seen) - len(loop.fb_edges) > 15     # 150 x (1 - 700/800) slips, about 19


def test_up_dn_mismatch_offsets_the_phase():
    """With dn 10 % stronger than up the locked fb edge leads or lags so the net charge a cycle is zero:
    up on for e + t_reset, dn for t_reset: i_up (e + t_reset) = i_dn t_reset, e = t_reset (i_dn / i_up - 1)."""
    p = LoopParams(ring=straight(), c1=C1, r2=R2, c2=C2, i_up_unit=6.5e-6, i_dn_unit=7.15e-6)
    t, err = preset_run(p, band=9, trim=15, n=14, v1=0.85, v2=0.85, phase=p.t_div * 700e6, ref_phase=0.0,
                        t_run=400 * T_REF)
    assert err[-1] == pytest.approx(p.t_reset * 0.1, rel=0.02)    # fb late: up on longer than dn


def test_wrong_inputs_fail(tmp_path):
    p = params()
    with pytest.raises(ValueError, match="band 4"):
        EdgeLoop(p).advance(1e-9, band=4, trim=15, n=14)
    with pytest.raises(ValueError, match="c1"):
        LoopParams(ring=straight(), c1=-1e-12, r2=R2, c2=C2, i_up_unit=6.5e-6, i_dn_unit=6.5e-6)
    with pytest.raises(ValueError, match="f must be"):
        RingCurves([(0, 0.5, -1.0)])
    good = tmp_path / "good.csv"
    good.write_text("# measured at tt\nband,vctrl_v,f_hz\n# band 2\n2,0.35,5e8\n2,1.35,7e8\n")
    assert RingCurves.from_csv(good).f(2, 0.85) == pytest.approx(6e8)
    assert RingCurves.from_csv(good).gain(2, 0.85) == pytest.approx(2e8)
    assert RingCurves.from_csv(good).f(2, 1.5) == pytest.approx(7e8)       # flat beyond
    bad = tmp_path / "bad.csv"
    bad.write_text("band,vctrl_v,f_hz\n2,0.35,five\n")
    with pytest.raises(ValueError, match="row 2"):
        RingCurves.from_csv(bad)
    nohead = tmp_path / "nohead.csv"
    nohead.write_text("2,0.35,5e8\n")
    with pytest.raises(ValueError, match="header"):
        RingCurves.from_csv(nohead)


def test_step_error_pct_known_gap_both_orders():
    t = np.arange(30) * T_REF
    a = -50e-12 * np.exp(-t / 200e-9)
    b = a.copy()
    b[7] += 3e-12
    b[12] -= 4e-12
    assert step_error_pct(t, a, t + 0.1e-9, b, 100e-12) == pytest.approx(4.0)
    assert step_error_pct(t + 0.1e-9, b, t, a, -100e-12) == pytest.approx(4.0)
    with pytest.raises(ValueError, match="29 fb edges"):
        step_error_pct(t[:-1], a[:-1], t, b, 100e-12)
    with pytest.raises(ValueError, match="not the same edge"):
        step_error_pct(t + T_REF, a, t, b, 100e-12)


def test_fit_builds_params_from_calibration(monkeypatch):
    """benches/fit.py: LoopParams from calibrate.measure's figures, the chosen band's ring points only, the
    pump's units per code; a pump current of the wrong sign and a kit without its cells fail."""
    from benches import fit
    from benches.ngspice import SimError

    m = dict(c1=1.16e-12, r2=9.55e3, c2=37.7e-12, levels={0: 0.45, 1: 0.55, 2: 0.85, 3: 1.15, 4: 1.25},
             freqs={(9, 0.45): 704e6, (9, 0.85): 803e6, (9, 1.25): 903e6, (10, 0.85): 890e6},
             chosen={16: dict(band=9, trim=17, vctrl=0.84, i_up=17 * 6.24e-6, i_dn=17 * 6.26e-6)})
    p = fit.loop_params(None, m, 16, detector=(349e-12, -21e-12), t_div=133e-12, i_leak=-3e-12)
    assert p.ring.bands() == [9]
    assert p.ring.f(9, 0.65) == pytest.approx(753.5e6)
    assert (p.i_up_unit, p.i_dn_unit) == pytest.approx((6.24e-6, 6.26e-6))
    assert (p.t_reset, p.t_skew, p.t_div, p.i_leak, p.vset[4]) == (349e-12, -21e-12, 133e-12, -3e-12, 1.25)
    m["chosen"][16]["i_dn"] = -m["chosen"][16]["i_dn"]
    with pytest.raises(SimError, match="signs"):
        fit.loop_params(None, m, 16, detector=(349e-12, 0.0), t_div=133e-12, i_leak=0.0)
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(SimError, match="missing"):
        fit.kit_inverter()


def test_divider_release_counts_n_ring_edges():
    """A 700 MHz ring from phase 0.3, the divider held until 10 ns (phase 7.3 there): the first fb edge is
    the 14th ring edge after the release, (21 - 0.3) / 700 MHz + t_div, and fb then follows every 14 cycles;
    no fb edge while held, and the held ring (en_ring 0) keeps its phase."""
    p = params()
    loop = EdgeLoop(p, v1=0.85, v2=0.85, phase=0.3)
    held = dict(band=9, trim=15, n=14, pfd_rst=1)
    assert loop.advance(10e-9, div_rst_n=0, **held) == []
    fb = loop.advance(60e-9, **held)
    assert fb == pytest.approx([20.7 / 700e6 + p.t_div, 34.7 / 700e6 + p.t_div], abs=1e-16)
    phase = loop.phase
    loop.advance(80e-9, en_ring=0, **held)
    assert loop.phase == phase


@pytest.mark.parametrize("skew", [-25e-12, 40e-12])
def test_detector_skew_sets_the_locked_phase(skew):
    """dn set t_skew after its fb edge (up after its reference edge for a negative t_skew): the loop locks
    where both rise together, fb - ref = -t_skew."""
    p = params(t_skew=skew)
    t, err = preset_run(p, band=9, trim=15, n=14, v1=0.85, v2=0.85, phase=p.t_div * 700e6, ref_phase=0.0,
                        t_run=400 * T_REF)
    assert err[-1] == pytest.approx(-skew, abs=0.05e-12)
