#!/usr/bin/env python3
"""The jitter estimate at one corner: the ring's impulse sensitivity function from charge kicks, the noise of
the ring's nodes, of its tail bias and of the pump from .noise at frozen bias points, carried to the output
by model/noise.py.

An estimate, not a simulation of jitter: ngspice has no periodic noise analysis and its devices are silent in
transient, so the ring's noise is the linear time-varying estimate of Hajimiri and Lee (sensitivities from a
transient, sources from .noise at points of the cycle), the bias's a quasi-static frequency modulation, the
pump's its .noise while on times its duty, and the divider and detector a stated allowance.

    python3 benches/noise.py --corner tt [--folder DIR]   by hand: calibrate.measure at N = 16 and 12, then this
Prints 'name = value' lines; a failed run, measure or missing figure exits non-zero and prints no figure.
"""
import argparse
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.bench import F_REF, N_LOCK, T_D, Bench, bits, logic  # noqa: E402
from benches.edges import read_wrdata  # noqa: E402
from benches.ngspice import SimError, echo, run  # noqa: E402
from model import noise as nm  # noqa: E402
from model import stats  # noqa: E402

KICKS = 40            # charge kicks at q, one a phase of the cycle: with 20 the ISF's peak fell between kicks (Gamma_rms^2
                      # 4.9 % low; jitter_ring 13.81 ps against 14.21 with 40 at tt, N = 12, by hand on commit ff5f578,
                      # 2026-12-22; the seeded time-domain injection quoted in the issue "Jitter, third attempt" read
                      # 1.08 of the 20-kick figure and 1.04 of the 40-kick one; not run here)
KICKS_LIN = 4         # kicks at 2 q repeating four of those phases: the shift must scale with the charge
SPACING = 2.5         # least ring cycles from one kick to the next; the shift is read from 1.8 cycles after a kick,
                      # when it is within 1.6 % of its value 3.5..4 cycles after (Gamma_rms, tt, N = 12, kicks 5.55
                      # cycles apart by hand on commit ff5f578, 2026-12-22)
SETTLE = 5e-9         # s, the ring's amplitude within 0.01 mV of steady after 4 ns (tt, 800 MHz)
Q_KICK = 0.2e-15      # C, 0.7 % of a ring node's charge swing (65 fF x 0.47 V at tt, 800 MHz)
W_KICK = 2            # half-width of the triangular kick, in max steps (12.5 ps at 800 MHz)
STEPS = 200           # trap steps a cycle for jitter (the house rule)
POINTS = 4            # frozen bias points within an eighth of the cycle (the ring repeats every eighth, rotated)
TAILS = ("vtb", "vtc")   # the ring's two tail gates: the band path's, behind its low-pass, and the control path's
DI_TAIL = {"vtb": 0.05e-6, "vtc": 0.5e-6}   # A into each gate for df/dv: about 2 mV on each (the band gate sits
                                            # behind Rf, 40 kOhm, the control gate on its diode, about 4 kOhm)
SIGMA_DET = 0.3e-12   # s rms a reference edge, divider and detector together: a stated allowance (see below)
T_ON = 0.34e-9        # s, up and dn both on each reference period in lock: the detector's minimum width at tt
RING_NODES = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")
LOOP_PERIODS = 10000  # reference periods of the locked loop's seeded run (loop_rows): J_abs's correlation time is
                      # about 1 / (2 pi f_L), 3 periods, so about 1600 independent samples, near 2 % of rms; three
                      # seeds gave 0.1099, 0.1131, 0.1117 ps on a tt-like loop (by hand, 2026-12-22)
LOOP_SETTLE = 200     # reference periods run before the edges are taken: 4 us, some 30 times the loop's settling

# SIGMA_DET: the divider is retimed by the ring's own clock, so its edge carries the ring's phase; the
# detector's edges are kit inverters with 54..77 ps edges into 15 fF, whose kT/C noise gives about 0.02 ps a
# stage (sqrt(kT/C) / slope), under 0.1 ps over the ten stages of a path: 0.3 ps is three times that, not simulated.


def ring_instance(name):
    return (f"x{name} vdd 0 en_bias en_ring band_byp vctrl b4 b3 b2 b1 b0 div_rst_n s2 s1 s0 {name}ph0 {name}ph1 {name}ph2 "
            f"{name}ph3 {name}ph4 {name}ph5 {name}ph6 {name}ph7 {name}fb {name}ibcp plarx_ring\n"
            f"r{name}cp {name}ibcp 0 60k   ; stands for the pump's bias diode\n")


def sources(bench, state, n):
    return (logic({"en_bias": 1, "en_ring": 1, **bits("b", state["band"]), **bits("s", n - 12, 3)}, bench.vdd)
            + f"\nvctl vctrl 0 dc {state['vctrl']:.6f}")


