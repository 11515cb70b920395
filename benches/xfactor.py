#!/usr/bin/env python3
"""The extraction factor at one corner: the ring's frequency on the extracted ring_core and ring_bias over the
wire-loaded schematic's (15 fF a ring node), at the same band and vctrl, in plarx_ring as the PLL holds it
(bias_gen, the nine loaded buffers, the divider in reset). By hand, outside CI (`make extraction-factor`).

    python3 benches/xfactor.py --corner tt

Prints f on each netlist and their ratio at each point, then the least and largest ratio.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.bench import Bench  # noqa: E402
from benches.calibrate import ring_frequencies  # noqa: E402
from benches.ngspice import SimError  # noqa: E402

POINTS = [(0, 0.45), (0, 1.25), (8, 0.85), (16, 0.85), (31, 0.45), (31, 1.25)]   # band, vctrl (V)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    args = ap.parse_args()
    out = {}
    try:
        for name, schematic in (("schematic", True), ("extracted", False)):
            bench = Bench(args.corner, folder=ROOT / "build" / "run" / "xfactor" / args.corner / name, schematic=schematic)
            out[name] = ring_frequencies(bench, POINTS, "xf")
    except SimError as e:
        sys.exit(f"xfactor.py: {e}")
    ratios = []
    for band, v in POINTS:
        fs, fx = out["schematic"][(band, v)], out["extracted"][(band, v)]
        ratios.append(fx / fs)
        print(f"band {band:2d} at {v:.2f} V: schematic {fs / 1e6:8.2f} MHz, extracted {fx / 1e6:8.2f} MHz, "
              f"ratio {fx / fs:.4f}")
    print(f"xfactor_min = {min(ratios):.4f}\nxfactor_max = {max(ratios):.4f}")


if __name__ == "__main__":
    main()
