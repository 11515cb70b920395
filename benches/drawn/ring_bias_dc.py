#!/usr/bin/env python3
"""The drawn ring_bias against its schematic at DC: the two tail currents one ring stage takes from it.

    python3 benches/drawn/ring_bias_dc.py [CORNER ...]      (default tt; run `make extract` first)

Each netlist of ring_bias (build/netlist/ring_bias.spice, xschem's with diffusion areas; build/extracted/merged/
ring_bias.spice, signoff's extraction as every bench simulates it) drives one ring stage's tails as
cells/ring_stage.sch draws them: the band tail (nfet W=64 L=1 nf=8) on vtb and the control tail (W=64 L=1
nf=8) on vtc, drains held at 0.9 V. ib_in takes 10 uA (bias_gen's ib_ring), en is high, byp low (the filter
in place, as in lock). At bands 0, 9, 31 and vctrl 0.35, 0.85, 1.35 V it prints both tails' currents on each
netlist and the extracted over the schematic, and exits 1 if any differs by more than LIMIT_PCT.
One ngspice a corner and netlist, through benches/ngspice.py; run folder build/run/ring_bias_dc/CORNER.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.ngspice import run  # noqa: E402

BANDS = (0, 9, 31)
LEVELS = (0.35, 0.85, 1.35)
LIMIT_PCT = 1.0   # LVS compares sizes within 1 %; a larger DC difference is a wiring or model fault
NETLISTS = {"sch": ROOT / "build/netlist/ring_bias.spice", "ext": ROOT / "build/extracted/merged/ring_bias.spice"}


def deck(corner, netlist):
    bits = "\n".join(f"vb{i} b{i} 0 {{vdd*(floor(band/{2 ** i})-2*floor(band/{2 ** (i + 1)}))}}" for i in range(5))
    lines = []
    for b in BANDS:
        for k, v in enumerate(LEVELS):
            lines += [f"alterparam band={b}", "reset", f"alter vctl dc={v}", "op",
                      f"let ib_{b}_{k} = -i(vdb)*1e6", f"let ic_{b}_{k} = -i(vdc)*1e6",
                      f'echo "@@ ib_{b}_{k} = $&ib_{b}_{k}"', f'echo "@@ ic_{b}_{k} = $&ic_{b}_{k}"']
    return f"""ring_bias_dc {corner}: {netlist.name}
.include {ROOT}/build/kit/{corner}.spice
.include {netlist}
.param band=0
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vbyp byp 0 0
vctl vctrl 0 0.85
{bits}
iib vdd ib_in 10u
xrb vdd 0 en vctrl b4 b3 b2 b1 b0 ib_in byp vtb vtc slp ring_bias
* one ring stage's band and control tails, drains at 0.9 V through ammeters
vdb db 0 0.9
vdc dc 0 0.9
xtb db vtb 0 0 sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8
xtc dc vtc 0 0 sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8
.control
set num_threads=1
{chr(10).join(lines)}
quit 0
.endc
.end
"""


def main():
    corners = sys.argv[1:] or ["tt"]
    worst = 0.0
    for corner in corners:
        folder = ROOT / "build/run/ring_bias_dc" / corner
        names = [f"{t}_{b}_{k}" for b in BANDS for k in range(len(LEVELS)) for t in ("ib", "ic")]
        got = {tag: run(deck(corner, path), folder, tag, names) for tag, path in NETLISTS.items()}
        print(f"{corner}: tail currents of one ring stage, uA (schematic / extracted, difference)")
        for b in BANDS:
            for k, v in enumerate(LEVELS):
                row = []
                for t, what in (("ib", "band"), ("ic", "control")):
                    s, e = got["sch"][f"{t}_{b}_{k}"], got["ext"][f"{t}_{b}_{k}"]
                    d = 100.0 * (e / s - 1.0)
                    worst = max(worst, abs(d))
                    row.append(f"{what} {s:8.3f} / {e:8.3f} ({d:+.2f} %)")
                print(f"  band {b:2d} vctrl {v:.2f} V: " + "; ".join(row))
    print(f"worst difference {worst:.2f} % (limit {LIMIT_PCT} %)")
    return 0 if worst <= LIMIT_PCT else 1


if __name__ == "__main__":
    sys.exit(main())