def kick_plan():
    """(offset in the cycle, charge in q) of each kick, in time order: the KICKS offsets k / KICKS taken 11 apart
    (11 and 40 coprime: every offset once, 0.275 of a cycle from one to the next), each of KICKS_LIN of them
    followed at once by a kick of 2 q at the same offset, whose shift is compared with its partner's."""
    plan = []
    for k in range(KICKS):
        o = (k * 11 % KICKS) / KICKS
        plan.append((o, 1))
        if k % (KICKS // KICKS_LIN) == 0:
            plan.append((o, 2))
    return plan


def kick_times(n, t):
    """Kick centres for a ring of period t: each a whole number of cycles plus its offset after SETTLE, at least
    SPACING cycles after the one before; on the max-step grid h = (1 / (n F_REF)) / STEPS (a breakpoint off it
    cut the step to 1e-23 s at the first kick, tt N = 12)."""
    h = 1 / (n * F_REF) / STEPS
    times, at = [], 0.0
    for o, _ in kick_plan():
        cycles = math.ceil(at + SPACING - o - 1e-9) if times else 1
        at = cycles + o
        times.append(round((SETTLE + at * t) / h) * h)
    return times


def ring_period(bench, state, n):
    """The ring's period at the chosen band and lock vctrl (the kicks are placed by it: at sf_cold, N = 16 the
    ring ran 2 % faster than n F_REF, and a 2 q kick three cycles after its partner met another phase), and in
    the same run its frequency with DI_TAIL into and out of each tail gate (tail_gain): {gate: df/dv}. One
    plarx_ring: no kicked ring beside it, whose kicks would cut this run's time steps."""
    t = 1 / (n * F_REF)
    body = ring_instance("a") + "isa xa.p0 0 pulse(0 200u 0.1n 0.1n 0.1n 0.3n 1)   ; breaks the symmetric DC point\n"
    body += "".join(f"idv{g} 0 xa.{g} dc 0   ; DI_TAIL into {g}, after the period's run\n" for g in TAILS)
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               f"tran {t / 50:.6e} {SETTLE + 10 * t:.6e} 0 {t / 50:.6e}", f"wrdata period_n{n}.dat v(xa.p0) v(xa.n0)"]
    for g in TAILS:
        for sign, tag in ((1, "p"), (-1, "m")):
            control += [f"alter idv{g} dc={sign * DI_TAIL[g]:.4e}",
                        f"tran {t / 50:.6e} {SETTLE + 12 * t:.6e} 0 {t / 50:.6e}",
                        f"wrdata dv{tag}{g}_n{n}.dat v(xa.p0) v(xa.n0) v(xa.{g})"]
        control.append(f"alter idv{g} dc=0")
    control.append('echo "@@ period_done = 1"')
    deck = bench.deck(f"ring period and df/dv at its tail gates, N = {n}", sources(bench, state, n),
                      "\n".join(control), top=False, body=body)
    stale(bench.folder, [f"period_n{n}.dat"] + [f"dv{tag}{g}_n{n}.dat" for g in TAILS for tag in "pm"])
    run(deck, bench.folder, f"period_n{n}", ["period_done"])
    w = read_wrdata(bench.folder / f"period_n{n}.dat", ["v(xa.p0)", "v(xa.n0)"])
    r = crossings(w["time"], w["v(xa.p0)"] - w["v(xa.n0)"], True)
    r = r[r > SETTLE]
    if r.size < 5:
        raise SimError(f"ring period, N = {n}: the ring does not run")
    return (r[-1] - r[0]) / (r.size - 1), {g: tail_gain(bench, n, g) for g in TAILS}


def tail_gain(bench, n, g):
    """df/dv at tail gate g (Hz/V) from ring_period's two runs: (f+ - f-) / (v+ - v-), each f from the rising
    crossings after SETTLE and v the gate's mean over the cycles counted."""
    dv = {}
    for tag in "pm":
        w = read_wrdata(bench.folder / f"dv{tag}{g}_n{n}.dat", ["v(xa.p0)", "v(xa.n0)", f"v(xa.{g})"])
        r = crossings(w["time"], w["v(xa.p0)"] - w["v(xa.n0)"], True)
        r = r[r > SETTLE]
        if r.size < 5:
            raise SimError(f"df/d{g}, N = {n}: the ring did not run with {tag} DI_TAIL")
        keep = w["time"] > r[0]
        dv[tag] = ((r.size - 1) / (r[-1] - r[0]), float(np.mean(w[f"v(xa.{g})"][keep])))
    df_dv = (dv["p"][0] - dv["m"][0]) / (dv["p"][1] - dv["m"][1])
    if not (np.isfinite(df_dv) and df_dv > 0):
        raise SimError(f"df/d{g}, N = {n}: {df_dv!r} Hz/V, the ring does not speed up with its tail")
    return df_dv


def isf_decks(bench, state, n, period):
    """Two transients of one plarx_ring each (DR-5: bias, ring, loaded buffers, divider in reset), on one grid of
    time steps: xb kicked into p0, and xa, the unkicked reference, with the same kick source at zero charge (its
    corners are the same breakpoints, so trap takes the same steps: checked in isf_read). Two rings apart run
    at 0.8 of the cost of the two in one deck (tt, N = 12, the decks of commit e324218 by hand, 2026-12-22: 77 s
    against 95 s of ngspice CPU, one after the other; the shifts agree within 18 urad, Gamma_rms to 1.2e-4,
    Gamma_dc to 1e-3).
    Returns {name: deck} and the kick times."""
    t = 1 / (n * F_REF)
    times = kick_times(n, period)
    w = W_KICK * t / STEPS
    pts = {"b": ["0 0"], "a": ["0 0"]}
    for (_, charge), tk in zip(kick_plan(), times):
        peak = charge * Q_KICK / w
        pts["b"].append(f"{tk - w:.12e} 0 {tk:.12e} {peak:.6e} {tk + w:.12e} 0")
        pts["a"].append(f"{tk - w:.12e} 0 {tk:.12e} 0 {tk + w:.12e} 0")
    t_stop = times[-1] + SPACING * period
    decks = {}
    for x, what, vecs in (("b", "charge kicks into p0",
                           "v(xb.p0) v(xb.n0)"),
                          ("a", "the kicks' breakpoints at zero charge",
                           "v(xa.p0) v(xa.n0) " + " ".join(f"v(xa.{nd})" for nd in RING_NODES[1:4] + RING_NODES[5:]))):
        body = ring_instance(x)
        body += f"is{x} x{x}.p0 0 pulse(0 200u 0.1n 0.1n 0.1n 0.3n 1)   ; breaks the symmetric DC point\n"
        body += f"ikick 0 x{x}.p0 pwl({' '.join(pts[x])})   ; {what}\n"
        control = [f"save {vecs}", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                   f"tran {t / STEPS:.12e} {t_stop:.12e} 0 {t / STEPS:.12e}", f"wrdata isf{x}_n{n}.dat {vecs}",
                   'echo "@@ isf_done = 1"']
        decks[x] = bench.deck(f"ring ISF from charge kicks, N = {n}, band {state['band']}, "
                              f"{'kicked' if x == 'b' else 'unkicked'} ring", sources(bench, state, n),
                              "\n".join(control), top=False, body=body)
    return decks, times


