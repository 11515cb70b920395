#!/usr/bin/env python3
"""Plarx loop bench: the blocks measured at one corner, the band and trim picked as the logic will,
the model's figures and, as bench `loop`, the loop settling from calibration's end state.

    python3 benches/loop.py model|loop                 under signoff (SIGNOFF_* set): signoff's header and netlists
    python3 benches/loop.py model|loop --corner tt     by hand: build/kit/tt.spice, build/netlist/ and build/extracted/merged/
        [--behavioural ring,div,...]                    by hand only: those blocks from benches/behavioural/
        [--whole] [--powerup]                           by hand only: the whole transistor loop at any corner,
                                                        or the power-up lock (make loop-corners, powerup-corners)

The loop starts from the preset state calibration leaves (the architecture's Logic section): band and
trim as this corner's search and gain counts chose them, vctrl and C2 held by vctrl_set at its mid level
(sel 2) with the bias and pump at their operating point, then vctrl_set and the divider let go at T_HOLD
and the detector on the next reference falling edge, the reference REF_PHASE of a period after the
release. At tt the whole transistor loop runs so for N = 16 and 12. At the other corners two runs serve
(the specification's allowance for a corner over 30 minutes): `settle`, a behavioural ring and divider
(benches/behavioural/ring_div.spice) fitted to this run's ring points and divider delay, with bias_gen,
pfd, cp, vctrl_set and lpf as transistors, gives the lock time; `inlock`, N_TRAN reference periods on
transistors alone from settle's end state with the reference STEP late from the start, gives the count
and the sign of the correction. step_err_pct compares each with the edge model (model/edge.py) started
from the same state.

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
from benches import calibrate, edges  # noqa: E402
from benches.bench import (BEHAVIOURAL, F_REF, LOCK_TOL, N_LOCK, N_STEP, N_TRAN, PORTS, REF_PHASE,  # noqa: E402
                           STEP, T_HOLD, T_LOCK_RUN, T_MAX, T_MAX_SETTLE, T_RAMP, T_REL, T_RUN, T_SETTLE, TR_FB,
                           Bench, bits)
from benches.calibrate import measure, model_figures  # noqa: E402
from benches.drift import model_bench  # noqa: E402
from benches.ngspice import SimError, echo, run  # noqa: E402
from model import edge as edge_model  # noqa: E402

T_REF = 1 / F_REF
EDGE = 50e-12       # the reference PWL's edges (into the kit inverter)
GRID = 25e-12       # every PWL corner on this grid: a divisor of it is trap's largest step (docs/failures)
KICK = "ikick xtop.xr.p0 0 pulse(0 200u 0.1n 0.1n 0.1n 0.3n 1)"   # starts the ring from its symmetric dc point

# the reference's source: a kit inverter (its output impedance and edges), fed by the PWL inverted
REF_DRIVER = """.subckt ref_drv vdd vss in out
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 2:1 for equal edges
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
vrefsup refsup 0 dc {vdd}   ; the driver's own supply: vdd feeds the pll alone
xrefdrv refsup 0 refin ref ref_drv"""

# block supply ammeters; the divider's current is vdd's less these (an ammeter on it slowed the cold corners)
SUPPLIES = {"bias": "xtop.xr.vi_bias", "rb": "xtop.xr.vi_rb", "ring": "xtop.xr.vi_ring", "buf": "xtop.xr.vi_buf",
            "pfd": "xtop.vi_pfd", "cp": "xtop.vi_cp", "vs": "xtop.vi_vs"}


def grid(t):
    return round(t / GRID) * GRID


def reference(first, t_stop, t_step=None, step=0.0):
    """The reference's PWL, inverted for the kit inverter: ref rises at first + k T_ref (k may be negative,
    down to t = 0), later by `step` from t_step on."""
    pts, lo, hi = [], "{vdd}", "0"
    r = first - np.floor((first - 2 * EDGE) / T_REF) * T_REF
    pts = [f"0 {lo}"]
    while r < t_stop:
        s = r + (step if t_step is not None and r >= t_step else 0.0)
        pts += [f"{s:.12g} {lo}", f"{s + EDGE:.12g} {hi}", f"{s + T_REF / 2:.12g} {hi}", f"{s + T_REF / 2 + EDGE:.12g} {lo}"]
        r += T_REF
    return "vrefin refin 0 pwl(" + " ".join(pts) + ")\n" + REF_DRIVER


def step_up(t, v):
    return f"pwl(0 0 {t:.12g} 0 {t + 50e-12:.12g} {v})"


def step_dn(t, v):
    return f"pwl(0 {v} {t:.12g} {v} {t + 50e-12:.12g} 0)"


def controls(bench, n, c, timed):
    fixed = {**bits("b", c["band"]), **bits("t", c["trim"]), **bits("s", n - 12, 3), "vset1": 1,
             "en_bias": 1, "en_ring": 1, "en_cp": 1}
    return [f"v{p} {p} 0 {timed[p] if p in timed else f'dc {bench.vdd if fixed.get(p) else 0}'}" for p in PORTS[1:24]]


def t_detector(t_release, first_ref):
    """The reference falling edge that follows the release (DR-8): the detector's reset falls there."""
    t = first_ref + T_REF / 2
    while t - T_REF > t_release:
        t -= T_REF
    while t <= t_release:
        t += T_REF
    return t


