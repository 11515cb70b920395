"""benches/parallel.py: parallel fingers of an extraction merged with m and mult, nothing else changed."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.parallel import NetlistError, merge  # noqa: E402

HEAD = ".subckt blk a b c vdd vss\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_merge_into_one_device_with_mean_areas():
    text = merge(HEAD + "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.4 ps=2 w=2 l=0.15\n"
                        "X1 c b a vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=4 as=0.6 ps=3 w=2 l=0.15\n.ends\n")
    (d,) = devices(text)
    assert d[1:6] == ["a", "b", "c", "vss", "sky130_fd_pr__nfet_01v8"]
    params = dict(t.split("=") for t in d[6:])
    # X1 has drain and source the other way round: its as/ps count as the group's ad/pd
    assert float(params["ad"]) == pytest.approx((0.2 + 0.6) / 2) and float(params["as"]) == pytest.approx((0.4 + 0.8) / 2)
    assert float(params["pd"]) == pytest.approx(2.0) and float(params["ps"]) == pytest.approx(3.0)
    assert params["m"] == "2" and params["mult"] == "2"


def test_unlike_devices_stay_apart():
    text = merge(HEAD + "X0 a b c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
                        "X1 a b c vss sky130_fd_pr__nfet_01v8 w=2 l=0.3\n"
                        "X2 a c c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
                        "X3 a b c vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15\n.ends\n")
    assert len(devices(text)) == 4
    assert " m=" not in text


def test_a_device_all_on_one_net_is_dropped_and_other_lines_kept():
    text = merge(HEAD + "X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15\n"
                        "X1 c c c vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=8 ps=60 w=2 l=0.15\n"
                        "X2 a b vss sky130_fd_pr__res_high_po_0p35 l=75\nCw0 a b 1e-15\n.ends\n")
    names = [d[0] for d in devices(text)]
    assert sorted(names) == ["X1", "X2"]
    assert "Cw0 a b 1e-15" in text and "X0 " not in text


def test_scale_factors_are_read():
    # Magic writes a perimeter above 1000 um with k (ring_bias's capacitor units: ps=1.64704k)
    text = merge(HEAD + "X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=227.215 ps=1.64704k w=10 l=10\n"
                        "X1 a b c vss sky130_fd_pr__nfet_01v8 ad=500m pd=1 as=0.5 ps=1 w=2 l=150n\n.ends\n")
    params = [dict(t.split("=") for t in d[6:]) for d in devices(text)]
    assert float(params[0]["ps"]) == pytest.approx(1647.04) and float(params[0]["as"]) == pytest.approx(227.215)
    assert float(params[1]["ad"]) == pytest.approx(0.5) and float(params[1]["l"]) == pytest.approx(150e-9)


def test_scale_suffixes_are_read():
    """Magic writes a perimeter past 1000 um with SPICE's k (ps=1.25776k): read as ngspice reads it."""
    text = merge(HEAD + "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=176.32 ps=1.25776k w=8 l=1\n"
                        "X1 a b c vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=176.32 ps=1257.76 w=8 l=1\n.ends\n")
    (d,) = devices(text)
    params = dict(t.split("=") for t in d[6:])
    assert float(params["ps"]) == pytest.approx(1257.76) and params["m"] == "2"


@pytest.mark.parametrize("bad", [
    "X0 a b c vss sky130_fd_pr__nfet_01v8 w=2 l=1x\n.ends\n",       # unknown scale factor
    "X0 a b c vss sky130_fd_pr__nfet_01v8 w=2 l=1kk\n.ends\n",      # two of them
    "X0 a b c vss sky130_fd_pr__nfet_01v8 w=2\n.ends\n",            # no l
    "X0 a b c vss sky130_fd_pr__nfet_01v8 w=2 l=x\n.ends\n",        # garbled number
    "X0 a b c vss sky130_fd_pr__nfet_01v8 w=2 l=1.5kx\n.ends\n",    # a suffix with more after it
    "X0 a b c vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2\n.ends\n",    # already multiplied
    "X0 a b c vss sky130_fd_pr__nfet_01v8 w=2 l=1\n",               # no .ends
])
def test_unreadable_input_fails(bad):
    with pytest.raises(NetlistError):
        merge(HEAD + bad)