def crossings(t, v, rising=None):
    """Zero crossings of v (rising, falling or both), linearly interpolated."""
    up = (v[:-1] < 0) & (v[1:] >= 0)
    dn = (v[:-1] >= 0) & (v[1:] < 0)
    sel = up if rising is True else dn if rising is False else (up | dn)
    i = np.nonzero(sel)[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def kick_shifts(t, va, vb, times, period):
    """Phase shift (rad) of each kick: the kicked ring's crossing delay against the unkicked, averaged over
    its crossings from 1.8 cycles after the kick to the next, less the same before the kick; a later crossing
    is a negative phase. Also the kick's phase x in [0, 1) after the unkicked ring's rising crossing."""
    ca, cb = crossings(t, va), crossings(t, vb)
    ca, cb = ca[ca > times[0] - 1.5 * period], cb[cb > times[0] - 1.5 * period]   # none of the start's wiggles
    if abs(ca.size - cb.size) > 1 or ca.size < 10:
        raise SimError(f"ISF: the kicked and unkicked rings cross {cb.size} and {ca.size} times")
    near = np.clip(np.searchsorted(cb, ca), 1, cb.size - 1)
    near = np.where(np.abs(cb[near - 1] - ca) < np.abs(cb[near] - ca), near - 1, near)
    d = cb[near] - ca
    if np.max(np.abs(d)) > period / 8:
        raise SimError(f"ISF: a kicked crossing lies {np.max(np.abs(d)):.3g} s from the unkicked one")
    rise = crossings(t, va, True)
    ends = list(times[1:]) + [times[-1] + SPACING * period]
    x, dphi = [], []
    for tk, t_next in zip(times, ends):
        pre = (ca > tk - 0.6 * period) & (ca < tk - 0.02 * period)
        post = (ca > tk + 1.8 * period) & (ca < t_next - 0.02 * period)
        if not pre.any() or not post.any():
            raise SimError(f"ISF: no crossing before or after the kick at {tk:.4e} s")
        dphi.append(-2 * math.pi * (d[post].mean() - d[pre].mean()) / period)
        r = rise[rise <= tk]
        x.append((tk - r[-1]) / period)
    return np.array(x), np.array(dphi)


def isf(bench, state, n):
    """The ring's ISF at the chosen band and lock vctrl, its linearity, f0, df/dv at each tail gate and the
    waveform."""
    period, df_dv = ring_period(bench, state, n)
    decks, times = isf_decks(bench, state, n, period)
    stale(bench.folder, [f"isf{x}_n{n}.dat" for x in decks])
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda x: run(decks[x], bench.folder, f"isf{x}_n{n}", ["isf_done"]), decks))
    return dict(isf_read(bench, n, times), df_dv=df_dv)


def isf_read(bench, n, times):
    """isf()'s figures but df/dv from the two ISF runs' wrdata files, which must share their time steps."""
    d = read_wrdata(bench.folder / f"isfa_n{n}.dat", ["v(xa.p0)", "v(xa.n0)"] + [f"v(xa.{nd})" for nd in RING_NODES])
    e = read_wrdata(bench.folder / f"isfb_n{n}.dat", ["v(xb.p0)", "v(xb.n0)"])
    t = d["time"]
    if not np.array_equal(t, e["time"]):
        raise SimError(f"ISF, N = {n}: the kicked and unkicked runs took different time steps "
                       f"({e['time'].size} and {t.size}): their crossings are not comparable")
    va, vb = d["v(xa.p0)"] - d["v(xa.n0)"], e["v(xb.p0)"] - e["v(xb.n0)"]
    rise = crossings(t, va, True)
    rise = rise[rise > SETTLE]
    period = float(np.mean(np.diff(rise)))
    x, dphi = kick_shifts(t, va, vb, times, period)
    double = np.array([c == 2 for _, c in kick_plan()])
    xs, sens, g_rms, g_dc = nm.isf_from_kicks(x[~double], dphi[~double], Q_KICK)
    d2, d1 = dphi[double], dphi[np.nonzero(double)[0] - 1]   # each 2 q kick and its partner, 3 cycles before
    ratio = float(np.sum(d1 * d2) / np.sum(d1 * d1))
    if not 1.8 < ratio < 2.2:
        raise SimError(f"ISF, N = {n}: a kick of 2 q shifts the phase {ratio:.3f} times one of q: not linear")
    # the unkicked ring's node voltages at the frozen points, x after a rising crossing late in the run
    t_r = rise[-3]
    states = []
    for j in range(POINTS):
        tj = t_r + j / (8 * POINTS) * period
        states.append({nd: float(np.interp(tj, t, d[f"v(xa.{nd})"])) for nd in RING_NODES})
    swing = float(np.ptp(d["v(xa.p0)"][t > t_r - period]))
    return dict(x=xs, sens=sens, g_rms_s=g_rms, g_dc_s=g_dc, lin=ratio, f0=1 / period, states=states, swing=swing)


def stale(folder, patterns):
    """Delete what an earlier run left under these names: every figure comes from this run."""
    for pattern in patterns:
        for old in Path(folder).glob(pattern):
            old.unlink()


