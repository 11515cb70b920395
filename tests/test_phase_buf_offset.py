"""phase_buf's threshold-sensitivity deck (benches/blocks/phase_buf_offset.py): the kit's sigma, netlist edits."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.blocks.phase_buf_offset import devices, sigma_vth, with_gate_sources  # noqa: E402

NET = """.subckt phase_buf vdd vss en inp inn out
XM1 d1 inp s vss sky130_fd_pr__nfet_01v8 L=0.3 W=3 nf=1 ad='0.87'
+ ps='1' mult=1 m=1
XM4 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
.ends
"""


def test_sigma_follows_the_kit():
    # pfet_01v8: 5.856 mV / sqrt(l w); nfet_01v8 with its geometry factors (1.205 x 1.047 x 1.062 at w=3, l=0.3)
    assert sigma_vth("sky130_fd_pr__pfet_01v8", 2, 0.15) == pytest.approx(5.856e-3 / math.sqrt(0.3))
    n = sigma_vth("sky130_fd_pr__nfet_01v8", 3, 0.3)
    assert n == pytest.approx(3.356e-3 / math.sqrt(0.9) * 1.2053 * 1.0467 * 1.0622, rel=1e-3)
    # four times the area halves it
    assert sigma_vth("sky130_fd_pr__pfet_01v8", 4, 0.3) == pytest.approx(sigma_vth("sky130_fd_pr__pfet_01v8", 2, 0.15) / 2)


def test_sigma_refuses_an_unknown_model():
    with pytest.raises(ValueError):
        sigma_vth("nokit_nfet", 1, 1)


def test_devices_read_w_l_across_continuations():
    d = devices(NET)
    assert [x[0] for x in d] == ["XM1", "XM4"]
    assert d[0][2:4] == (3.0, 0.3) and d[1][2:4] == (2.0, 0.15)


def test_gate_source_goes_to_the_gate_only():
    cell, names = with_gate_sources(NET)
    assert names == ["xm1", "xm4"]
    assert "XM1 d1 g_xm1 s vss" in cell and "vos_xm1 g_xm1 inp dc {dv_xm1}" in cell
    assert "XM4 d1 g_xm4 vdd vdd" in cell and "vos_xm4 g_xm4 d1 dc {dv_xm4}" in cell   # the diode's drain stays


@pytest.mark.parametrize("net", ["", ".subckt a x\nr1 x 0 1\n.ends\n", ".subckt a x\nX1 a b c d nmos_nokit w=1\n.ends\n"])
def test_no_device_or_missing_size_fails(net):
    with pytest.raises(ValueError):
        devices(net)


def test_the_averaging_resistor_is_no_device_of_the_deck():
    net = NET.replace(".ends", "XRA nx o1 vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1\n.ends")
    assert [x[0] for x in devices(net)] == ["XM1", "XM4"]
    cell, names = with_gate_sources(net)
    assert names == ["xm1", "xm4"] and "XRA nx o1 vss sky130_fd_pr__res_high_po" in cell
