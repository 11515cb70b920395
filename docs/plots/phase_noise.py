#!/usr/bin/env python3
"""Make a PNG of the output phase noise by source (ring, bias, pump, R2, divider and detector, total) from
the phase_noise_nN.csv that benches/noise.py writes in its run folder.

    python3 docs/plots/phase_noise.py CSV OUT.png "RUN NAME"

The csv's first line names the corner, N, run folder and date; RUN NAME (the command that made it) is
printed under the plot with it and stored in the PNG's metadata, so the picture names its run.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    path, out, run_name = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        sys.exit(f"{path}: no first line naming the run")
    label = lines[0][2:]
    head = lines[1].split(",")
    data = np.loadtxt(lines[2:], delimiter=",")
    if data.ndim != 2 or data.shape[1] != len(head) or head[0] != "f_hz" or not np.all(np.isfinite(data)):
        sys.exit(f"{path}: not a phase-noise table with columns {head}")
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for k, name in enumerate(head[1:], start=1):
        source = name[2:-4]
        ax.semilogx(data[:, 0], data[:, k], lw=2 if source == "total" else 1, label=source,
                    color="k" if source == "total" else None)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.set_ylim(max(data[:, 1:].min(), -170), data[:, 1:].max() + 5)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title("Plarx output phase noise by source (an estimate: .noise and ISF, not a periodic noise run)",
                 fontsize=8)
    fig.text(0.01, 0.01, f"{label}; {run_name}", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, metadata={"Description": f"{label}; {run_name}"})


if __name__ == "__main__":
    main()