def netlist_files(paths):
    """The files and every file they .include, in order (signoff's netlist is a list of .include lines)."""
    out = []
    for path in paths:
        out.append(path)
        for inc in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', Path(path).read_text()):
            out += netlist_files([Path(path).parent / inc])
    return out


def subckt_body(bench, name):
    """(ports, body lines with continuations joined) of the .subckt `name` in the bench's netlists, lower case."""
    for path in netlist_files(bench.cells):
        text = Path(path).read_text().lower()
        m = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S)
        if m:
            return m.group(1).split(), re.sub(r"\n\+", " ", m.group(2)).splitlines()
    raise SimError(f"no .subckt {name} in {bench.cells}")


def subckt_devices(bench, name):
    """(instance, [d, g, s, b], model) of each MOSFET in the .subckt `name` of the bench's netlists."""
    ports, body = subckt_body(bench, name)
    devs = [(f[0], f[1:5], f[5]) for f in (line.split() for line in body)
            if f and f[0].startswith("xm") and "fet" in f[5]]
    return ports, devs


def stage_nodes():
    """{stage instance: (inp, inn, outp, outn) nodes} from ring_core's level (spice/ring_core.spice; the drawn
    ring matches it: LVS)."""
    text = (ROOT / "spice" / "ring_core.spice").read_text().lower()
    out = {}
    for f in (line.split(";")[0].split() for line in text.splitlines()):
        if f and f[0].startswith("x") and f[-1] == "ring_stage":
            out[f[0]] = tuple(f[-5:-1])
    if len(out) != 4:
        raise SimError(f"ring_core: expected four ring_stage, found {sorted(out)}")
    return out


def ring_devices(bench):
    """[(noise vector prefix, model, role, {node: sign})] for each MOSFET of ring_core that carries current noise:
    from the schematic (four ring_stage) or from a flat extraction (Magic's devices, fingers merged or not).
    Terminals are named in ring_core (a stage's inner net as STAGE_net, as Magic names them). A device's stage
    is the one whose output or inner net it touches; its 'drain' is the terminal on that stage's output, if any;
    sign: -1 into the output across from that drain, else +1 (a tail's noise enters both outputs alike); role,
    the part it plays in every stage: (model, gate on an input / its own drain / the other output / the bias,
    drain on an output or not). A device with drain and source on one net carries none (dummies)."""
    stages = stage_nodes()
    _, body = subckt_body(bench, "ring_core")
    lines = [f for f in (line.split(";")[0].split() for line in body) if f and f[0][0] == "x"]
    devices = []
    if any(f[-1] == "ring_stage" for f in lines):   # the schematic: four ring_stage instances
        ports, devs = subckt_devices(bench, "ring_stage")
        for st, nodes in stages.items():
            where = dict(zip(ports, ["vdd", "vss", "vtb", "vtc", "slp", *nodes]))
            for d, term, model in devs:
                devices.append((f"onoise.m.xtop.xring.{st}.{d}", [where.get(t, f"{st}_{t}") for t in term], model))
    else:                                             # a flat extraction
        devices = [(f"onoise.m.xtop.xring.{f[0]}", f[1:5], f[5]) for f in lines if len(f) > 5 and "fet" in f[5]]
    out_of = {nd: st for st, nodes in stages.items() for nd in nodes[2:]}
    out = []
    for prefix, (d, g, s, _), model in devices:
        if d == s:
            continue
        st = out_of.get(d) or out_of.get(s) or next((x for x in stages for t in (d, s) if t.startswith(x + "_")), None)
        if st is None:
            raise SimError(f"ring_core: {prefix} ({d} {g} {s}) touches no stage's output or inner net")
        inp, inn, outp, outn = stages[st]
        drain = d if d in (outp, outn) else s if s in (outp, outn) else None
        sign = {outp: -1.0 if drain == outn else 1.0, outn: -1.0 if drain == outp else 1.0}
        gate = "in" if g in (inp, inn) else "own" if g == drain else "cross" if g in (outp, outn) else "bias:" + g
        out.append((prefix, model, (model, gate, "out" if drain else "tail"), sign))
    if not out:
        raise SimError("ring_core: no MOSFET found")
    return out


def noise_deck(bench, state, n, ring):
    """Frozen points: plarx_ring's eight ring nodes forced to the unkicked ring's voltages at each point; the
    short-circuit noise current of each node (its forcing source, read through a noiseless CCVS), and the noise
    of the tail gates: vtb, vtc and the bias node, vtc + (df/dvtb / df/dvtc) vtb through noiseless VCVS, whose noise
    times df/dvtc is the ring's frequency noise from both paths with their correlation (bias_gen feeds both). The
    pump has its own deck (pump_deck): beside it this deck's operating points took gmin stepping,
    and the run two and a half times as long (tt, N = 12, the deck of commit e324218 by hand, 2026-12-22)."""
    body = ring_instance("top")
    body += "".join(f"vf{k} xtop.{nd} 0 dc 0 {'ac 1' if k == 0 else ''}\nh{k} o{k} 0 vf{k} 1\n"
                    for k, nd in enumerate(RING_NODES))
    body += "vin din 0 dc 0 ac 1\nrin din 0 1k   ; the noise analyses' nominal input\n"
    body += (f"ebb bb 0 xtop.vtb 0 {ring['df_dv']['vtb'] / ring['df_dv']['vtc']:.6g}   ; the band gate, weighted\n"
             "ebs bias bb xtop.vtc 0 1   ; plus the control gate: the bias node\n")
    devs = ring_devices(bench)
    names = [f"{prefix}.m{model}" for prefix, model, _, _ in devs]
    control = ["set wr_singlescale", "option numdgt=8"]
    for j, st in enumerate(ring["states"]):
        control += [f"alter vf{k} dc={st[nd]:.6f}" for k, nd in enumerate(RING_NODES)]
        for k in range(8):
            control += [f"noise v(o{k}) vin dec 1 1e4 1e8 1", "setplot noise1",
                        f"wrdata nz{n}_{j}_{k}.dat onoise_spectrum " + " ".join(names), "destroy all"]
        if j == 0:
            for node, raw in (("xtop.vtb", "vtb"), ("xtop.vtc", "vtc"), ("bias", "bias")):
                control += [f"noise v({node}) vin dec 5 1e3 1e8 1", "setplot noise1", "set filetype=ascii",
                            f"write {raw}{n}.raw", "destroy all"]
            control += ["ac lin 1 1e9 1e9", "let cnode = abs(imag(i(vf0))) / (2 * pi * 1e9)", echo("cnode"),
                        "destroy all"]
    control.append('echo "@@ noise_done = 1"')
    deck = bench.deck(f"ring and bias noise at frozen points, N = {n}", sources(bench, state, n),
                      "\n".join(control), top=False, body=body)
    return deck.replace("method=trap klu", "method=trap sparse"), devs, names   # KLU breaks .noise


