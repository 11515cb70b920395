"""DR-6 at tt: the divider divides right at the top of every band, for N = 12 and N = 16.

The band tops are the ring's frequencies at the compliance end, vctrl 1.35 V, on plarx_ring at tt
(tests/cases/band_tops_tt.csv, written by tests/cases/band_tops.py). The divider is driven by a full-swing
clock of that frequency with 50 ps edges (the phase buffer's are 50..80 ps) and loads its fb port as the PLL
does (the pfd's input and 5 fF of wire). Each run releases rst_n and checks that the first fb edge comes
N clock rising edges later (the divider's stated wake count) and that the next three fb periods are N clock
periods each.
The row divider_every_band (benches/ring.py, every corner) judges the divider in the PLL deck, clocked by the
ring itself, at the bands the search visits; this test keeps every band's top at tt, with the wake count.
"""
from pathlib import Path

import pytest

from benches.ngspice import echo, run

CASE = Path(__file__).resolve().parent / "cases" / "band_tops_tt.csv"


def band_tops():
    if not CASE.exists():
        pytest.fail(f"{CASE} is missing: run tests/cases/band_tops.py")
    lines = [line for line in CASE.read_text().splitlines() if line and not line.startswith("#")][1:]
    tops = [(int(b), float(f) * 1e6) for b, _, f in (line.split(",") for line in lines)]
    assert [b for b, _ in tops] == list(range(32)), "the case file must hold bands 0..31"
    return tops


def divider_deck(tt_deck, n, tops):
    s = n - 12
    body = ("vdd vdd 0 dc 1.8\n" + "\n".join(f"vs{i} s{i} 0 dc {1.8 * ((s >> i) & 1)}" for i in range(3)) +
            "\nvclk clk 0 pulse(0 1.8 0 50p 50p 1n 2n)\nvrst rst_n 0 pwl(0 0 1n 0 1.05n 1.8)\n"
            "xdiv vdd 0 clk rst_n s2 s1 s0 fb div\ncfb fb 0 7f   ; the pfd's fb input (2 fF) and 5 fF of wire\n")
    lines = []
    for band, f in tops:
        per = 1 / f
        # the first rising clock edge after the release sits at 1.05 ns + one period; the run covers N + 3 N + 2
        lines += [f"alter @vclk[pulse] = [ 0 1.8 {1.05e-9 + per / 2:.6g} 50p 50p {per / 2 - 50e-12:.6g} {per:.6g} ]",
                  f"tran {per / 20:.4g} {1.05e-9 + (4 * n + 3) * per:.6g} 0 {per / 10:.4g}",
                  *(f"let e{k} = -1" for k in range(4)),
                  *(f"meas tran e{k} when v(fb)=0.9 rise={k + 1}" for k in range(4)),
                  # n0: which clock rising edge after the release the first fb edge follows (clk to fb < 1 period)
                  f"let n0_b{band} = (e0 - 1.05e-9 - {per / 2:.6g}) / {per:.6g} + 1",
                  *(f"let p{k}_b{band} = (e{k} - e{k - 1}) / {per:.6g}" for k in (1, 2, 3)),
                  echo(f"n0_b{band}", *(f"p{k}_b{band}" for k in (1, 2, 3))), "destroy all"]
    return tt_deck(f"divider at the band tops, N = {n}", body, "\n".join(lines))


@pytest.mark.parametrize("n", [12, 16])
def test_divider_counts_at_every_band_top(tt_deck, run_dir, n):
    tops = band_tops()
    names = [f"{k}_b{b}" for b, _ in tops for k in ("n0", "p1", "p2", "p3")]
    values = run(divider_deck(tt_deck, n, tops), run_dir, f"div_n{n}", names)
    def right(b):
        return n <= values[f"n0_b{b}"] < n + 0.9 and all(abs(values[f"{k}_b{b}"] - n) < 0.2 for k in ("p1", "p2", "p3"))
    wrong = [(b, round(f / 1e6), [round(values[f"{k}_b{b}"], 2) for k in ("n0", "p1", "p2", "p3")])
             for b, f in tops if not right(b)]
    assert not wrong, f"N = {n}: bands whose top the divider miscounts (band, MHz, [first edge, periods]): {wrong}"