# ---------------------------------------------------------------------------------------------
# The whole transistor loop from the preset state

def preset_deck(bench, n, c, t_stop, power=False):
    """vctrl_set holds vctrl and C2 at sel 2 from the operating point (bias and pump settled: the pump steers
    both currents into its dump while the detector is reset); the ring is kicked at 0.1 ns; at T_HOLD
    vctrl_set and the divider let go; the detector's reset falls on the next reference falling edge."""
    v = bench.vdd
    first = T_HOLD + REF_PHASE * T_REF
    timed = {"vset_en": step_dn(T_HOLD, v), "band_byp": step_dn(T_HOLD, v), "div_rst_n": step_up(T_HOLD, v),
             "pfd_rst": step_dn(t_detector(T_HOLD, first), v)}   # band_byp opens with vset_en (plarx_ctrl)
    src = [reference(first, t_stop), KICK] + controls(bench, n, c, timed)
    t_avg = t_stop - 0.4e-6
    control = ["save v(ref) v(fb) v(vctrl) v(xtop.xlpf.nr2) vdd#branch " + " ".join(f"v.{a}#branch" for a in SUPPLIES.values()),
               f"tran 20p {t_stop:.12g} 0 {T_MAX:.12g}", "rusage all",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               f"wrdata preset_n{n}.dat v(ref) v(fb) v(vctrl) v(xtop.xlpf.nr2)"]
    for b, a in SUPPLIES.items():
        control += [f"meas tran i_{b} avg v.{a}#branch from={t_avg:.12g} to={t_stop:.12g}", echo(f"i_{b}")]
    control += [f"meas tran i_all avg vdd#branch from={t_avg:.12g} to={t_stop:.12g}", echo("i_all")]
    return bench.deck(f"Plarx loop from the preset state, N = {n}, band {c['band']}, trim {c['trim']}",
                      "\n".join(src), "\n".join(control))


def phase_train(path, vdd, t_from):
    """(t_fb, err) from a wrdata file with v(ref) and v(fb): every fb edge after t_from."""
    data = edges.read_wrdata(path, ["v(ref)", "v(fb)"])
    t_fb, err = edges.phase_errors(edges.rising_edges(data["time"], data["v(ref)"], vdd / 2),
                                   edges.rising_edges(data["time"], data["v(fb)"], vdd / 2))
    keep = t_fb > t_from
    return data, t_fb[keep], err[keep]


def settled(data, t_fb, err, t_stop, what):
    """The lock as benches/edges.py judges it, counted from the release."""
    if data["time"][-1] < t_stop * 0.999:
        raise SimError(f"{what}: the run ended at {data['time'][-1]:.3g} s, not {t_stop:.3g} s")
    lock = edges.lock_time(t_fb, err, LOCK_TOL)
    return lock


def block_power(values, vdd):
    """Power by block from the ammeters' mean currents; the divider's is the supply's (-i_all) less theirs."""
    power = {b: values[f"i_{b}"] * vdd for b in SUPPLIES}
    power["div"] = -values["i_all"] * vdd - sum(power.values())
    return power


def run_preset(bench, n, c, t_run):
    t_stop = T_HOLD + t_run
    values = run(preset_deck(bench, n, c, t_stop), bench.folder, f"preset_n{n}", [f"i_{b}" for b in SUPPLIES] + ["i_all"])
    data, t_fb, err = phase_train(bench.folder / f"preset_n{n}.dat", bench.vdd, T_HOLD)
    lock = settled(data, t_fb, err, t_stop, f"preset N = {n}")
    return dict(lock=lock.lock_s - T_HOLD, final=lock.final_s, t_fb=t_fb, err=err, data=data,
                t_pfd=t_detector(T_HOLD, T_HOLD + REF_PHASE * T_REF),
                power=block_power(values, bench.vdd))