def pump_deck(bench, state, n):
    """The pump (bias_gen and cp, both banks on at the chosen trim) into vctrl held at the lock voltage: the
    noise of its output current (through a noiseless CCVS)."""
    v = bench.vdd
    body = ("vin din 0 dc 0 ac 1\nrin din 0 1k   ; the noise analysis' nominal input\n"
            "xbp vdd 0 vdd pring ibcp pbuf bias_gen\nrpr pring 0 1\n"
            "xcp vdd 0 vdd ibcp vdd 0 vdd 0 ct4 ct3 ct2 ct1 ct0 cpo cp   ; up and dn both on\n"
            f"vfcp cpo 0 dc {state['vctrl']:.6f}\nhcp ocp 0 vfcp 1\n")
    body += "".join(f"vct{i} ct{i} 0 dc {v * ((state['trim'] >> i) & 1)}\n" for i in range(5))
    control = ["set wr_singlescale", "option numdgt=8", "noise v(ocp) vin dec 5 1e3 1e8 1", "setplot noise1",
               f"wrdata cp{n}.dat onoise_spectrum", "destroy all", 'echo "@@ pump_done = 1"']
    deck = bench.deck(f"pump noise, N = {n}", "", "\n".join(control), top=False, body=body)
    return deck.replace("method=trap klu", "method=trap sparse")   # KLU breaks .noise


def pump_noise(bench, state, n):
    """The pump's output current noise into vctrl (A^2/Hz) while on, times its duty T_ON F_REF: (f, S_i)."""
    stale(bench.folder, [f"cp{n}.dat"])
    run(pump_deck(bench, state, n), bench.folder, f"pump_n{n}", ["pump_done"])
    fp, cp = columns(bench.folder / f"cp{n}.dat", 1)
    return fp, cp[:, 0] ** 2 * T_ON * F_REF


def columns(path, count):
    """wrdata of noise vectors with wr_singlescale: frequency, then `count` values a row."""
    try:
        x = np.atleast_2d(np.loadtxt(path))
    except ValueError as error:
        raise SimError(f"{path}: {error}") from None
    if x.shape[1] != 1 + count or not np.all(np.isfinite(x)):
        raise SimError(f"{path}: {x.shape[1] - 1} noise vectors, expected {count}")
    return x[:, 0], x[:, 1:]


def read_raw(path):
    """(names, rows) of an ascii raw file of a noise analysis; rows[:, 0] is the frequency."""
    lines = Path(path).read_text().splitlines()
    nv = int(next(l for l in lines if l.startswith("No. Variables")).split(":")[1])
    iv, ival = lines.index("Variables:"), lines.index("Values:")
    names = [lines[iv + 1 + k].split()[1] for k in range(nv)]
    tok = " ".join(lines[ival + 1:]).split()
    return names, np.array([[float(v) for v in tok[k + 1:k + 1 + nv]] for k in range(0, len(tok), nv + 1)])


def device_totals(names):
    """Indices of the devices' output noise totals: every onoise vector that is no other's partial source
    ('NAME.id', 'NAME_thermal')."""
    known = set(names)
    return [k for k, x in enumerate(names) if x.startswith("onoise") and x != "onoise_spectrum"
            and x.rsplit(".", 1)[0] not in known and x.rsplit("_", 1)[0] not in known]


def raw_by_prefix(path, prefixes):
    """Output noise (V^2/Hz) from an ascii raw file of a noise analysis: the total, and the sum over the
    devices under each instance prefix (a device's total, not its partial sources)."""
    names, rows = read_raw(path)
    totals = device_totals(names)
    split = {p: sum((rows[:, k] ** 2 for k in totals if f".{p}." in names[k]), np.zeros(len(rows))) for p in prefixes}
    at = int(np.argmin(np.abs(np.log(rows[:, 0] / 1e6))))
    split["top_1mhz"] = [(names[k], float(rows[at, k] ** 2)) for k in sorted(totals, key=lambda k: -rows[at, k])[:8]]
    return rows[:, 0], rows[:, names.index("onoise_spectrum")] ** 2, split


