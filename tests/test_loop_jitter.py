"""The locked loop's jitter on the edge model against the jitter estimate's ring share (benches/noise.py
loop_rows, ring_white_share, agreement; benches/drift.py's call): known answers and honest failures, no ngspice."""
import math
import types

import numpy as np
import pytest

from benches import drift, fit
from benches import noise as bn
from benches.bench import F_REF, T_D
from benches.ngspice import SimError
from model import noise as nm
from model import stats
from model.edge import RingCurves, lock_vctrl
from model.filter import Filter

C1, R2, C2 = 1.089e-12, 9.552e3, 37.71e-12
FILT = Filter(c1=C1, c2=C2, r2=R2, f_z=1 / (2 * math.pi * R2 * C2), f_p=(C1 + C2) / (2 * math.pi * R2 * C1 * C2))
N, BAND, TRIM, UNIT = 12, 3, 12, 8.125e-6
C_RING = 4e-19          # s: 0.0258 ps of period jitter at 600 MHz


def straight_rows():
    """Band 3 as a straight 250 MHz/V line through 600 MHz at 0.744 V, at the guard levels and the lock point
    +-25 mV, as calibrate.measure leaves m["freqs"]."""
    return {(BAND, v): 600e6 + 250e6 * (v - 0.744) for v in (0.45, 0.55, 0.719, 0.744, 0.769, 0.85, 1.15, 1.25)}


def measured(**state):
    chosen = dict(band=BAND, trim=TRIM, vctrl=0.744, i_up=TRIM * UNIT, i_dn=TRIM * UNIT, icp=TRIM * UNIT,
                  k_local=250e6)
    chosen.update(state)
    return dict(c1=C1, r2=R2, c2=C2, filter=FILT, levels={0: .45, 1: .55, 2: .85, 3: 1.15, 4: 1.25},
                freqs=straight_rows(), chosen={N: chosen})


def results(c=C_RING, ring_share=None):
    """jitter_rows' results at N = 12 for a ring whose white phase-rate noise w gives c, (2.6): c = w / (8 pi^2 f0^2);
    its ring share the white part alone unless given."""
    f0 = 600e6
    w = c * 8 * math.pi ** 2 * f0 ** 2
    white = bn.ring_white_share(w, f0, N, measured()["chosen"][N], FILT)
    share = white if ring_share is None else ring_share
    fig = dict(ring_c_s=c, f0_mhz=f0 / 1e6, jitter_ring_ps=share * 1e12, jitter_total_ps=2 * share * 1e12)
    return {N: (fig, None, dict(w=w, fl=0.0))}


@pytest.fixture
def no_spice(monkeypatch):
    """The detector and divider timings as fit's runs would give them at tt, without ngspice; 2000 reference
    periods (the bench's run is longer) to keep the tests short."""
    monkeypatch.setattr(bn, "LOOP_PERIODS", 2000)
    monkeypatch.setattr(fit, "detector_timing", lambda bench, code=15: (349e-12, -21e-12))
    monkeypatch.setattr(fit, "divider_delay", lambda bench, n: 133e-12)


def printed(text):
    out = {}
    for line in text.splitlines():
        if "=" in line and not line.startswith("#"):
            k, v = line.split("#")[0].split("=")
            out[k.strip()] = float(v)
    return out


def test_white_share_is_the_estimates_ring_column_without_flicker():
    """ring_white_share equals jitter_by_source's ring column with ring_fl = 0: the same loop, lag and band."""
    w, f0 = 2e3, 600e6
    fig = dict(f0=f0, n=N, i_cp=TRIM * UNIT, k_vco=250e6, filt=FILT, t_ref=1 / F_REF, t_d=T_D, temp_k=300.15,
               ring_w=w, ring_fl=0.0, df_dv=400e6, bias_f=np.array([1e3, 1e8]), bias_sv=np.array([1e-14, 1e-16]),
               pump_f=np.array([1e3, 1e8]), pump_si=np.array([1e-23, 1e-24]), sigma_det=0.3e-12)
    _, _, j = nm.jitter_by_source(fig)
    state = dict(icp=TRIM * UNIT, k_local=250e6)
    assert bn.ring_white_share(w, f0, N, state, FILT) == pytest.approx(j["ring"], rel=1e-12)