# ---------------------------------------------------------------------------------------------
# The divider's delay and count on transistors (plarx_ring, vctrl forced)

def divider(bench, n, band, vctrl):
    """plarx_ring with vctrl forced and the divider released at 15 ns: the delay from the ring's edge (dclk) to
    fb's, and the dclk cycles between the first two fb edges (n)."""
    body = ("xtop vdd 0 en_bias en_ring band_byp vctrl b4 b3 b2 b1 b0 div_rst_n s2 s1 s0 "
            "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb ib_cp plarx_ring\nrcp ib_cp 0 60k   ; stands for the pump's bias diode\n")
    fixed = {"en_bias": 1, "en_ring": 1, **bits("b", band), **bits("s", n - 12, 3)}
    src = [f"v{p} {p} 0 dc {bench.vdd if fixed.get(p) else 0}" for p in
           ("en_bias", "en_ring", "b4", "b3", "b2", "b1", "b0", "s2", "s1", "s0")]
    src += [f"vrst div_rst_n 0 {step_up(15e-9, bench.vdd)}", f"vctl vctrl 0 dc {vctrl}",
            "ikick xtop.p0 0 pulse(0 200u 0.1n 0.1n 0.1n 0.3n 1)"]
    t_stop = grid(15e-9 + 2.3 * n / 500e6)
    control = ["save v(xtop.dclk) v(fb)", f"tran 20p {t_stop:.12g} 0 {T_MAX:.12g}", "set wr_singlescale",
               "set wr_vecnames", "option numdgt=9", f"wrdata div_n{n}.dat v(xtop.dclk) v(fb)", 'echo "@@ done = 1"']
    run(bench.deck(f"divider delay and count, N = {n}", "\n".join(src), "\n".join(control), top=False, body=body),
        bench.folder, f"div_n{n}", ["done"])
    d = edges.read_wrdata(bench.folder / f"div_n{n}.dat", ["v(xtop.dclk)", "v(fb)"])
    return divider_figures(d["time"], d["v(xtop.dclk)"], d["v(fb)"], bench.vdd, n)


def divider_figures(t, dclk, fb, vdd, n):
    """(t_div, cycles): fb's first rising edge less the dclk rising edge before it, and the dclk rising edges
    in (fb1, fb2]; raises SimError unless there are two fb edges and the count is n."""
    t_clk, t_fb = edges.rising_edges(t, dclk, vdd / 2), edges.rising_edges(t, fb, vdd / 2)
    if t_fb.size < 2:
        raise SimError(f"divider N = {n}: {t_fb.size} fb edges, two needed")
    before = t_clk[t_clk < t_fb[0]]
    if before.size == 0:
        raise SimError(f"divider N = {n}: no ring edge before fb")
    cycles = int(np.count_nonzero((t_clk > t_fb[0]) & (t_clk <= t_fb[1])))
    if cycles != n:
        raise SimError(f"divider N = {n}: {cycles} ring cycles between fb edges")
    t_div = float(t_fb[0] - before[-1])
    if not 0 < t_div < float(np.median(np.diff(t_clk))):
        raise SimError(f"divider N = {n}: delay {t_div:.3g} s is not within one ring period")
    return t_div, cycles


def ring_input_cap(bench):
    """C1 without the ring: the vctrl node of lpf, cp and vctrl_set alone (the ring's vctrl input is the rest of
    calibration's C1, carried by the behavioural ring)."""
    body = ("xlpf vctrl 0 lpf\nxcp vdd 0 vdd ib 0 vdd 0 vdd 0 0 0 0 0 vctrl cp\nib vdd ib dc 10u\n"
            "xvs vdd 0 0 0 0 0 vctrl vctrl_set\nvac vctrl 0 dc 0.85 ac 1")
    control = "ac dec 1 1k 10meg\nlet y = -i(vac)\n" + "\n".join(
        [f"let yr{k} = real(y[{k}])\nlet yi{k} = imag(y[{k}])\n" + echo(f"yr{k}", f"yi{k}") for k in range(5)])
    v = run(bench.deck("loop filter admittance without the ring", "", control, top=False, body=body),
            bench.folder, "lpf_alone", [f"y{p}{k}" for k in range(5) for p in "ri"])
    return calibrate.filter_from_admittance((1e3, 1e4, 1e5, 1e6, 1e7), [complex(v[f"yr{k}"], v[f"yi{k}"]) for k in range(5)])[0]


