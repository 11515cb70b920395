"""The drift bench's figures (benches/drift.py) from known vctrl and bandwidth values, and its far-end lock point
on a synthetic curve."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.calibrate import MissingPoint  # noqa: E402
from benches.drift import V_FAR, drift_bandwidths, drift_margin, far_point, margin_mv  # noqa: E402
from benches.ngspice import SimError  # noqa: E402


def test_margin_from_the_nearer_compliance_end():
    assert margin_mv(0.40) == pytest.approx(50.0)
    assert margin_mv(1.30) == pytest.approx(50.0)
    assert margin_mv(0.85) == pytest.approx(500.0)
    assert margin_mv(0.30) == pytest.approx(-50.0)   # outside: negative
    assert margin_mv(1.42) == pytest.approx(-70.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_drift_margin_is_the_worst_case_in_either_order(order):
    high_side = {"a": 0.42, "b": 1.31}    # 70 mV and 40 mV
    low_side = {"a": 0.38, "b": 1.20}     # 30 mV and 150 mV
    assert drift_margin({k: high_side[k] for k in order}) == pytest.approx(40.0)
    assert drift_margin({k: low_side[k] for k in order}) == pytest.approx(30.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_drift_bandwidths_in_either_order(order):
    bws = {"a": 1.9e6, "b": 3.2e6}
    assert drift_bandwidths({k: bws[k] for k in order}) == (1.9e6, 3.2e6)


def test_a_case_without_lock_is_a_failure_figure():
    low, high = drift_bandwidths({"a": 2.4e6, "b": None})
    assert low == 0.0 and high == 2.4e6
    low, high = drift_bandwidths({"a": None, "b": None})
    assert low == 0.0 and high is None        # no largest bandwidth: no figure, the row fails


@pytest.mark.parametrize("vctrls", [{}, {"a": 0.8, "b": None}, {"a": math.nan}])
def test_a_missing_vctrl_fails(vctrls):
    with pytest.raises(SimError):
        drift_margin(vctrls)


def test_garbled_bandwidth_fails():
    with pytest.raises(SimError):
        drift_bandwidths({"a": 2.4e6, "b": -1.0})
    with pytest.raises(SimError):
        drift_bandwidths({})


def linear(v):
    return (600 + 200 * (v - 0.85)) * 1e6   # 500..700 MHz over 0.35..1.35 V, 200 MHz/V


def test_far_point_inside_and_past_the_ends():
    f = {(9, v): linear(v) for v in V_FAR}
    with pytest.raises(MissingPoint):          # the +-25 mV pair is still to be measured
        far_point(f, 9, 650e6)
    f.update({(9, v): linear(v) for v in (1.075, 1.125)})
    case = far_point(f, 9, 650e6)
    assert case["vctrl"] == pytest.approx(1.10, abs=1e-9)
    assert case["k_local"] == pytest.approx(200e6, rel=1e-9)
    assert margin_mv(case["vctrl"]) == pytest.approx(250.0)
    past = far_point(f, 9, 720e6)              # 20 MHz past 1.35 V: 0.1 V outside by the end chord, no lock
    assert past["vctrl"] == pytest.approx(1.45, abs=1e-9) and past["k_local"] is None
    assert margin_mv(past["vctrl"]) == pytest.approx(-100.0)
