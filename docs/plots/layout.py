#!/usr/bin/env python3
"""Small PNGs of the drawn blocks: docs/layout_CELL.png from build/extracted/CELL.gds (the GDS that
`make extract` has signoff write from layout/CELL.tcl's Magic cell), drawn by KLayout with the kit's layer
colours. Run with a Python that has the klayout module ($PYTHON_EXE):

    $PYTHON_EXE docs/plots/layout.py ring_core ring_bias
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 640   # pixels across: small, for the README and the datasheet


def draw(cell):
    gds = ROOT / "build" / "extracted" / f"{cell}.gds"
    if not gds.exists():
        sys.exit(f"layout.py: {gds} is missing: run `make extract`")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if not LYP.exists():
        sys.exit(f"layout.py: no layer properties at {LYP}")
    view.load_layer_props(str(LYP))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = max(120, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))
    out = ROOT / "docs" / f"layout_{cell}.png"
    view.save_image(str(out), WIDTH, height)
    print(f"wrote {out.relative_to(ROOT)} ({WIDTH} x {height}) from {gds.relative_to(ROOT)}")


if __name__ == "__main__":
    for name in sys.argv[1:] or ("ring_core", "ring_bias"):
        draw(name)
