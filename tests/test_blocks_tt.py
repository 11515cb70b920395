"""Block checks at tt that the design review asks for (DR-3), on the transistor netlists.

DR-3: the pump's trim unit is 6.5 uA and its top code reaches 201.5 uA (through bias_gen, as in the PLL);
vctrl_set holds its level while driving 150 uA either way.
"""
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
    assert unit == pytest.approx(6.5e-6, rel=0.05), f"trim unit {unit * 1e6:.3f} uA, not 6.5 uA +-5 %"
    assert top == pytest.approx(31 * unit, rel=0.03), f"top code {top * 1e6:.1f} uA, not 31 units"
    assert top >= 190e-6, f"top code {top * 1e6:.1f} uA cannot reach DR-3's 190 uA"


VSET = """vdd vdd 0 dc 1.8
xvs vdd 0 vdd 0 vdd 0 vctrl vctrl_set
iload vctrl 0 dc 0
"""


@pytest.mark.parametrize("sel_bits, level", [((0, 0, 0), 0.35), ((0, 1, 0), 0.85), ((1, 0, 0), 1.35)])
def test_vctrl_set_drives_150uA(tt_deck, run_dir, sel_bits, level):
    body = VSET.replace("xvs vdd 0 vdd 0 vdd 0", "xvs vdd 0 vdd " + " ".join("vdd" if b else "0" for b in sel_bits))
    control = "\n".join(["op", "let v0 = v(vctrl)", echo("v0"), "alter iload dc=150u", "op", "let vsink = v(vctrl)",
                         echo("vsink"), "alter iload dc=-150u", "op", "let vsrc = v(vctrl)", echo("vsrc")])
    v = run(tt_deck(f"vctrl_set at {level} V against 150 uA", body, control), run_dir, "vset", ["v0", "vsink", "vsrc"])
    assert v["v0"] == pytest.approx(level, abs=0.005)
    assert abs(v["vsink"] - v["v0"]) < 0.01 and abs(v["vsrc"] - v["v0"]) < 0.01, \
        f"150 uA moves vctrl by {1e3 * (v['vsink'] - v['v0']):.1f} / {1e3 * (v['vsrc'] - v['v0']):.1f} mV"
