"""DR-16: the pump in standby leaks under 1 nA into vctrl at ss_hot (125 C).

Standby as the logic holds it: bias_gen on, en_cp high, pfd_rst set (the pfd's reset holds up = dn = 0), so
both banks run into the dump. vctrl is held by a source; its current is the leakage, + when the pump sources
into vctrl. A known 2 nA sink on vctrl checks the reading's scale and sign, and the old standby state (en low,
bias on) is read as well, as a figure.
"""
from pathlib import Path

import pytest

from benches.ngspice import echo, run

ROOT = Path(__file__).resolve().parent.parent
LEVELS = (0.45, 0.85, 1.25)
CODES = (1, 15, 31)

BODY = """vdd vdd 0 dc {{vdd}}
ven en 0 dc {{vdd}}
vencp encp 0 dc {{vdd}}
vrst rst 0 dc {{vdd}}
vref ref 0 dc 0
vfb fb 0 dc 0
{codes}
vforce out 0 dc 0.85
iknown out 0 dc 0
xbias vdd 0 en ibr ib ibb bias_gen
xdr ibr ibr 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
xdb ibb ibb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
xpfd vdd 0 rst ref fb up upb dn dnb pfd
xcp vdd 0 encp ib up upb dn dnb t4 t3 t2 t1 t0 out cp
"""


def corner_deck(corner, title, body, control):
    kit = ROOT / "build" / "kit" / f"{corner}.spice"
    cells = [ROOT / "build" / "netlist" / f"{c}.spice" for c in ("bias_gen", "pfd", "cp")]
    missing = [str(p) for p in [kit, *cells] if not p.exists()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: run `make kit netlist`")
    inc = "\n".join(f'.include "{p}"' for p in [kit, *cells])
    return f"* {title}\n{inc}\n{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n"


def kit_vdd(corner):
    kit = ROOT / "build" / "kit" / f"{corner}.spice"
    if not kit.exists():
        pytest.fail(f"{kit} missing: run `make kit netlist`")
    text = kit.read_text()
    found = [line.split("=")[1] for line in text.splitlines() if line.startswith(".param vdd=")]
    if len(found) != 1:
        pytest.fail(f"build/kit/{corner}.spice has no single '.param vdd=' line")
    return float(found[0])


def set_code(code, vdd):
    return "\n".join(f"alter vt{i} dc={vdd * ((code >> i) & 1)}" for i in range(5))


def standby_leakage(run_dir, corner="ss_hot"):
    codes = "\n".join(f"vt{i} t{i} 0 dc 0" for i in range(5))
    vdd = kit_vdd(corner)
    lines, names = [], []
    for code in CODES:
        lines.append(set_code(code, vdd))
        for k, vc in enumerate(LEVELS):
            name = f"leak_c{code}_v{k}"
            lines += [f"alter vforce dc={vc}", "op", f"let {name} = i(vforce)", echo(name)]
            names.append(name)
    # known answer: 2 nA drawn from vctrl at code 15, 0.85 V; then the old standby state (en low, bias on)
    lines += [set_code(15, vdd), "alter vforce dc=0.85", "alter iknown dc=2n", "op", "let known = i(vforce)",
              "let updn = max(v(up), v(dn))", echo("known", "updn"), "alter iknown dc=0", "alter vencp dc=0",
              "op", "let en_low = i(vforce)", echo("en_low")]
    names += ["known", "updn", "en_low"]
    deck = corner_deck(corner, f"pump standby leakage at {corner}", BODY.format(codes=codes), "\n".join(lines))
    return run(deck, run_dir, f"standby_{corner}", names)


def test_standby_leakage_under_1nA_at_ss_hot(run_dir):
    v = standby_leakage(run_dir)
    assert v["updn"] < 0.05, f"the pfd's reset does not hold up and dn low ({v['updn']:.3f} V)"
    base = v["leak_c15_v1"]
    assert v["known"] - base == pytest.approx(-2e-9, rel=0.02), \
        f"a 2 nA sink reads {1e9 * (v['known'] - base):+.3f} nA: the leakage reading is off in scale or sign"
    print(f"en low, bias on (the old standby), code 15, 0.85 V: {1e9 * v['en_low']:+.3f} nA")
    leaks = {(code, vc): v[f"leak_c{code}_v{k}"] for code in CODES for k, vc in enumerate(LEVELS)}
    over = {key: f"{1e9 * a:+.3f} nA" for key, a in leaks.items() if abs(a) >= 1e-9}
    assert not over, f"standby leakage into vctrl at ss_hot over 1 nA at (code, vctrl): {over}"
