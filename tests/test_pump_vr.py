"""DR-2: I_cp R2 follows vdd alone, so the trim holds the bandwidth at the temperature and process ends.

Through bias_gen at sf_cold and fs_hot (DC operating points): I_up and I_dn at every trim code with vctrl at
0.85 V, and R2 = 1 / Re Y(lpf) at 100 MHz in the same deck (C2 is about 42 Ohm there, 0.2 Ohm of error). The
trim code is the logic's (benches.calibrate.gain_and_trim) for a ring of 250 MHz/V at N = 14 with vctrl_set's
levels scaled by the corner's vdd; the crossover of model.loop.open_loop with I_cp = (I_up + I_dn) / 2 at that
code and the nominal filter (C1 1.163 pF, C2 37.71 pF, R2 as measured) must lie in 1.875..3.125 MHz.
"""
from pathlib import Path

import pytest

from benches.bench import F_REF, V_SEL
from benches.calibrate import gain_and_trim
from benches.ngspice import echo, run
from model.filter import Filter
from model.loop import crossover, open_loop

ROOT = Path(__file__).resolve().parent.parent
K_VCO, N = 250e6, 14
C1, C2 = 1.163e-12, 37.71e-12
F_LOW, F_HIGH = 1.875e6, 3.125e6

BODY = """vdd vdd 0 dc {{vdd}}
xbias vdd 0 vdd ibr ib ibb bias_gen
xdr ibr ibr 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
xdb ibb ibb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
xcp vdd 0 vdd ib up upb dn dnb t4 t3 t2 t1 t0 out cp
vout out 0 dc 0.85
{codes}
vup up 0 dc 0
vupb upb 0 dc {{vdd}}
vdn dn 0 dc 0
vdnb dnb 0 dc {{vdd}}
vlp vl 0 dc 0 ac 1
xlpf vl 0 lpf
"""


def corner_files(corner):
    kit = ROOT / "build" / "kit" / f"{corner}.spice"
    cells = [ROOT / "build" / "netlist" / f"{c}.spice" for c in ("bias_gen", "cp", "lpf")]
    missing = [str(p) for p in [kit, *cells] if not p.exists()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: run `make kit netlist`")
    found = [line.split("=")[1] for line in kit.read_text().splitlines() if line.startswith(".param vdd=")]
    if len(found) != 1:
        pytest.fail(f"{kit} has no single '.param vdd=' line")
    return kit, cells, float(found[0])


def pump_and_r2(corner, run_dir):
    """{code: (I_up, I_dn)} for codes 1..31 at vctrl 0.85 V, R2 (Ohm) and vdd, at one corner."""
    kit, cells, vdd = corner_files(corner)
    codes = "\n".join(f"vt{i} t{i} 0 dc 0" for i in range(5))
    lines = ["ac lin 1 100meg 100meg", "let r2 = 1/real(-i(vlp))", echo("r2"), "destroy all"]
    for code in range(1, 32):
        lines += [f"alter vt{i} dc={vdd * ((code >> i) & 1)}" for i in range(5)]
        lines += [f"alter vup dc={vdd}", "alter vupb dc=0", "op", f"let iup{code} = i(vout)", echo(f"iup{code}"),
                  "alter vup dc=0", f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", "alter vdnb dc=0", "op",
                  f"let idn{code} = -i(vout)", echo(f"idn{code}"), "alter vdn dc=0", f"alter vdnb dc={vdd}",
                  "destroy all"]
    inc = "\n".join(f'.include "{p}"' for p in [kit, *cells])
    deck = (f"* pump I_cp R2 per trim code at {corner}\n{inc}\n{BODY.format(codes=codes)}\n.control\n"
            f"set num_threads=1\n" + "\n".join(lines) + "\n.endc\n.end\n")
    names = ["r2"] + [f"i{d}{c}" for c in range(1, 32) for d in ("up", "dn")]
    v = run(deck, run_dir, f"vr_{corner}", names)
    return {c: (v[f"iup{c}"], v[f"idn{c}"]) for c in range(1, 32)}, v["r2"], vdd


def trim_code(vdd):
    """The logic's trim for a straight ring of K_VCO through 700 MHz at mid, levels scaled by vdd."""
    levels = {sel: v * vdd / 1.8 for sel, v in V_SEL.items()}
    f_mid = N * F_REF
    freqs = {(0, v): f_mid + K_VCO * (v - levels[2]) for v in levels.values()}
    return gain_and_trim(freqs, levels, N, 0)[1]


def bandwidth(i_cp, r2):
    filt = Filter(c1=C1, c2=C2, r2=r2, f_z=0.0, f_p=0.0)
    return crossover(open_loop(i_cp, K_VCO, N, filt))


def test_trim_code_and_bandwidth_known_answers():
    assert trim_code(1.8) == 12 and trim_code(1.71) == 13
    # I_cp R2 = 12 x 75 mV at 1.8 V with the nominal filter: about 2.5 MHz; half the current, about half
    f = bandwidth(12 * 7.83e-6, 9.552e3)
    assert 2.2e6 < f < 2.8e6
    assert bandwidth(12 * 3.915e-6, 9.552e3) / f == pytest.approx(0.5, abs=0.06)


@pytest.mark.parametrize("corner", ["sf_cold", "fs_hot"])
def test_bandwidth_holds_through_the_vr_stage(run_dir, corner):
    currents, r2, vdd = pump_and_r2(corner, run_dir)
    assert 8e3 < r2 < 11e3, f"R2 read as {r2:.1f} Ohm from lpf: not the ~9.55 kOhm resistor"
    code = trim_code(vdd)
    i_up, i_dn = currents[code]
    i_cp = (i_up + i_dn) / 2
    f_c = bandwidth(i_cp, r2)
    per_code = ", ".join(f"{c}: {1e3 * r2 * sum(currents[c]) / 2:.0f}" for c in (1, 8, code, 31))
    print(f"{corner}: vdd {vdd} V, R2 {r2:.1f} Ohm, code {code}, I_cp {1e6 * i_cp:.2f} uA, "
          f"I_cp R2 {1e3 * i_cp * r2:.1f} mV, f_c {f_c / 1e6:.3f} MHz; I_cp R2 (mV) by code {per_code}")
    assert F_LOW <= f_c <= F_HIGH, (
        f"{corner}: loop bandwidth {f_c / 1e6:.3f} MHz outside {F_LOW / 1e6}..{F_HIGH / 1e6} MHz "
        f"(code {code}, I_cp R2 = {1e3 * i_cp * r2:.1f} mV, {1e3 * i_cp * r2 / code / vdd:.2f} mV per code per V "
        f"of vdd; the V/R stage should give 33.3)")
