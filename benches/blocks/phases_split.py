#!/usr/bin/env python3
"""Phases bench with the kit's mismatch in some blocks only: which blocks set the spacing error.

    python3 benches/blocks/phases_split.py --keep phase_buf --seeds 1-30 [--corner tt] [--jobs 2]

Each sample runs the phases bench's own deck (benches/phases.py) on the corner's kit header with the
mismatch section's switch on (MC_MM_SWITCH=1) and `.option seed=N`, as signoff writes it for sample N
(signoff's samples 1..30 are seeds 1..30). Every .subckt of a block not in --keep gets the parameter
mismatch_factor=0, which the kit's device subcircuits read in their vth0 term
(mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1,1)/sqrt(l*w*mult)); ngspice resolves it in the enclosing
subcircuit, so those blocks run at the mean while the kept blocks keep the draws of the full sample
(every AGAUSS is still drawn, in the same order). --keep all is the signoff sample, --keep none the
bench without mismatch; --ring-off zeroes chosen device models' coefficients inside ring_core; --cell
phase_buf=PATH runs a candidate netlist in the block's place. Prints one line a sample and the summary:

    worst_ps     max over samples of max_k |err_k|
    sigma_ps     rms of err_k over samples and k (err_k's mean over samples is the systematic part)
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.bench import CELLS, DRAWN, Bench  # noqa: E402
from benches.edges import WrdataError, read_wrdata, rising_edges  # noqa: E402
from benches.ngspice import SimError, run  # noqa: E402
from benches.phases import PHASES, deck, spacing_errors  # noqa: E402
from benches.ring import MeasureError  # noqa: E402

BENCH_CELLS = ("bias_gen", "ring_bias", "ring_core", "phase_buf", "div")   # the phases bench's cells (signoff/plarx.toml)
MAX_JOBS = 2


def header(kit_text, seed):
    """The kit header with the mismatch switch on and the sample's seed."""
    if seed < 1:
        raise ValueError(f"seed {seed}: samples are seeds 1 and up")
    switch = re.compile(r"\bMC_MM_SWITCH=0\b")
    if len(switch.findall(kit_text)) != 1:
        raise ValueError("the kit header must set MC_MM_SWITCH=0 exactly once")
    return switch.sub("MC_MM_SWITCH=1", kit_text) + f".option seed={seed}\n"


def without_mismatch(netlist):
    """A netlist whose every .subckt line takes mismatch_factor=0 (its devices at the mean)."""
    lines = netlist.splitlines()
    out, found = [], 0
    for line in lines:
        if re.match(r"(?i)\.subckt\s", line):
            if re.search(r"(?i)\bmismatch_factor\b", line):
                raise ValueError(f"already has mismatch_factor: {line}")
            line, found = line.rstrip() + " mismatch_factor=0", found + 1
        out.append(line)
    if not found:
        raise ValueError("no .subckt line")
    return "\n".join(out) + "\n"


def models_off(netlist, models):
    """A netlist whose .subckt lines zero the kit's mismatch coefficient of the given device models
    (sw_mm_vth0_sky130_fd_pr__MODEL=0): those devices at the mean, the others kept, the draws unchanged."""
    if not models:
        raise ValueError("no model named")
    extra = " ".join(f"sw_mm_vth0_sky130_fd_pr__{m}=0" for m in models)
    out, found = [], 0
    for line in netlist.splitlines():
        if re.match(r"(?i)\.subckt\s", line):
            line, found = line.rstrip() + " " + extra, found + 1
        out.append(line)
    if not found:
        raise ValueError("no .subckt line")
    return "\n".join(out) + "\n"


def keep_set(text):
    """--keep: all, none, or block names from the bench's cells."""
    if text == "all":
        return set(BENCH_CELLS)
    if text == "none":
        return set()
    names = set(text.split(","))
    bad = names - set(BENCH_CELLS)
    if bad or not names:
        raise ValueError(f"--keep {text!r}: blocks are {', '.join(BENCH_CELLS)}, or all, or none")
    return names


def cells_of(items):
    """--cell NAME=PATH items: {name: path} of candidate netlists for the bench's schematic blocks."""
    swap = {}
    for item in items:
        name, _, path = item.partition("=")
        if name not in BENCH_CELLS or name in DRAWN or not Path(path).is_file() or name in swap:
            raise ValueError(f"--cell {item!r}: NAME=PATH once a block, NAME a schematic block of the bench, PATH a file")
        swap[name] = Path(path).resolve()
    return swap


def seeds_of(text):
    """'1-30' or '3,7,9'."""
    if re.fullmatch(r"\d+-\d+", text):
        a, b = map(int, text.split("-"))
        out = list(range(a, b + 1))
    elif re.fullmatch(r"\d+(,\d+)*", text):
        out = [int(s) for s in text.split(",")]
    else:
        raise ValueError(f"--seeds {text!r}: '1-30' or '3,7,9'")
    if not out or min(out) < 1:
        raise ValueError(f"--seeds {text!r}: seeds are 1 and up")
    return out


