"""Block checks at tt that the design review asks for (DR-3), on the transistor netlists, and one fs_hot case.

DR-3: the pump's trim unit is 6.5 uA and its top code reaches 201.5 uA (through bias_gen, as in the PLL);
vctrl_set holds each of its five levels (guard levels 0.45 and 1.25 V, DR-12) within 10 mV while driving
150 uA either way.
"""
from pathlib import Path

import pytest

from benches.ngspice import echo, run

PUMP = """vdd vdd 0 dc 1.8
xbias vdd 0 vdd ib_ring ib_cp ib_buf bias_gen
xcp vdd 0 vdd ib_cp vdd 0 0 vdd t4 t3 t2 t1 t0 out cp
vout out 0 dc 0.85
""" + "\n".join(f"vt{i} t{i} 0 dc 0" for i in range(5))


def pump_up_current(tt_deck, run_dir, code):
    control = "\n".join(f"alter vt{i} dc={1.8 * ((code >> i) & 1)}" for i in range(5))
    control += "\nop\nlet iup = i(vout)\n" + echo("iup")
    return run(tt_deck(f"pump up current, code {code}", PUMP, control), run_dir, f"pump{code}", ["iup"])["iup"]


def test_trim_unit_and_top_code(tt_deck, run_dir):
    unit = pump_up_current(tt_deck, run_dir, 1)
    top = pump_up_current(tt_deck, run_dir, 31)
    assert unit == pytest.approx(8.125e-6, rel=0.05), f"trim unit {unit * 1e6:.3f} uA, not 8.125 uA +-5 %"
    assert top == pytest.approx(31 * unit, rel=0.03), f"top code {top * 1e6:.1f} uA, not 31 units"
    assert top >= 190e-6, f"top code {top * 1e6:.1f} uA cannot reach DR-3's 190 uA"


VSET = """vdd vdd 0 dc 1.8
xvs vdd 0 vdd 0 vdd 0 vctrl vctrl_set
iload vctrl 0 dc 0
"""


@pytest.mark.parametrize("sel_bits, level", [((0, 0, 0), 0.45), ((0, 0, 1), 0.55), ((0, 1, 0), 0.85), ((0, 1, 1), 1.15),
                                              ((1, 0, 0), 1.25)])
def test_vctrl_set_drives_150uA(tt_deck, run_dir, sel_bits, level):
    body = VSET.replace("xvs vdd 0 vdd 0 vdd 0", "xvs vdd 0 vdd " + " ".join("vdd" if b else "0" for b in sel_bits))
    control = "\n".join(["op", "let v0 = v(vctrl)", echo("v0"), "alter iload dc=150u", "op", "let vsink = v(vctrl)",
                         echo("vsink"), "alter iload dc=-150u", "op", "let vsrc = v(vctrl)", echo("vsrc")])
    v = run(tt_deck(f"vctrl_set at {level} V against 150 uA", body, control), run_dir, "vset", ["v0", "vsink", "vsrc"])
    assert v["v0"] == pytest.approx(level, abs=0.005)
    assert abs(v["vsink"] - v["v0"]) < 0.01 and abs(v["vsrc"] - v["v0"]) < 0.01, \
        f"150 uA moves vctrl by {1e3 * (v['vsink'] - v['v0']):.1f} / {1e3 * (v['vsrc'] - v['v0']):.1f} mV"


def test_vctrl_set_guard_level_drive_at_fs_hot(run_dir):
    """The one corner case kept here: at fs_hot the 0.45 V level once moved 31 mV under 150 uA (the input
    pair's vfb-side device in triode; docs/failures/vctrl_set-fs-hot-low-level-drive.md)."""
    root = Path(__file__).resolve().parent.parent
    kit, cell = root / "build" / "kit" / "fs_hot.spice", root / "build" / "netlist" / "vctrl_set.spice"
    if not kit.exists() or not cell.exists():
        pytest.fail("build/kit/fs_hot.spice or build/netlist/vctrl_set.spice missing: run `make kit netlist`")
    body = "vdd vdd 0 dc {vdd}\nxvs vdd 0 vdd 0 0 s0 vctrl vctrl_set\nvs0 s0 0 dc 0\niload vctrl 0 dc 0\n"
    lines = []
    for sel in (0, 1):
        lines += [f"alter vs0 dc={1.71 * sel}", "op", f"let v0_{sel} = v(vctrl)", echo(f"v0_{sel}"),
                  "alter iload dc=150u", "op", f"let vsink_{sel} = v(vctrl)", echo(f"vsink_{sel}"),
                  "alter iload dc=-150u", "op", f"let vsrc_{sel} = v(vctrl)", echo(f"vsrc_{sel}"),
                  "alter iload dc=0", "destroy all"]
    deck = (f'* vctrl_set guard level against 150 uA at fs_hot\n.include "{kit}"\n.include "{cell}"\n{body}'
            ".control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc\n.end\n")
    names = [f"{k}_{sel}" for sel in (0, 1) for k in ("v0", "vsink", "vsrc")]
    v = run(deck, run_dir, "vset_fs_hot", names)
    for sel, level in ((0, 0.45), (1, 0.55)):
        assert v[f"v0_{sel}"] == pytest.approx(level * 1.71 / 1.8, abs=0.005)
        moves = (v[f"vsink_{sel}"] - v[f"v0_{sel}"], v[f"vsrc_{sel}"] - v[f"v0_{sel}"])
        assert max(abs(m) for m in moves) < 0.01, \
            f"fs_hot, sel {sel}: 150 uA moves vctrl by {1e3 * moves[0]:+.1f} / {1e3 * moves[1]:+.1f} mV"