# ---------------------------------------------------------------------------------------------
# The settling run (behavioural ring and divider) and the run in lock (transistors)

def settle_deck(bench, n, c, fit, t_stop):
    v = bench.vdd
    first = T_HOLD + REF_PHASE * T_REF
    timed = {"vset_en": step_dn(T_HOLD, v), "div_rst_n": step_up(T_HOLD, v),
             "pfd_rst": step_dn(t_detector(T_HOLD, first), v)}
    pts = " ".join(f"v{k}={vc:.6g} f{k}={f:.8g}" for k, (vc, f) in enumerate(fit["curve"]))
    body = "\n".join([
        f'.include "{ROOT / "benches" / "behavioural" / "ring_div.spice"}"',
        "xbias vdd 0 en_bias ib_ring ib_cp ib_buf bias_gen",
        "rring ib_ring 0 1   ; the ring bias mirror's output into a short",
        "xpfd vdd 0 pfd_rst ref fb up upb dn dnb pfd",
        "xcp vdd 0 en_cp ib_cp up upb dn dnb t4 t3 t2 t1 t0 vctrl cp",
        "xvs vdd 0 vset_en vset2 vset1 vset0 vctrl vctrl_set",
        "xlpf vctrl 0 lpf",
        f"xrd vdd 0 vctrl div_rst_n fb ring_div {pts} n={n} tdiv={fit['t_div']:.6g} tr={TR_FB:.6g}",
        f"cring vctrl 0 {fit['c_ring']:.6g}   ; the ring's vctrl input, from calibration's C1",
        "cfb fb 0 {5f*wire}   ; estimated wire: divider output port"])
    src = [reference(first, t_stop)] + controls(bench, n, c, timed)
    control = ["save v(ref) v(fb) v(vctrl) v(xlpf.nr2)", f"tran 20p {t_stop:.12g} 0 {T_MAX_SETTLE:.12g}", "rusage all",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               f"wrdata settle_n{n}.dat v(ref) v(fb) v(vctrl) v(xlpf.nr2)", 'echo "@@ done = 1"']
    return bench.deck(f"Plarx settling run, behavioural ring and divider, N = {n}", "\n".join(src),
                      "\n".join(control), top=False, body=body)


def run_settle(bench, n, c, fit):
    t_stop = T_HOLD + T_SETTLE
    run(settle_deck(bench, n, c, fit, t_stop), bench.folder, f"settle_n{n}", ["done"])
    data, t_fb, err = phase_train(bench.folder / f"settle_n{n}.dat", bench.vdd, T_HOLD)
    lock = settled(data, t_fb, err, t_stop, f"settle N = {n}")
    return dict(lock=lock.lock_s - T_HOLD, final=lock.final_s, t_fb=t_fb, err=err,
                v1=float(data["v(vctrl)"][-1]), v2=float(data["v(xlpf.nr2)"][-1]))


T_DIV_INLOCK = 15e-9   # the run in lock: the divider lets go once the kicked ring runs


def inlock_deck(bench, n, c, state, t_stop, first_ref=None):
    """Transistors alone, vctrl and C2 at settle's end (.ic), the ring kicked, the divider released at
    T_DIV_INLOCK; with first_ref the detector lets go on the reference falling edge before it."""
    v = bench.vdd
    timed = {"div_rst_n": step_up(T_DIV_INLOCK, v), "pfd_rst": f"dc {v}"}
    if first_ref is not None:
        timed["pfd_rst"] = step_dn(grid(first_ref - T_REF / 2), v)
    src = [KICK, f".ic v(vctrl)={state['v1']:.6g} v(xtop.xlpf.nr2)={state['v2']:.6g}"]
    src += [reference(first_ref if first_ref is not None else T_REF / 2, t_stop)] + controls(bench, n, c, timed)
    name = f"inlock_n{n}" if first_ref is not None else f"inlock_n{n}_pass1"
    control = ["save v(ref) v(fb) v(ph0) v(vctrl)", f"tran 20p {t_stop:.12g} 0 {T_MAX:.12g}", "rusage all",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               f"wrdata {name}.dat v(ref) v(fb) v(ph0) v(vctrl)", 'echo "@@ done = 1"']
    return name, bench.deck(f"Plarx in lock on transistors, N = {n}", "\n".join(src), "\n".join(control))