def summary(errors):
    """errors: samples x 8 spacing errors (s). Returns (worst, index of the worst sample, rms, mean by k)."""
    e = np.asarray(errors, float)
    if e.ndim != 2 or e.shape[1] != 8 or e.shape[0] < 1 or not np.all(np.isfinite(e)):
        raise ValueError(f"need samples x 8 finite errors, got shape {e.shape}")
    per = np.max(np.abs(e), axis=1)
    return float(per.max()), int(per.argmax()), float(np.sqrt(np.mean(e ** 2))), e.mean(axis=0)


def sample(corner, keep, seed, folder, ring_off=(), swap=None):
    """One sample: its header and cells in folder, the phases deck run there. Returns (errors, f)."""
    folder.mkdir(parents=True, exist_ok=True)
    bench = Bench(corner, folder=folder)
    kit = Path(bench.models[0])
    (folder / "header.spice").write_text(header(kit.read_text(), seed))
    cells = []
    for cell in BENCH_CELLS:
        src = ROOT / "build" / ("extracted/merged" if cell in DRAWN else "netlist") / f"{cell}.spice"
        if swap and cell in swap:
            src = swap[cell]
        text = src.read_text()
        if cell not in keep:
            text = without_mismatch(text)
        elif cell == "ring_core" and ring_off:
            text = models_off(text, ring_off)
        (folder / f"{cell}.spice").write_text(text)
        cells.append(str(folder / f"{cell}.spice"))
    bench.models, bench.cells = [str(folder / "header.spice")], cells
    run(deck(bench), folder, "phases", ["band", "vctrl"])
    d = read_wrdata(folder / "phases.dat", [f"v({p})" for p in PHASES])
    err, period = spacing_errors([rising_edges(d["time"], d[f"v({p})"], bench.vdd / 2) for p in PHASES])
    return err, 1 / period


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--keep", required=True, help="blocks that keep their mismatch: all, none or names with commas")
    ap.add_argument("--seeds", default="1-30")
    ap.add_argument("--ring-off", default="", help="device models (nfet_01v8_lvt, pfet_01v8_lvt, nfet_01v8) whose "
                    "mismatch ring_core drops")
    ap.add_argument("--cell", action="append", default=[], help="NAME=PATH: a candidate netlist in place of a "
                    "block's (not drawn blocks)")
    ap.add_argument("--jobs", type=int, default=1, help=f"ngspice runs at once, at most {MAX_JOBS}")
    ap.add_argument("--out", default=None, help="run folder (default build/run/phases_split/CORNER/KEEP)")
    args = ap.parse_args()
    try:
        keep, seeds = keep_set(args.keep), seeds_of(args.seeds)
    except ValueError as e:
        sys.exit(f"phases_split.py: {e}")
    ring_off = tuple(m for m in args.ring_off.split(",") if m)
    try:
        swap = cells_of(args.cell)
    except ValueError as e:
        sys.exit(f"phases_split.py: {e}")
    if ring_off and "ring_core" not in keep:
        sys.exit("phases_split.py: --ring-off needs ring_core kept")
    if not 1 <= args.jobs <= MAX_JOBS:
        sys.exit(f"phases_split.py: --jobs {args.jobs}: 1..{MAX_JOBS}")
    if set(BENCH_CELLS) - set(CELLS):
        sys.exit("phases_split.py: the bench's cells are not all in benches/bench.py's CELLS")
    out = Path(args.out).resolve() if args.out else ROOT / "build" / "run" / "phases_split" / args.corner / args.keep.replace(",", "+")
    with ThreadPoolExecutor(args.jobs) as pool:
        jobs = {s: pool.submit(sample, args.corner, keep, s, out / f"seed_{s}", ring_off, swap) for s in seeds}
        errors = []
        for s, job in jobs.items():
            try:
                err, f = job.result()
            except (SimError, MeasureError, WrdataError, OSError, ValueError) as e:
                sys.exit(f"phases_split.py: seed {s}: {e}")
            errors.append(err)
            print(f"seed {s:3d}: spacing_err_ps = {np.max(np.abs(err)) * 1e12:7.3f}  f_mhz = {f * 1e-6:7.2f}  err_ps = "
                  + " ".join(f"{x * 1e12:7.2f}" for x in err), flush=True)
    worst, at, rms, mean = summary(errors)
    print("".join(f"cell = {k}={v}\n" for k, v in swap.items()) + f"keep = {args.keep}\nring_off = {args.ring_off or 'none'}\ncorner = {args.corner}\nsamples = {len(seeds)}\n"
          f"worst_ps = {worst * 1e12:.3f}\nworst_seed = {seeds[at]}\nsigma_ps = {rms * 1e12:.3f}\n"
          "mean_err_ps = " + " ".join(f"{x * 1e12:.2f}" for x in mean))


if __name__ == "__main__":
    main()
