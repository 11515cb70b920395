"""benches/blocks/vtail_share.py: each device's share of the bias path's jitter, on spectra with known answers."""
import math

import numpy as np
import pytest

from benches.blocks import vtail_share as vs
from benches.ngspice import SimError

F = np.logspace(3, 8, 501)                 # the raw file's grid
BAND = (F >= 1e4) & (F <= 2.6e7)           # the csv's grid: a part of the same points


def write_raw(path, vectors):
    """An ascii raw file of a noise analysis: {name: V/rtHz on F}, onoise_spectrum their root sum of squares
    over the device totals given in `totals`."""
    names = ["frequency"] + list(vectors)
    text = ["Title: t", "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {F.size}", "Variables:"]
    text += [f"\t{k}\t{n}\tvoltage-density" for k, n in enumerate(names)] + ["Values:"]
    for i, f in enumerate(F):
        text += [f" {i}\t{f:.12e}"] + [f"\t{vectors[n][i]:.12e}" for n in vectors]
    path.write_text("\n".join(text) + "\n")


def write_csv(path, s_phi):
    lines = ["# test", "f_hz,L_ring_dbc,L_bias_dbc,L_total_dbc"]
    for f, s in zip(F[BAND], s_phi[BAND]):
        lines.append(f"{f:.12e},-100,{10 * math.log10(s / 2):.12f},-100")
    path.write_text("\n".join(lines) + "\n")


A, B = "onoise.m.xtop.xrb.xa.msky130_fd_pr__nfet_01v8", "onoise_r.xtop.xrb.xr1.x0.rbody"


def case(tmp_path, order=(A, B)):
    """Device a: white, 1e-16 V^2/Hz, all of it channel noise; device b: 1e-16 (1 MHz / f), all flicker.
    The loop's weight W = 1 / f^2 (any constant cancels): shares are integrals of f^-2 and f^-3."""
    s_a, s_b = np.full(F.size, 1e-16), 1e-16 * 1e6 / F
    vec = {A: np.sqrt(s_a), A + ".id": np.sqrt(s_a), A + ".1overf": 0 * F,
           B: np.sqrt(s_b), B + "_1overf": np.sqrt(s_b), B + "_thermal": 0 * F}
    vectors = {k: vec[k] for d in order for k in vec if k.startswith(d)}
    vectors["onoise_spectrum"] = np.sqrt(s_a + s_b)
    write_raw(tmp_path / "bias12.raw", vectors)
    write_csv(tmp_path / "phase_noise_n12.csv", 3e5 * (s_a + s_b) / F ** 2)
    f1, f2 = F[BAND][0], F[BAND][-1]
    ia, ib = 1 / f1 - 1 / f2, 1e6 * (1 / f1 ** 2 - 1 / f2 ** 2) / 2
    return ia / (ia + ib), ib / (ia + ib)


@pytest.mark.parametrize("order", [(A, B), (B, A)])
def test_shares_known_answer_both_orders(tmp_path, order):
    share_a, share_b = case(tmp_path, order)
    got = vs.shares(tmp_path / "bias12.raw", tmp_path / "phase_noise_n12.csv")
    assert set(got) == {A, B}
    assert got[A][0] == pytest.approx(share_a, rel=2e-3)       # about 2 %: white noise, weighted by 1/f^2
    assert got[B][0] == pytest.approx(share_b, rel=2e-3)       # about 98 %: flicker, weighted by 1/f^3
    assert got[A][1] == pytest.approx(0, abs=1e-12)             # no flicker in a
    assert got[B][1] == pytest.approx(got[B][0], rel=1e-9)      # all of b is flicker
    assert max(got, key=lambda d: got[d][0]) == B


def test_shares_add_to_one_and_weight_matters(tmp_path):
    share_a, share_b = case(tmp_path)
    got = vs.shares(tmp_path / "bias12.raw", tmp_path / "phase_noise_n12.csv")
    assert got[A][0] + got[B][0] == pytest.approx(1, rel=1e-9)
    assert share_a < 0.05 and got[A][0] < 0.05     # unweighted, a would hold most of the band's noise


def test_label():
    assert vs.label(A) == "xrb.xa"
    assert vs.label(B) == "xrb.xr1.x0.rbody"


def test_missing_or_garbled_input_fails(tmp_path):
    case(tmp_path)
    raw, csv = tmp_path / "bias12.raw", tmp_path / "phase_noise_n12.csv"
    with pytest.raises(SimError):
        vs.shares(tmp_path / "none.raw", csv)
    with pytest.raises(SimError):
        vs.shares(raw, tmp_path / "none.csv")
    good = raw.read_text()
    raw.write_text(good.replace("Values:", "Values:\n 0 zz", 1))
    with pytest.raises(SimError):
        vs.shares(raw, csv)
    raw.write_text(good[: len(good) // 2])                     # cut short
    with pytest.raises(SimError):
        vs.shares(raw, csv)
    raw.write_text(good)
    csv.write_text(csv.read_text().replace("L_bias_dbc", "L_other_dbc"))
    with pytest.raises(SimError):
        vs.shares(raw, csv)
    lines = csv.read_text().replace("L_other_dbc", "L_bias_dbc").splitlines()
    csv.write_text("\n".join(lines + [f"{2e8:.6e},-100,-120,-100"]) + "\n")   # past the raw file's grid
    with pytest.raises(SimError):
        vs.shares(raw, csv)