def ring_noise(bench, state, n, ring):
    """The free ring's phase-rate noise w (white) and fl (flicker) from the frozen points, and the bias
    spectrum, in one ngspice run.

    Each ring_core device d reaches only its own stage's two nodes k; at point x its phase-rate transfer is
    h_d(x) = sum_k Gamma_k(x) s_dk |i_dk(x)|, |i_dk| its share of node k's current noise (ngspice's per-device
    output), s_dk = -1 into the node across from its drain, else +1 (the tail's noise enters both nodes alike).
    Gamma_k is p0's, shifted by the node's eighth of the cycle. The ring repeats every eighth of the cycle with
    its stages rotated (the last one crossed), so POINTS points in [0, 1/8) stand for the whole cycle:
    w = sum_d mean h_d^2 (white: the cyclostationary average); for flicker each device's h is averaged over the
    cycle first (its noise is slow), which over the rotation is the mean over the devices of one part (M1 and
    M2 of every stage, ...): fl = sum_part count (mean h)^2. The bias devices (bias_gen, ring_bias) are left
    out here: they reach the ring through its tail gates, counted by df/dv."""
    deck, devs, names = noise_deck(bench, state, n, ring)
    stale(bench.folder, [f"nz{n}_*.dat"] + [f"{raw}{n}.raw" for raw in ("vtb", "vtc", "bias")])
    values = run(deck, bench.folder, f"noise_n{n}", ["noise_done", "cnode"])
    return dict(ring_noise_read(bench, n, ring, devs, names), c_node=values["cnode"])


def ring_noise_read(bench, n, ring, devs, names):
    """ring_noise()'s figures from its run's files: w, fl, their shares by part (role: model, gate, drain) in
    percent (w_part, fl_part), and the bias spectrum."""
    shift = {nd: int(nd[1]) / 8 + (0.5 if nd[0] == "n" else 0) for nd in RING_NODES}
    k_of = {nd: k for k, nd in enumerate(RING_NODES)}
    # per device: its sign into each of its stage's nodes (opposite into the node across from its drain)
    per_dev = [(prefix, role, sign) for prefix, _, role, sign in devs]
    h_w = np.zeros((len(per_dev), POINTS))
    h_f = np.zeros((len(per_dev), POINTS))
    for j in range(POINTS):
        xj = j / (8 * POINTS)
        gam = {nd: float(nm.periodic(ring["x"], ring["sens"], xj - shift[nd])) for nd in RING_NODES}
        mags = {}
        for nd in RING_NODES:
            f, m = columns(bench.folder / f"nz{n}_{j}_{k_of[nd]}.dat", len(names) + 1)
            a = np.maximum(0.0, (m[0, 1:] ** 2 - m[-1, 1:] ** 2) / (1 / f[0] - 1 / f[-1]))   # A^2 (flicker, x 1/f)
            mags[nd] = (np.sqrt(np.maximum(m[-1, 1:] ** 2 - a / f[-1], 0)), np.sqrt(a))
        for i, (name, _, sign) in enumerate(per_dev):
            col = names.index(next(x for x in names if x.startswith(name + ".")))
            for nd, sg in sign.items():
                h_w[i, j] += gam[nd] * sg * mags[nd][0][col]
                h_f[i, j] += gam[nd] * sg * mags[nd][1][col]
    w_dev = np.mean(h_w ** 2, axis=1)
    w = float(np.sum(w_dev))
    roles, w_role = {}, {}
    for i, (_, role, _) in enumerate(per_dev):
        roles.setdefault(role, []).append(float(np.mean(h_f[i])))
        w_role[role] = w_role.get(role, 0.0) + float(w_dev[i])
    fl_role = {r: len(v) * np.mean(v) ** 2 for r, v in roles.items()}
    fl = float(sum(fl_role.values()))
    fv, s_vt, split = raw_by_prefix(bench.folder / f"bias{n}.raw", ("xtop.xbias", "xtop.xrb"))
    paths = {}
    for g in TAILS:
        fg, sg, _ = raw_by_prefix(bench.folder / f"{g}{n}.raw", ())
        paths[g] = (fg, sg)
    return dict(w=w, fl=fl, paths=paths, w_part={r: 100 * v / w for r, v in w_role.items()},
                fl_part={r: 100 * float(v) / fl for r, v in fl_role.items()}, bias_f=fv, bias_sv=s_vt,
                bias_share=split)


def temperature(bench):
    """The corner's temperature (K): signoff's SIGNOFF_TEMP, else the kit header's .temp."""
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    for path in bench.models:
        m = re.search(r"^\.temp\s+(\S+)", Path(path).read_text(), re.M)
        if m:
            return float(m.group(1)) + 273.15
    raise SimError(f"no .temp in {bench.models}")


def jitter(bench, n, state, filt):
    """Jitter by source at divide ratio n from the loop's chosen state (band, trim, vctrl, icp, k_local, as
    benches/calibrate.py's measure() and model_figures() leave them) and the filter as measured. Five ngspice
    runs: the pump's noise, the ring's period (and df/dvtail), the ISF's two side by side, then the ring's
    noise at the ISF's frozen points. Returns the figures, the spectra (f, {source: S_phi}) and the ISF and
    noise results."""
    pump_f, pump_si = pump_noise(bench, state, n)
    ring = isf(bench, state, n)
    src = dict(ring_noise(bench, state, n, ring), pump_f=pump_f, pump_si=pump_si)
    return figures(bench, n, state, filt, ring, src)