def test_loop_rows_white_ring(no_spice, capsys):
    """A white ring alone: J_per is the ring's own sqrt(c / f) within 3 % (the loop corrects it little), J_abs
    within 20 % of the estimate's ring share (the estimate's T_ref/2 lag peaks more: about 0.88 on a
    tt-like loop), so the ratio line says they agree; every figure printed and the seed is the named one."""
    r = bn.loop_rows(None, measured(), results(), N)
    out = capsys.readouterr().out
    got = printed(out)
    assert got["loop_n"] == N
    assert got["loop_c_s"] == pytest.approx(C_RING, rel=1e-3)
    assert got["loop_kappa"] == pytest.approx(math.sqrt(C_RING), rel=1e-3)
    assert got["loop_jring_ps"] == pytest.approx(math.sqrt(C_RING / 600e6) * 1e12, rel=1e-3)
    assert got["loop_jper_ps"] == pytest.approx(got["loop_jring_ps"], rel=0.03)
    assert 0.8 < got["loop_jabs_ratio"] < 1.0
    assert got["loop_jabs_ratio"] == pytest.approx(got["loop_jabs_ps"] / got["loop_fd_white_ps"], rel=1e-3)
    assert got["loop_jabs_ps"] == pytest.approx(r["j_abs"] * 1e12, rel=1e-4)
    assert got["loop_t_div_ps"] == pytest.approx(133.0)
    assert "# loop_jabs_ratio: within 20 %" in out
    again = bn.loop_rows(None, measured(), results(), N)
    assert again["j_abs"] == r["j_abs"]        # seeded: the same run twice


def test_loop_rows_names_the_flicker_where_they_differ(no_spice, capsys):
    """The estimate's ring share twice its white part (flicker): the ratio falls near 0.45 and the comment
    names the flicker and the estimate as the right figure; on the white part alone they agree."""
    white = bn.ring_white_share(C_RING * 8 * math.pi ** 2 * 600e6 ** 2, 600e6, N, measured()["chosen"][N], FILT)
    bn.loop_rows(None, measured(), results(ring_share=2 * white), N)
    out = capsys.readouterr().out
    got = printed(out)
    assert 0.4 < got["loop_jabs_ratio"] < 0.5
    assert 0.8 < got["loop_jabs_to_white"] < 1.2
    assert "flicker" in out and "over 20 %" in out and "they agree" in out


def test_agreement_names_the_transfer_when_the_white_parts_differ():
    text = bn.agreement(0.5, 0.6, 2e-12, 1.2e-12)
    assert "flicker" in text and "transfer" in text
    assert bn.agreement(0.9, 0.9, 1e-12, 1e-12).startswith("within 20 %")


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -1e-19])
def test_loop_rows_without_a_ring_c_prints_nothing(no_spice, capsys, bad):
    with pytest.raises(SimError, match="c is"):
        bn.loop_rows(None, measured(), {N: ({**results()[N][0], "ring_c_s": bad}, None, results()[N][2])}, N)
    assert capsys.readouterr().out == ""


def test_loop_rows_with_a_failed_fit_prints_nothing(monkeypatch, capsys):
    def broken(bench, code=15):
        raise SimError("detector reset delay: no clean reset pulse")
    monkeypatch.setattr(fit, "detector_timing", broken)
    with pytest.raises(SimError, match="reset"):
        bn.loop_rows(None, measured(), results(), N)
    assert capsys.readouterr().out == ""


def test_a_loop_that_slips_raises():
    """No pump (trim 0) and the ring 1 % fast: the ring edges are not n a period, so no figure."""
    p = fit.loop_params(None, measured(), N, detector=(349e-12, 0.0), t_div=133e-12, i_leak=0.0)
    v = lock_vctrl(RingCurves([(b, v, f) for (b, v), f in straight_rows().items()]), BAND, 606e6)
    with pytest.raises(RuntimeError, match="slipped"):
        stats.loop_jitter(p, band=BAND, trim=0, n=N, v_lock=v, j_ring=1e-14, periods=100, settle=10)


def test_drift_prints_the_reason_when_the_loop_run_fails(monkeypatch, capsys):
    """jitter_and_relock: the estimate's figures stand, the locked loop's line gives its reason and no figure;
    without the estimate the loop's line says so."""
    bench = types.SimpleNamespace(corner="tt")
    monkeypatch.setattr(bn, "jitter_rows", lambda bench, m, ns: results())

    def fails(bench, m, res, n):
        raise RuntimeError("1190 ring edges in 100 reference periods at N = 12: the loop slipped or is not locked")
    monkeypatch.setattr(bn, "loop_rows", fails)
    drift.jitter_and_relock(bench, measured())
    out = capsys.readouterr().out
    assert "# loop jitter: RuntimeError: 1190 ring edges" in out and "no loop_jabs_ps" in out
    assert "loop_jabs_ps =" not in out

    def no_estimate(bench, m, ns):
        raise SimError("ISF: the kicked and unkicked rings cross 3 and 40 times")
    monkeypatch.setattr(bn, "jitter_rows", no_estimate)
    drift.jitter_and_relock(bench, measured())
    out = capsys.readouterr().out
    assert "no jitter_ps" in out and "# loop jitter: no ring c" in out and "loop_jabs_ps =" not in out
