#!/usr/bin/env python3
"""CPU minutes by bench and corner from a signoff run's logs, as a Markdown table for the README's Time section.

    python3 benches/time_table.py [build/signoff/plarx]

Each run of a bench under signoff prints `bench_cpu_min = X` as it exits (benches/cores.py): the CPU of its own
process and of every process it ran (ngspice, the flow's tools). A run folder spec/BENCH/RUN/ is one corner
(RUN = CORNER) or one mismatch sample (RUN = CORNER_sample_K, added into its corner). A run folder without the
line (a bench that crashed before it printed) is an error: the table would be short.
"""
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot")
LINE = re.compile(r"^bench_cpu_min\s*=\s*([0-9.]+)", re.M)


def table(spec):
    """{bench: {corner: minutes}} from spec/BENCH/RUN/command.log."""
    out = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            log = run / "command.log"
            found = LINE.findall(log.read_text()) if log.exists() else []
            if not found:
                raise SystemExit(f"time_table: no bench_cpu_min in {log}")
            corner = run.name.split("_sample_")[0]
            cell = out.setdefault(bench.name, {})
            cell[corner] = cell.get(corner, 0.0) + float(found[-1])
    if not out:
        raise SystemExit(f"time_table: no bench runs under {spec}")
    return out


def markdown(minutes):
    rows = ["| bench | " + " | ".join(CORNERS) + " | sum, core-minutes |", "|---" * (len(CORNERS) + 2) + "|"]
    for bench, by in sorted(minutes.items(), key=lambda kv: -sum(kv[1].values())):
        other = sorted(set(by) - set(CORNERS))
        cells = [f"{by[c]:.1f}" if c in by else "" for c in CORNERS]
        name = bench + (f" ({', '.join(other)})" if other else "")
        if other:   # a bench with no corner runs once: its minutes stand under tt
            cells[0] = f"{sum(by[c] for c in other):.1f}"
        rows.append(f"| {name} | " + " | ".join(cells) + f" | {sum(by.values()):.1f} |")
    rows.append(f"| all benches |{' |' * len(CORNERS)} {sum(sum(by.values()) for by in minutes.values()):.1f} |")
    return "\n".join(rows)


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/plarx")
    print(markdown(table(root / "spec")))


if __name__ == "__main__":
    main()