def figures(bench, n, state, filt, ring, src):
    """jitter()'s figures from the ISF run's and the noise run's results. The bias source is the bias node (both
    paths, correlated) through df/dvtc; band and control are each path's gate alone through its own df/dv, as
    columns beside it (not added to the total)."""
    k_c = ring["df_dv"]["vtc"]
    parts = {"band": (ring["df_dv"]["vtb"], *src["paths"]["vtb"]), "control": (k_c, *src["paths"]["vtc"])}
    fig = dict(f0=ring["f0"], n=n, i_cp=state["icp"], k_vco=state["k_local"], filt=filt, t_ref=1 / F_REF, t_d=T_D,
               temp_k=temperature(bench), ring_w=src["w"], ring_fl=src["fl"], df_dv=k_c,
               bias_f=src["bias_f"], bias_sv=src["bias_sv"], pump_f=src["pump_f"], pump_si=src["pump_si"],
               sigma_det=SIGMA_DET, parts=parts)
    f, s, j = nm.jitter_by_source(fig)
    c, kap, corner = nm.ring_constants(src["w"], src["fl"], ring["f0"])
    q_max = src["c_node"] * ring["swing"]
    free = nm.ring_free(np.array([1e6]), src["w"], src["fl"])[0] + \
        nm.bias_free(np.array([1e6]), k_c, nm.loglog(src["bias_f"], src["bias_sv"], [1e6]))[0]
    at_1mhz = {g: float(nm.loglog(*src["paths"][g], [1e6])[0]) for g in TAILS}
    bias_1mhz = float(nm.loglog(src["bias_f"], src["bias_sv"], [1e6])[0])
    tail = [r for r in src["w_part"] if r[2] == "tail" and r[1] in ("bias:vtb", "bias:vtc")]
    out = {f"jitter_{k}_ps": v * 1e12 for k, v in j.items()}
    out.update(f0_mhz=ring["f0"] / 1e6, ring_l1mhz_dbc=10 * math.log10(nm.ring_free([1e6], src["w"], src["fl"])[0] / 2),
               free_l1mhz_dbc=10 * math.log10(free / 2), ring_c_s=c, ring_kappa=kap, ring_corner_khz=corner / 1e3,
               ring_tails_white_pct=sum(src["w_part"][r] for r in tail),
               ring_tails_flicker_pct=sum(src["fl_part"].get(r, 0.0) for r in tail),
               gamma_rms=ring["g_rms_s"] * q_max, gamma_dc=ring["g_dc_s"] * q_max, q_max_fc=q_max * 1e15,
               isf_lin_ratio=ring["lin"], df_dvtb_mhz_per_v=ring["df_dv"]["vtb"] / 1e6,
               df_dvtc_mhz_per_v=k_c / 1e6, vtb_nv_rthz_1mhz=math.sqrt(at_1mhz["vtb"]) * 1e9,
               vtc_nv_rthz_1mhz=math.sqrt(at_1mhz["vtc"]) * 1e9,
               bias_bias_gen_pct=100 * float(np.interp(1e6, src["bias_f"], src["bias_share"]["xtop.xbias"] / src["bias_sv"])),
               bias_nv_rthz_1mhz=math.sqrt(bias_1mhz) * 1e9,
               pump_pa_rthz_1mhz=math.sqrt(float(nm.loglog(src["pump_f"], src["pump_si"], [1e6])[0])) * 1e12)
    return out, (f, s), {**ring, **src}


def write_spectra(path, f, s, label):
    """Phase noise by source, dBc/Hz (L = S_phi / 2), for docs/plots/phase_noise.py."""
    keys = list(s)
    lines = [f"# {label}", "f_hz," + ",".join(f"L_{k}_dbc" for k in keys)]
    for i, x in enumerate(f):
        lines.append(f"{x:.6g}," + ",".join(f"{10 * math.log10(s[k][i] / 2):.3f}" for k in keys))
    Path(path).write_text("\n".join(lines) + "\n")


def jitter_rows(bench, m, ns=N_LOCK):
    """The model bench's jitter: jitter() at each n in ns, two at once, from calibrate.measure()'s m after
    model_figures(m). Prints each n's figures (nN_name = value), jitter_ps and jitter_n (the worst n) and the
    core-minutes of its ngspice runs; writes phase_noise_nN.csv and bias_top_nN.txt in the run folder."""
    def one(n):
        return n, jitter(bench, n, m["chosen"][n], m["filter"])
    core = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(2) as pool:
        results = dict(pool.map(one, ns))
    done = resource.getrusage(resource.RUSAGE_CHILDREN)
    for n, (fig, (f, s), _) in sorted(results.items()):
        print("\n".join(f"n{n}_{k} = {v:.6g}" for k, v in fig.items()))
        folder = bench.folder.resolve()
        folder = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
        write_spectra(bench.folder / f"phase_noise_n{n}.csv", f, s,
                      f"benches/noise.py, corner {bench.corner}, N = {n}, run folder {folder}, "
                      f"{time.strftime('%Y-%m-%d', time.gmtime())}")
        top = results[n][2]["bias_share"]["top_1mhz"]
        (bench.folder / f"bias_top_n{n}.txt").write_text("".join(
            f"{name} {v:.4g} V^2/Hz at 1 MHz\n" for name, v in top))
    worst = max(results, key=lambda n: results[n][0]["jitter_total_ps"])
    print(f"jitter_n = {worst}\njitter_ps = {results[worst][0]['jitter_total_ps']:.4f}")
    print(f"jitter_core_min = {(done.ru_utime + done.ru_stime - core.ru_utime - core.ru_stime) / 60:.2f}")
    return results


def ring_white_share(w, f0, n, state, filt):
    """The frequency-domain estimate's ring share with the free ring's white part alone (fl = 0): the same
    high-pass |1 - H|^2, loop (sampled, with the detector's lag T_ref/2 and T_D) and band as jitter_by_source's
    ring column. Set against the edge model's J_abs it leaves only the transfer and the band between them;
    against the ring column, the ring's flicker."""
    f = nm.grid()
    h = nm.closed_loop_h(state["icp"], state["k_local"], n, filt, f, 1 / F_REF, T_D)
    return nm.rms_jitter(f, np.abs(1 - h) ** 2 * nm.ring_free(f, w, 0.0), f0)


