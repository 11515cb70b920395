"""Known answers for the filter synthesis, model/filter.py (method, equation (2.8))."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.filter import synthesize  # noqa: E402


def test_method_table5_pll_ro():
    """Specification: 28 kOhm, 6.4 pF, 330 fF within 10 % for 50 uA, 1200 MHz/V, N = 64, 4 MHz, 65 deg.

    The method's table 5 also gives f_p 18 MHz and f_z 886 kHz for this loop.
    """
    f = synthesize(i_cp=50e-6, k_vco=1200e6, n=64, f_c=4e6, pm_deg=65)
    assert f.r2 == pytest.approx(28e3, rel=0.10)
    assert f.c2 == pytest.approx(6.4e-12, rel=0.10)
    assert f.c1 == pytest.approx(330e-15, rel=0.10)
    assert f.f_p == pytest.approx(18e6, rel=0.10)
    assert f.f_z == pytest.approx(886e3, rel=0.10)


def test_architecture_design_point():
    """Architecture, Loop: N = 14, 250 MHz/V, 100 uA, 2.5 MHz, 70 deg -> C1 1.28 pF, R2 9.1 kOhm, C2 39.8 pF.

    The architecture prints three significant figures, so 1 % is the tolerance.
    """
    f = synthesize(i_cp=100e-6, k_vco=250e6, n=14, f_c=2.5e6, pm_deg=70)
    assert f.c1 == pytest.approx(1.28e-12, rel=0.01)
    assert f.r2 == pytest.approx(9.1e3, rel=0.01)
    assert f.c2 == pytest.approx(39.8e-12, rel=0.01)
    assert f.c2 / f.c1 == pytest.approx(31, rel=0.02)  # DR-4: "C2 about 31 C1" at 70 deg