def run_inlock(bench, n, c, state):
    """Pass 1 finds the first fb edge (the deck is deterministic until the detector lets go); pass 2 puts the
    reference so that this edge leads it by final - STEP: the lock settle ended in, the reference STEP late."""
    f_est = n * F_REF
    name, deck = inlock_deck(bench, n, c, state, grid(T_DIV_INLOCK + (n + 4) / f_est))
    run(deck, bench.folder, name, ["done"])
    d = edges.read_wrdata(bench.folder / f"{name}.dat", ["v(fb)"])
    t_fb = edges.rising_edges(d["time"], d["v(fb)"], bench.vdd / 2)
    if t_fb.size == 0:
        raise SimError(f"in lock N = {n}: no fb edge after the divider's release")
    first = grid(t_fb[0] - state["final"] + STEP)
    t_stop = grid(first + (N_TRAN - 0.5) * T_REF)
    name, deck = inlock_deck(bench, n, c, state, t_stop, first)
    run(deck, bench.folder, name, ["done"])
    d = edges.read_wrdata(bench.folder / f"{name}.dat", ["v(ref)", "v(fb)", "v(ph0)"])
    return inlock_figures(d["time"], d["v(ref)"], d["v(fb)"], d["v(ph0)"], bench.vdd, n, first - T_REF / 2,
                          state["final"])


def inlock_figures(t, ref, fb, ph0, vdd, n, t_from, final):
    """The run in lock: (count_ok, sign_ok, t_fb, err). count_ok: N_TRAN fb edges after t_from, one in each
    reference period, n ring cycles apart; sign_ok: after the step the error moves back toward `final`
    (the last error nearer to it than the first, and the first move toward it)."""
    t_ref, t_fb = edges.rising_edges(t, ref, vdd / 2), edges.rising_edges(t, fb, vdd / 2)
    t_ph = edges.rising_edges(t, ph0, vdd / 2)
    t_ref, t_fb = t_ref[t_ref > t_from], t_fb[t_fb > t_from]
    tf, err = edges.phase_errors(t_ref, t_fb)
    per_period = [int(np.count_nonzero((t_fb > r - T_REF / 2) & (t_fb <= r + T_REF / 2))) for r in t_ref]
    # ring cycles between fb edges as the difference of fb's place in ph0's edge train (fractional), rounded: a
    # count of ph0 edges inside each fb period miscounts when fb rises within a ps of a ph0 edge (ss_hot in the
    # CI run of commit 3461803: 15 then 17 with no jump in the errors)
    cycles = [-1] * max(t_fb.size - 1, 0)
    if t_ph.size >= 2 and t_fb.size >= 2:
        half = float(np.median(np.diff(t_ph))) / 2   # fb may lie up to half a ring cycle beyond ph0's first or last edge
        if t_ph[0] - half < t_fb[0] and t_fb[-1] < t_ph[-1] + half:
            ends = (t_ph[0] - 2 * half, t_ph[-1] + 2 * half)
            x, y = np.concatenate([[ends[0]], t_ph, [ends[1]]]), np.arange(-1, t_ph.size + 1)
            cycles = [int(np.rint(c)) for c in np.diff(np.interp(t_fb, x, y))]
    count_ok = (t_fb.size == N_TRAN and len(t_ref) == N_TRAN and all(k == 1 for k in per_period)
                and all(k == n for k in cycles))
    dev = np.abs(err - final)
    sign_ok = bool(err.size >= 3 and dev[-1] < dev[0] and dev[1] < dev[0])
    return dict(count_ok=bool(count_ok), sign_ok=sign_ok, t_fb=tf, err=err, fb_edges=int(t_fb.size),
                cycles=cycles)


# ---------------------------------------------------------------------------------------------
# The edge model from a transistor run's own state

def loop_params(m, c, points, t_div):
    rows = [(b, v, f) for (b, v), f in points.items()]
    return edge_model.LoopParams(ring=edge_model.RingCurves(rows), c1=m["c1"], r2=m["r2"], c2=m["c2"],
                                 i_up_unit=c["i_up"] / c["trim"], i_dn_unit=c["i_dn"] / c["trim"], t_div=t_div,
                                 vset=dict(m["levels"]))


