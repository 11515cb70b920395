#!/usr/bin/env python3
"""Make a PNG of the ring's tuning curves, f against vctrl for each band measured, from a ring bench's log (the
lines f_bBAND_VVV_mhz = F that benches/ring.py prints: at 0.45 and 1.25 V the bands that can bear on a row, up to
the first fast one, the search's highest probe and band 31; the bands a figure needs at 0.85 V; the divider's
bands at 1.35 V). A band the log does not hold is not drawn.

    python3 docs/plots/tuning.py LOG OUT.png "RUN NAME"

RUN NAME (the run that made the log) is printed under the plot and stored in the PNG's metadata.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LINE = re.compile(r"^f_b(\d+)_(\d{3})_mhz = (\S+)$", re.M)


def curves(text):
    """{band: [(vctrl, f MHz)]} sorted by vctrl; fails on a log with no curve."""
    out = {}
    for band, v, f in LINE.findall(text):
        out.setdefault(int(band), []).append((int(v) / 100, float(f)))
    if not out:
        raise ValueError("no f_bBAND_VVV_mhz lines")
    return {b: sorted(p) for b, p in sorted(out.items())}


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__.split("\n\n")[1].strip())
    log, png, name = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    try:
        c = curves(log.read_text())
    except (OSError, ValueError) as e:
        sys.exit(f"tuning.py: {log}: {e}")
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    cmap = plt.get_cmap("viridis")
    for b, pts in c.items():
        v, f = zip(*pts)
        ax.plot(v, f, "-o", ms=2, lw=0.8, color=cmap(b / 31))
    ax.axhspan(600, 800, color="0.9", zorder=0)
    ax.axvline(0.45, color="0.6", lw=0.6, ls="--")
    ax.axvline(1.25, color="0.6", lw=0.6, ls="--")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("ring frequency (MHz)")
    ax.set_title(f"Ring tuning curves, the {len(c)} bands measured, 0 (dark) to 31 (light); 600..800 MHz shaded",
                 fontsize=9)
    ax.grid(True, lw=0.3)
    where = "build/" + str(log).split("/build/", 1)[1] if "/build/" in str(log) else str(log)
    fig.text(0.01, 0.01, f"{where}; {name}", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(png, metadata={"Description": f"from {log}; {name}"})
    print(f"wrote {png}: {len(c)} bands")


if __name__ == "__main__":
    main()