def loop_rows(bench, m, results, n):
    """The locked loop's jitter by its standard-deviation definitions (the top-down PLL method, section 2.1):
    the edge model fitted at this corner for N = n (benches/fit.py: this corner's ring points, filter and pump
    from m, the detector's reset delay and skew and the divider's delay measured here), its ring given the
    free ring's white period jitter J_per = sqrt(c / f) at the locked frequency f = n F_REF ((2.5)), with c the
    ring's own white (1/f^2) phase noise at this corner from jitter()'s figures (ring_c_s: (2.6), (2.7)); run
    LOOP_SETTLE then LOOP_PERIODS reference periods with numpy's generator seeded stats.JITTER_SEED, and J_per,
    J_abs over every ring rising edge ((2.1), (2.2)). The in-lock leakage at vctrl is not measured: i_leak = 0
    (a constant leak only offsets the locked phase). Prints loop_* lines; raises on any failure, printing nothing.

    Against the frequency-domain estimate's ring share (jitter_ring): the model's ring noise is white only,
    the estimate's holds the ring's flicker too, its loop carries the detector's T_ref/2 lag, and it integrates
    10 kHz..25 MHz; ring_white_share() takes the flicker out, so loop_jabs_to_white is the transfer and the band
    alone."""
    from benches import fit

    fig, _, src = results[n]
    state = m["chosen"][n]
    c = fig["ring_c_s"]
    if not (math.isfinite(c) and c > 0):
        raise SimError(f"N = {n}: the ring's c is {c!r}")
    core = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = time.process_time()
    p = fit.loop_params(bench, m, n, detector=fit.detector_timing(bench, state["trim"]),
                        t_div=fit.divider_delay(bench, n), i_leak=0.0)
    j_ring = stats.ring_jitter(c, n * F_REF)
    j_per, j_abs = stats.loop_jitter(p, band=state["band"], trim=state["trim"], n=n, v_lock=state["vctrl"],
                                     j_ring=j_ring, periods=LOOP_PERIODS, settle=LOOP_SETTLE, seed=stats.JITTER_SEED)
    white = ring_white_share(src["w"], fig["f0_mhz"] * 1e6, n, state, m["filter"])
    done = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice_s = done.ru_utime + done.ru_stime - core.ru_utime - core.ru_stime
    ratio = j_abs / (fig["jitter_ring_ps"] * 1e-12)
    to_white = j_abs / white
    print(f"loop_n = {n}\nloop_c_s = {c:.4g}   # the ring's own white phase noise, (2.6) and (2.7)"
          f"\nloop_kappa = {stats.kappa(c):.4g}   # s^0.5, (2.4)"
          f"\nloop_jring_ps = {j_ring * 1e12:.6g}   # the free ring's period jitter given the model, (2.5)"
          f"\nloop_t_reset_ps = {p.t_reset * 1e12:.1f}\nloop_t_skew_ps = {p.t_skew * 1e12:.1f}"
          f"\nloop_t_div_ps = {p.t_div * 1e12:.1f}"
          f"\nloop_jper_ps = {j_per * 1e12:.6g}   # (2.1), every ring rising edge, {LOOP_PERIODS} reference periods"
          f"\nloop_jabs_ps = {j_abs * 1e12:.6g}   # (2.2), the same edges"
          f"\nloop_fd_white_ps = {white * 1e12:.6g}   # the estimate's ring share with the ring's white part alone"
          f"\nloop_jabs_ratio = {ratio:.4f}   # loop_jabs_ps / jitter_ring_ps")
    print(f"loop_jabs_to_white = {to_white:.4f}   # loop_jabs_ps / loop_fd_white_ps")
    print(f"# loop_jabs_ratio: {agreement(ratio, to_white, fig['jitter_ring_ps'] * 1e-12, white)}")
    print(f"loop_cpu_s = {time.process_time() - own + spice_s:.1f}   # the detector and divider runs "
          f"({spice_s:.1f} s of ngspice) and the edge model")
    return dict(c=c, kappa=stats.kappa(c), j_ring=j_ring, j_per=j_per, j_abs=j_abs, white=white, ratio=ratio)


def agreement(ratio, to_white, ring_share, white):
    """Which figure is right where the edge model's J_abs and the estimate's ring share differ by over 20 %:
    the ring's flicker (the estimate's ring share over its white part alone) and the transfer with the band
    (J_abs over the white-only estimate) each take their part."""
    if 0.8 <= ratio <= 1.2:
        return f"within 20 % ({ratio:.3f})"
    flicker = ring_share / white
    parts = [f"they differ by over 20 % ({ratio:.3f}): the ring's flicker makes the estimate's ring share "
             f"{flicker:.3f} times its white part alone, which the model's white period jitter leaves out, so the "
             "estimate's ring share is the right figure for the ring's noise"]
    if not 0.8 <= to_white <= 1.2:
        parts.append(f"and on the white part alone the model's J_abs is {to_white:.3f} of the estimate, whose "
                     "sampled loop (the detector's T_ref/2 lag, over a charge pump's short pulses) peaks more: there the "
                     "edge model's transfer is the right one")
    else:
        parts.append(f"; on the white part alone they agree ({to_white:.3f}): the two transfers and bands match")
    return " ".join(parts)


def main():
    from benches.calibrate import measure, model_figures
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="run folder (default build/run/noise/CORNER)")
    args = parser.parse_args()
    bench = Bench(args.corner, (), args.folder or ROOT / "build" / "run" / "noise" / args.corner)
    try:
        m = measure(bench, N_LOCK)
        model_figures(m)
        t0 = time.time()
        jitter_rows(bench, m)
        print(f"noise_wall_s = {time.time() - t0:.1f}")
    except (SimError, ValueError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