def model_errors(p, c, n, t0, v1, v2, t_refs, t_pfd, t_end):
    """The edge model from time t0 (a transistor fb edge less t_div, just before it): the ring phase a hair
    below a whole count, so the model's first fb edge is the transistor's; reference edges where the run
    had them; the detector released at t_pfd. Returns (t_fb, err) in the run's time."""
    f0 = p.ring.f(c["band"], v1)
    eps = 1e-6
    origin = t0 - eps / f0                 # the run's time at the model's t = 0
    refs = t_refs[t_refs > origin]
    loop = edge_model.EdgeLoop(p, v1=v1, v2=v2, ref_phase=float(refs[0] - origin), phase=-eps)
    kw = dict(band=c["band"], trim=c["trim"], n=n, vset_en=0)
    if t_pfd > origin:
        loop.advance(t_pfd - origin, pfd_rst=1, **kw)
    t = loop.t
    while t < t_end - origin:
        t = min(t + T_REF, t_end - origin)
        loop.advance(t, **kw)
    return edges.phase_errors(np.array(loop.ref_edges_seen) + origin, np.array(loop.fb_edges) + origin)


def step_error(p, c, n, run_t_fb, run_err, t0_fb, v1, v2, t_refs, t_pfd, t_end, step):
    """step_agreement: the largest gap between the transistor and the model's errors at the transistor's fb
    edges, in % of the step."""
    mt, me = model_errors(p, c, n, t0_fb - p.t_div, v1, v2, t_refs, t_pfd, t_end)
    if mt.size < 3:
        raise SimError(f"edge model, N = {n}: {mt.size} fb edges")
    keep = (run_t_fb >= mt[0] - T_REF / 2) & (run_t_fb <= mt[-1] + T_REF / 2)
    k = np.searchsorted(mt, run_t_fb[keep])
    k = np.clip(k, 1, mt.size - 1)
    k = np.where(np.abs(run_t_fb[keep] - mt[k - 1]) <= np.abs(run_t_fb[keep] - mt[k]), k - 1, k)
    gap = run_err[keep] - me[k]
    return float(np.max(np.abs(gap)) / abs(step) * 100), run_err[keep], me[k]


# ---------------------------------------------------------------------------------------------
# Power-up (make powerup-corners): the bench as it was before the preset start

def powerup_deck(bench, n, c, t_stop):
    v = bench.vdd
    timed = {"en_bias": f"pwl(0 0 {T_RAMP:.12g} {v})", "en_ring": f"pwl(0 0 {T_RAMP:.12g} {v})",
             "vset_en": step_dn(T_REL + 5e-9, v), "band_byp": step_dn(T_REL + 5e-9, v),
             "en_cp": f"pwl(0 0 {T_RAMP:.12g} {v})",
             "div_rst_n": step_up(T_REL + 5e-9, v), "pfd_rst": step_dn(T_REL + 15e-9, v)}
    src = [f"vdd vdd 0 pwl(0 0 {T_RAMP:.12g} {v})", reference(5e-9 + T_REF, t_stop)] + controls(bench, n, c, timed)
    # only the vectors read back: with every vector kept a run held about 2.7 GB (five corners at once outgrew the
    # machine's memory on commit 565c980)
    control = ["save v(ref) v(fb) v(vctrl)", f"tran 20p {t_stop:.12g} 0 {T_MAX:.12g}", "rusage all",
               "set wr_singlescale", "set wr_vecnames",
               "option numdgt=9", f"wrdata powerup_n{n}.dat v(ref) v(fb) v(vctrl)", 'echo "@@ done = 1"']
    return bench.deck(f"Plarx power-up lock, N = {n}", "\n".join(src), "\n".join(control))


def run_powerup(bench, n, c):
    t_stop = T_REL + T_LOCK_RUN
    run(powerup_deck(bench, n, c, t_stop), bench.folder, f"powerup_n{n}", ["done"])
    data, t_fb, err = phase_train(bench.folder / f"powerup_n{n}.dat", bench.vdd, 0.0)
    return dict(lock=settled(data, t_fb, err, t_stop, f"power-up N = {n}").lock_s)


# ---------------------------------------------------------------------------------------------

RING_POINTS = 8   # ring_div's v0..v7, f0..f7


