#!/usr/bin/env python3
"""Plarx loop bench: the blocks measured at one corner, the band and trim picked as the logic will,
the model's figures and, as bench `loop`, the whole transistor PLL locking from power-up.

    python3 benches/loop.py model|loop                 under signoff (SIGNOFF_* set): signoff's header and netlists
    python3 benches/loop.py model|loop --corner tt     by hand: build/kit/tt.spice and build/netlist/*.spice
        [--behavioural ring,div,...]                    by hand only: those blocks from benches/behavioural/

Prints 'name = value' lines. Every figure comes from a simulation of this run; a failed run, a failed
measure or a loop that does not lock exits non-zero with the reason, and prints no figure for it.
Fixed stimulus, no random source: nothing in this bench draws a seed.
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import edges  # noqa: E402
from benches.bench import (BEHAVIOURAL, F_REF, LOCK_TOL, N_ALL, N_LOCK, N_STEP, PORTS, STEP, T_D,  # noqa: E402
                           T_LOCK_RUN, T_MAX, T_RAMP, T_REL, T_STEP_RUN, Bench, bits)
from benches.calibrate import measure, model_figures  # noqa: E402
from benches.ngspice import SimError, echo, run  # noqa: E402
from model import loop as loop_model  # noqa: E402


# ---------------------------------------------------------------------------------------------
# The whole transistor loop

def reference(t_stop, t_step=None, step=0.0, edge=50e-12):
    """PWL of the 50 MHz reference: rising edges at k T_ref, later by `step` from t_step on."""
    pts, t = ["0 0"], 5e-9
    while t < t_stop:
        shift = step if t_step is not None and t >= t_step else 0.0
        r = t + shift
        pts += [f"{r:.12g} 0", f"{r + edge:.12g} {{vdd}}", f"{r + 10e-9:.12g} {{vdd}}", f"{r + 10e-9 + edge:.12g} 0"]
        t += 1 / F_REF
    return "vref ref 0 pwl(" + " ".join(pts) + ")"


def loop_deck(bench, n, c, t_stop, t_step=None):
    """Power-up: supply ramp with bias, ring and pump on, vctrl forced to mid, detector and divider held (the
    pump steers both currents into its dump while the detector is reset, so it settles without touching vctrl:
    DR-8's 'pump bias comes up during the wait'); at T_REL (a reference rising edge) vctrl_set lets go and the
    divider is released; the detector's reset falls on the next reference falling edge (DR-8)."""
    v = bench.vdd
    step_up = lambda t: f"pwl(0 0 {t:.12g} 0 {t + 50e-12:.12g} {v})"      # noqa: E731
    step_dn = lambda t: f"pwl(0 {v} {t:.12g} {v} {t + 50e-12:.12g} 0)"   # noqa: E731
    fixed = {**bits("b", c["band"]), **bits("t", c["trim"]), **bits("s", n - 12, 3), "vset1": 1}
    timed = {"en_bias": f"pwl(0 0 {T_RAMP:.12g} {v})", "en_ring": f"pwl(0 0 {T_RAMP:.12g} {v})",
             "vset_en": step_dn(T_REL + 5e-9), "en_cp": f"pwl(0 0 {T_RAMP:.12g} {v})",
             "div_rst_n": step_up(T_REL + 5e-9), "pfd_rst": step_dn(T_REL + 15e-9)}
    src = [f"vdd vdd 0 pwl(0 0 {T_RAMP:.12g} {v})", reference(t_stop, t_step, STEP)]
    src += [f"v{p} {p} 0 {timed[p] if p in timed else f'dc {v if fixed.get(p) else 0}'}" for p in PORTS[1:23]]
    t_avg = (t_step or t_stop) - 1e-6
    control = [f"save v(ref) v(fb) v(vctrl) " + " ".join(f"v.{a}#branch" for a in SUPPLIES.values()),
               f"tran 20p {t_stop:.12g} 0 {T_MAX:.12g}",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               f"wrdata loop_n{n}.dat v(ref) v(fb) v(vctrl)"]
    for b, a in SUPPLIES.items():
        control += [f"meas tran i_{b} avg v.{a}#branch from={t_avg:.12g} to={(t_step or t_stop):.12g}",
                    echo(f"i_{b}")]
    return bench.deck(f"Plarx loop, N = {n}, band {c['band']}, trim {c['trim']}", "\n".join(src),
                      "\n".join(control))


SUPPLIES = {"bias": "xtop.xr.vi_bias", "rb": "xtop.xr.vi_rb", "ring": "xtop.xr.vi_ring", "buf": "xtop.xr.vi_buf",
            "div": "xtop.xr.vi_div", "pfd": "xtop.vi_pfd", "cp": "xtop.vi_cp", "vs": "xtop.vi_vs"}


def run_loop(bench, n, c):
    """One transistor loop run; returns lock time, final phase, power by block and the step response."""
    t_step = T_REL + T_LOCK_RUN if n == N_STEP else None
    t_stop = (t_step + T_STEP_RUN) if t_step else T_REL + T_LOCK_RUN
    values = run(loop_deck(bench, n, c, t_stop, t_step), bench.folder, f"loop_n{n}", [f"i_{b}" for b in SUPPLIES])
    data = edges.read_wrdata(bench.folder / f"loop_n{n}.dat", ["v(ref)", "v(fb)", "v(vctrl)"])
    t_end = t_step or t_stop
    if data["time"][-1] < t_stop * 0.999:
        raise SimError(f"loop N = {n}: the run ended at {data['time'][-1]:.3g} s, not {t_stop:.3g} s")
    t_fb, err = edges.phase_errors(edges.rising_edges(data["time"], data["v(ref)"], bench.vdd / 2),
                                   edges.rising_edges(data["time"], data["v(fb)"], bench.vdd / 2))
    held = t_fb < t_end
    lock = edges.lock_time(t_fb[held], err[held], LOCK_TOL)
    out = dict(lock=lock.lock_s, final=lock.final_s, t_fb=t_fb, err=err, t_step=t_step,
               power={b: values[f"i_{b}"] * bench.vdd for b in SUPPLIES})
    return out


def step_error(c, m, n, result):
    """step_agreement: the largest gap between the transistor and the model's phase-step responses, in % of the step."""
    t_step = result["t_step"]
    after = result["t_fb"] >= t_step + 0.5 / F_REF
    t, err = result["t_fb"][after], result["err"][after]
    # fb's phase moved, as a share of the step: the error is against the stepped reference, so fb has moved
    # by (err - final + STEP); the model gives the same share at each fb edge's time after the step
    moved = (err - result["final"] + STEP) / STEP
    model = loop_model.phase_step(c["icp"], c["k_local"], n, m["filter"], t - t_step, 1 / F_REF, T_D)
    return float(np.max(np.abs(moved - model)) * 100)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("mode", choices=("model", "loop"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="by hand: run folder (default build/run/loop/CORNER)")
    parser.add_argument("--behavioural", default="", help="by hand only: blocks from benches/behavioural/ "
                        f"({', '.join(BEHAVIOURAL)})")
    args = parser.parse_args()
    behavioural = [b for b in args.behavioural.split(",") if b]
    if unknown := [b for b in behavioural if b not in BEHAVIOURAL]:
        parser.error(f"no behavioural block {unknown}")
    bench = Bench(args.corner, behavioural, args.folder)
    try:
        m = measure(bench, N_ALL if args.mode == "model" else N_LOCK)
        bw_min, bw_max, pm_min = model_figures(m)
        for n, c in sorted(m["chosen"].items()):
            print(f"n{n}_band = {c['band']}\nn{n}_trim = {c['trim']}\nn{n}_kvco_mhz_per_v = {c['k_local'] / 1e6:.2f}"
                  f"\nn{n}_icp_ua = {c['icp'] * 1e6:.2f}\nn{n}_icp_r2_v = {c['icp'] * m['r2']:.4f}"
                  f"\nn{n}_bw_mhz = {c['bw'] / 1e6:.3f}\nn{n}_pm_deg = {c['pm']:.2f}")
        print(f"c1_pf = {m['c1'] * 1e12:.3f}\nr2_kohm = {m['r2'] / 1e3:.3f}\nc2_pf = {m['c2'] * 1e12:.3f}")
        print("\n".join(f"vset{s}_v = {lv:.4f}" for s, lv in m["levels"].items()))
        if args.mode == "model":
            print(f"bw_min_mhz = {bw_min / 1e6:.3f}\nbw_max_mhz = {bw_max / 1e6:.3f}\npm_min_deg = {pm_min:.2f}")
            return 0
        with ThreadPoolExecutor(2) as pool:
            runs = dict(zip(N_LOCK, pool.map(lambda n: run_loop(bench, n, m["chosen"][n]), N_LOCK)))
        for n, r in runs.items():
            print(f"n{n}_lock_us = {r['lock'] * 1e6:.3f}\nn{n}_final_phase_ps = {r['final'] * 1e12:.2f}")
        power = runs[16]["power"]
        print("\n".join(f"power_{b}_mw = {p * 1e3:.4f}" for b, p in power.items()))
        print(f"lock_us = {max(r['lock'] for r in runs.values()) * 1e6:.3f}")
        print(f"power_mw = {sum(power.values()) * 1e3:.3f}")
        print(f"step_err_pct = {step_error(m['chosen'][N_STEP], m, N_STEP, runs[N_STEP]):.2f}")
    except (SimError, edges.NoLock) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
