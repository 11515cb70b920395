#!/usr/bin/env python3
"""ring_sweep.py: the ring's frequency as the PLL holds it (spice/plarx_ring with bias_gen's own current,
every load, vctrl forced, divider in reset), over bands, control voltages and die temperatures, at one
corner's process and supply. One ngspice run steps through all points (calibrate.ring_frequencies'
deck, with `option temp` per point); run it once per corner, up to three at a time.

Usage: ring_sweep.py CORNER [--bands 0,9,31 | --all] [--vc 0.35,0.45,...] [--temps -40,125]
                     [--ring-bias NETLIST] [--bias-gen NETLIST] [--models SPICE] [--name NAME] [--out JSON]
--models replaces the corner's kit header (the crossings: another process, res/cap or temperature).
Figures: one line per point, 'f band vctrl temp = MHz'; the JSON holds {"band,vctrl,temp": MHz}.
Derived figures come from ring_figures.py.
"""
import argparse
import re
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.bench import ROOT, Bench, bits, logic   # noqa: E402
from benches.ngspice import ERRORS, FIGURE, SimError, echo, run   # noqa: E402

GUARD = (0.45, 1.25)
LEVELS = (0.35, 0.45, 0.55, 0.85, 1.15, 1.25, 1.35)


def deck(bench, points, t_nom, tstop=35):
    """calibrate.ring_frequencies' deck, with the die temperature set before each point."""
    body = ("xtop vdd 0 en_bias en_ring band_byp vctrl b4 b3 b2 b1 b0 div_rst_n s2 s1 s0 "
            "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb ib_cp plarx_ring\nrcp ib_cp 0 60k   ; stands for the pump's bias diode\n")
    sources = logic({"en_bias": 1, "en_ring": 1}, bench.vdd) + "\nvctl vctrl 0 dc 0.85"
    sources += "\nikick xtop.p0 0 pulse(0 200u 0.1n 0.1n 0.1n 0.3n 1)"
    lines = []
    for k, (band, vc, temp) in enumerate(points):
        lines.append(f"option temp={temp if temp is not None else t_nom}")
        for port, bit in bits("b", band).items():
            lines.append(f"alter v{port} dc={bench.vdd * bit}")
        lines += [f"alter vctl dc={vc}", f"tran 20p {tstop:g}n 0 20p",
                  "let ta = -1", "let tb = -1",
                  f"meas tran ta when v(ph0)={bench.vdd / 2} rise=1 td=10n",
                  f"meas tran tb when v(ph0)={bench.vdd / 2} rise=9 td=10n",
                  f"let ta{k} = ta", f"let tb{k} = tb", f"let f{k} = 8/(tb-ta+1e-30)",
                  echo(f"f{k}", f"ta{k}", f"tb{k}"), "destroy all"]
    return bench.deck("ring frequency at band, vctrl and temperature points", sources, "\n".join(lines),
                      top=False, body=body)


def stopped_points(log, names):
    """The figures of a run whose only errors are failed period measures (a ring that did not oscillate at
    some point): any other error, or a missing figure, is raised."""
    text = log.read_text()
    bad = [line for line in ERRORS.findall(text) if not re.match(r"\s*(meas tran t[ab] when .* failed!|Error: measure  t[ab]  when\(WHEN\) : out of interval)", line)]
    if bad:
        raise SimError(f"{log}: {bad[0].strip()}")
    values = {key: float(value) for key, value in FIGURE.findall(text)}
    missing = [n for n in names if n not in values]
    if missing:
        raise SimError(f"{log}: no value printed for {', '.join(missing[:5])}")
    return values


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("--bands", default="0,9,31")
    ap.add_argument("--all", action="store_true")
    ap.add_argument("--vc", default=",".join(str(v) for v in LEVELS))
    ap.add_argument("--temps", default="", help="die temperatures in C; default the corner's own")
    ap.add_argument("--ring-bias", default="", help="a ring_bias netlist in place of build/netlist/ring_bias.spice")
    ap.add_argument("--bias-gen", default="", help="a bias_gen netlist in place of build/netlist/bias_gen.spice")
    ap.add_argument("--models", default="", help="a kit header in place of build/kit/CORNER.spice")
    ap.add_argument("--tstop", type=float, default=35, help="ns; 35 counts eight periods down to 320 MHz")
    ap.add_argument("--name", default="")
    ap.add_argument("--out", default="")
    a = ap.parse_args()
    name = a.name or a.corner
    bench = Bench(a.corner, folder=ROOT / "build" / "run" / "ringbias" / name)
    for cell, path in (("ring_bias", a.ring_bias), ("bias_gen", a.bias_gen)):
        if path:
            bench.cells = [str(Path(path).resolve()) if Path(c).name == f"{cell}.spice" else c for c in bench.cells]
    label = a.corner
    if a.models:
        # a crossing: the header's own supply, and its file name as the corner's label
        bench.models = [str(Path(a.models).resolve())]
        bench.vdd = float(next(l.split("=")[1] for l in Path(a.models).read_text().splitlines()
                               if l.startswith(".param vdd=")))
        label = Path(a.models).stem
    t_nom = next(float(l.split()[1]) for l in Path(bench.models[0]).read_text().splitlines() if l.startswith(".temp"))
    bands = list(range(32)) if a.all else [int(x) for x in a.bands.split(",")]
    vcs = [float(x) for x in a.vc.split(",")]
    temps = [float(x) for x in a.temps.split(",")] if a.temps else [None]
    points = [(b, v, t) for t in temps for b in bands for v in vcs]
    names = [f"{x}{k}" for k in range(len(points)) for x in ("f", "ta", "tb")]
    try:
        values = run(deck(bench, points, t_nom, a.tstop), bench.folder, "sweep", names)
    except SimError:
        values = stopped_points(bench.folder / "sweep.log", names)
    out, bad = {}, 0
    for k, (b, v, t) in enumerate(points):
        f, ta, tb = values[f"f{k}"], values[f"ta{k}"], values[f"tb{k}"]
        t = t_nom if t is None else t
        if not (ta > 0 and tb > ta and 50e6 < f < 10e9):
            # a ring that stops is a failed point, kept as None in the JSON, never dropped
            out[f"{b},{v:g},{t:g}"] = None
            print(f"f {b:2d} {v:.2f} {t:6.1f} = none (no eight periods in 10 ns..tstop)")
            bad += 1
            continue
        out[f"{b},{v:g},{t:g}"] = f / 1e6
        print(f"f {b:2d} {v:.2f} {t:6.1f} = {f / 1e6:.2f}")
    if a.out:
        Path(a.out).write_text(json.dumps({"corner": label, "models": bench.models, "cells": bench.cells,
                                           "f_mhz": out}, indent=1))
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