def ring_curve(points, band):
    """The band's measured (vctrl, f) points, ascending, padded to RING_POINTS by repeating the last f 0.1 V
    apart above them (flat, as beyond the outer point)."""
    curve = sorted((v, f) for (b, v), f in points.items() if b == band)
    if not 2 <= len(curve) <= RING_POINTS:
        raise SimError(f"band {band}: {len(curve)} ring points, 2..{RING_POINTS} wanted")
    while len(curve) < RING_POINTS:
        curve.append((curve[-1][0] + 0.1, curve[-1][1]))
    return curve


def band_points(points, band):
    return {k: f for k, f in points.items() if k[0] == band}


def whole(bench, m, points, print_power):
    ns = N_LOCK
    t_div = dict.fromkeys(ns, divider(bench, N_STEP, m["chosen"][N_STEP]["band"], m["levels"][2])[0])
    with ThreadPoolExecutor(2) as pool:
        runs = dict(zip(ns, pool.map(lambda n: run_preset(bench, n, m["chosen"][n], T_RUN), ns)))
    for n, r in runs.items():
        print(f"preset_n{n}_lock_us = {r['lock'] * 1e6:.3f}\npreset_n{n}_final_phase_ps = {r['final'] * 1e12:.2f}"
              f"\npreset_n{n}_first_err_ps = {r['err'][0] * 1e12:.1f}")
    print(f"t_div_ps = {t_div[N_STEP] * 1e12:.1f}")
    note(f"t_div_ps: div_n{N_STEP}")
    if print_power:
        power = runs[16]["power"]
        print("\n".join(f"power_{b}_mw = {p * 1e3:.4f}" for b, p in power.items()))
        print(f"power_mw = {sum(power.values()) * 1e3:.3f}")
    print(f"lock_us = {max(r['lock'] for r in runs.values()) * 1e6:.3f}")
    note("lock_us: the worse of the whole transistor runs preset_n16 and preset_n12")
    n, r, c = N_STEP, runs[N_STEP], m["chosen"][N_STEP]
    d = r["data"]
    t_refs = edges.rising_edges(d["time"], d["v(ref)"], bench.vdd / 2)
    at = np.searchsorted(d["time"], r["t_fb"][0])
    v1, v2 = float(d["v(vctrl)"][at]), float(d["v(xtop.xlpf.nr2)"][at])
    p = loop_params(m, c, band_points(points, c["band"]), t_div[n])
    pct, _, me = step_error(p, c, n, r["t_fb"], r["err"], r["t_fb"][0], v1, v2, t_refs, r["t_pfd"],
                            d["time"][-1], r["err"][0] - r["final"])
    print(f"step_err_pct = {pct:.2f}")
    note(f"step_err_pct: preset_n{n} against the edge model started from its state (the step: its first error "
         f"less its final phase, {(r['err'][0] - r['final']) * 1e12:.0f} ps)")


def pair(bench, m, points):
    """settle (behavioural ring and divider) at N = 16 and 12, then inlock at N_STEP from settle's end."""
    ns = N_LOCK
    c_ring = max(0.0, m["c1"] - ring_input_cap(bench))
    fits = {}
    t_div, _ = divider(bench, N_STEP, m["chosen"][N_STEP]["band"], m["levels"][2])   # the fb flop's delay, any N
    for n in ns:
        c = m["chosen"][n]
        fits[n] = dict(curve=ring_curve(points, c["band"]), t_div=t_div, c_ring=c_ring)
    print(f"t_div_ps = {t_div * 1e12:.1f}")
    note(f"t_div_ps: div_n{N_STEP}")
    print(f"c_ring_pf = {c_ring * 1e12:.4f}")
    with ThreadPoolExecutor(2) as pool:
        runs = dict(zip(ns, pool.map(lambda n: run_settle(bench, n, m["chosen"][n], fits[n]), ns)))
    for n, r in runs.items():
        print(f"settle_n{n}_lock_us = {r['lock'] * 1e6:.3f}\nsettle_n{n}_final_phase_ps = {r['final'] * 1e12:.2f}"
              f"\nsettle_n{n}_first_err_ps = {r['err'][0] * 1e12:.1f}\nsettle_n{n}_vctrl_end_v = {r['v1']:.4f}")
    print(f"lock_us = {max(r['lock'] for r in runs.values()) * 1e6:.3f}")
    note("lock_us: the worse of the settling runs settle_n16 and settle_n12 (behavioural ring and divider)")
    n, c = N_STEP, m["chosen"][N_STEP]
    s = runs[n]
    b = run_inlock(bench, n, c, dict(v1=s["v1"], v2=s["v2"], final=s["final"]))
    print(f"inlock_n{n}_fb_edges = {b['fb_edges']}\ntran_count_ok = {int(b['count_ok'])}\ntran_sign_ok = {int(b['sign_ok'])}")
    note(f"tran_count_ok, tran_sign_ok: inlock_n{n}, transistors alone from settle_n{n}'s end state, reference "
         f"{STEP * 1e12:.0f} ps late from the start")
    print("\n".join(f"inlock_n{n}_err{k}_ps = {e * 1e12:.1f}" for k, e in enumerate(b["err"][:4])))
    d = edges.read_wrdata(bench.folder / f"inlock_n{n}.dat", ["v(ref)", "v(fb)", "v(vctrl)"])
    t_refs = edges.rising_edges(d["time"], d["v(ref)"], bench.vdd / 2)
    at = np.searchsorted(d["time"], b["t_fb"][0])
    p = loop_params(m, c, band_points(points, c["band"]), fits[n]["t_div"])
    pct, _, _ = step_error(p, c, n, b["t_fb"], b["err"], b["t_fb"][0], float(d["v(vctrl)"][at]), s["v2"], t_refs,
                           0.0, d["time"][-1], STEP)
    print(f"step_err_pct = {pct:.2f}")
    note(f"step_err_pct: inlock_n{n} against the edge model started from its state (the step: {STEP * 1e12:.0f} ps)")
    if not (b["count_ok"] and b["sign_ok"]):
        raise SimError(f"inlock N = {n}: count {b['fb_edges']} fb edges, cycles {b['cycles']}, "
                       f"errors {np.round(b['err'] * 1e12, 1).tolist()} ps")


def note(text):
    """Which run a figure comes from, for the log (stderr)."""
    print(f"loop.py: {text}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("mode", choices=("model", "loop"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="by hand: run folder (default build/run/loop/CORNER)")
    parser.add_argument("--behavioural", default="", help="by hand only: blocks from benches/behavioural/ "
                        f"({', '.join(BEHAVIOURAL)})")
    parser.add_argument("--whole", action="store_true", help="by hand: the whole transistor loop at this corner")
    parser.add_argument("--powerup", action="store_true", help="by hand: the power-up lock at this corner")
    args = parser.parse_args()
    behavioural = [b for b in args.behavioural.split(",") if b]
    if unknown := [b for b in behavioural if b not in BEHAVIOURAL]:
        parser.error(f"no behavioural block {unknown}")
    bench = Bench(args.corner, behavioural, args.folder)
    try:
        if args.mode == "model":
            return model_bench(bench)
        m = measure(bench, N_LOCK)
        points = m["freqs"]   # every ring point calibration measured: the behavioural ring and the edge model
        bw_min, bw_max, pm_min = model_figures(m)
        for n, c in sorted(m["chosen"].items()):
            print(f"n{n}_band = {c['band']}\nn{n}_trim = {c['trim']}\nn{n}_kvco_mhz_per_v = {c['k_local'] / 1e6:.2f}"
                  f"\nn{n}_icp_ua = {c['icp'] * 1e6:.2f}\nn{n}_icp_r2_v = {c['icp'] * m['r2']:.4f}"
                  f"\nn{n}_bw_mhz = {c['bw'] / 1e6:.3f}\nn{n}_pm_deg = {c['pm']:.2f}")
        print(f"c1_pf = {m['c1'] * 1e12:.3f}\nr2_kohm = {m['r2'] / 1e3:.3f}\nc2_pf = {m['c2'] * 1e12:.3f}")
        print("\n".join(f"vset{s}_v = {lv:.4f}" for s, lv in m["levels"].items()))
        if args.powerup:
            with ThreadPoolExecutor(2) as pool:
                runs = dict(zip(N_LOCK, pool.map(lambda n: run_powerup(bench, n, m["chosen"][n]), N_LOCK)))
            for n, r in runs.items():
                print(f"powerup_n{n}_lock_us = {r['lock'] * 1e6:.3f}")
            return 0
        if bench.corner == "tt" or args.whole:
            whole(bench, m, points, print_power=bench.corner == "tt")
        else:
            pair(bench, m, points)
    except (SimError, edges.NoLock, edges.WrdataError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
