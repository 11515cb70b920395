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
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import edges  # noqa: E402
from benches.ngspice import SimError, echo, run  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model.filter import Filter  # noqa: E402

# The architecture's numbers (Loop and Logic sections).
F_REF = 50e6
N_LOCK = (16, 12)             # the lock row: the worse of N = 16 and N = 12
N_ALL = (12, 13, 14, 15, 16)  # the model's rows: over N = 12..16
W_SEARCH, W_GAIN = 64, 1024   # reference cycles in the search and gain windows (DR-1, DR-3)
V_SEL = {0: 0.35, 1: 0.55, 2: 0.85, 3: 1.15, 4: 1.35}   # vctrl_set's nominal levels, by sel
I_UNIT = 6.5e-6               # pump trim unit (DR-3)
TRIM_K = 100e-6 / I_UNIT * 250e6 / 14   # trim = round(TRIM_K N / K_vco): 100 uA (N/14)(250 MHz/V / K_vco)
LOCK_TOL = 20e-12             # the lock row: within 20 ps of the final phase
T_RAMP = 50e-9                # supply ramp at power-up
T_REL = 1.0e-6                # the sequencer's bias-settle wait: forced vctrl ends, divider and detector released
                              # (bias_gen within 1 % in 0.29..0.48 us, cp from a cold bias in 0.27..0.37 us more)
T_LOCK_RUN = 2.5e-6           # time after release in which the lock must come and hold (ss_hot, N = 12, with 2 us:
                              # the phase entered its band 1.9 us after release, too late to be seen holding)
STEP = 0.5e-9                 # reference phase step for the model-transistor comparison
T_D = 1e-9                    # estimated reset and divider delay in the sampled margin (DR-4: 1..2 deg at 2.5 MHz)
T_STEP_RUN = 0.6e-6           # run after the step: 30 reference periods, about 1.6 of the loop zero's R2 C2
N_STEP = 12                   # the step rides on the N = 12 run: the N = 16 run is the slower one at sf_cold
T_MAX = 25e-12                # trap's largest step: 50 a cycle at 800 MHz (the house's rule for frequency), and a
                              # divisor of the reference's corners (50 ps edges on a 10 ns grid): 33.3 ps at N = 12
                              # ended in "timestep too small" at a reference corner (docs/failures/loop-timestep-off-reference-grid.md)
BEHAVIOURAL = ("bias_gen", "ring", "phase_buf", "div", "pfd", "cp", "vctrl_set", "lpf")
PORTS = ("ref en_bias en_ring en_cp pfd_rst div_rst_n vset_en vset2 vset1 vset0 b4 b3 b2 b1 b0 "
         "t4 t3 t2 t1 t0 s2 s1 s0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb vctrl").split()


class Bench:
    """One corner's run: where the models and cells come from, and the run folder."""

    def __init__(self, corner, behavioural=(), folder=None):
        if os.environ.get("SIGNOFF_HEADER"):
            if behavioural:
                sys.exit("loop.py: --behavioural is for runs by hand; signoff simulates the transistors")
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.models = [os.environ["SIGNOFF_HEADER"]]
            self.cells = [os.environ["SIGNOFF_NETLIST"]]
        else:
            self.corner = corner
            kit = ROOT / "build" / "kit" / f"{corner}.spice"
            if not kit.exists():
                sys.exit(f"loop.py: {kit} is missing: run `make kit netlist` first")
            self.vdd = float(next(line.split("=")[1] for line in kit.read_text().splitlines()
                                  if line.startswith(".param vdd=")))
            self.folder = Path(folder) if folder else ROOT / "build" / "run" / "loop" / corner
            self.models = [str(kit)]
            self.cells = []
            for cell in ("bias_gen", "ring_bias", "ring_stage", "phase_buf", "div", "pfd", "cp", "vctrl_set", "lpf"):
                block = "ring" if cell in ("ring_bias", "ring_stage") else cell
                if block in behavioural:
                    continue
                path = ROOT / "build" / "netlist" / f"{cell}.spice"
                if not path.exists():
                    sys.exit(f"loop.py: {path} is missing: run `make netlist` first")
                self.cells.append(str(path))
            for block in behavioural:
                names = ("ring_bias", "ring_core") if block == "ring" else (block,)
                self.cells += [str(ROOT / "benches" / "behavioural" / f"{name}.spice") for name in names]
        self.behavioural = tuple(behavioural)
        self.folder.mkdir(parents=True, exist_ok=True)

    def includes(self):
        """Models, cells and the SPICE levels above them, in the order ngspice needs."""
        files = list(self.models) + list(self.cells)
        if "ring" not in self.behavioural:
            files.append(str(ROOT / "spice" / "ring_core.spice"))
        phases = ROOT / "spice" / "phases.spice"
        if not phases.exists() and not os.environ.get("SIGNOFF_HEADER"):
            phases = ROOT / "benches" / "behavioural" / "phases.spice"   # by hand, until the ring's level exists
        files += [str(phases), str(ROOT / "spice" / "plarx_ring.spice"), str(ROOT / "spice" / "plarx_top.spice")]
        return "\n".join(f'.include "{f}"' for f in files)

    def deck(self, title, sources, control, top=True, body=""):
        """A plain deck: title, includes, supply, control sources, the PLL (or only `body`), control.
        The supply is a steady {vdd} unless the sources give their own `vdd` line (the loop's ramp)."""
        if not any(line.startswith("vdd ") for line in sources.splitlines()):
            sources = "vdd vdd 0 dc {vdd}\n" + sources
        dut = ("xtop vdd 0 " + " ".join(PORTS) + " plarx_top\n") if top else ""
        if top and "ring" in self.behavioural:
            dut += ".ic v(xtop.xr.xring.phi)=0\n"   # the behavioural ring's phase integrator starts at 0 cycles
        return (f"* {title} ({self.corner})\n{self.includes()}\n.param vdd={self.vdd}\n"
                f".options method=trap klu\n{sources}\n{dut}{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")


def logic(values, vdd):
    """Static sources for the logic's outputs: {port: 0/1}; ports not given are 0."""
    return "\n".join(f"v{p} {p} 0 dc {vdd if values.get(p, 0) else 0}" for p in PORTS[1:23])


def bits(prefix, code, width=5):
    return {f"{prefix}{i}": (code >> i) & 1 for i in range(width)}


# ---------------------------------------------------------------------------------------------
# Block measurements at the corner, through the whole PLL deck (every load in place: DR-5)

def ring_frequencies(bench, points, tag):
    """f_ring(band, vctrl) for each (band, vctrl) point: plarx_ring (bias_gen, ring_bias, ring_core, the nine
    loaded buffers and the divider, as the PLL holds them: DR-5) with vctrl forced and the divider held in
    reset; the period of phase 0 over eight cycles after 10 ns. One ngspice run steps through all points."""
    ring = ("xtop vdd 0 en_bias en_ring vctrl b4 b3 b2 b1 b0 div_rst_n s2 s1 s0 "
            "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb ib_cp plarx_ring\nrcp ib_cp 0 60k   ; stands for the pump's bias diode\n")
    if "ring" in bench.behavioural:
        ring += ".ic v(xtop.xring.phi)=0\n"
    sources = logic({"en_bias": 1, "en_ring": 1}, bench.vdd) + "\nvctl vctrl 0 dc 0.85"
    # 0.3 ns of 200 uA into ring node p0 breaks the ring's symmetric DC point (ngspice reaches a node inside
    # a subcircuit by its flattened name)
    sources += "\nikick xtop.p0 0 pulse(0 200u 0.1n 0.1n 0.1n 0.3n 1)"
    lines = []
    for k, (band, vc) in enumerate(points):
        for port, bit in bits("b", band).items():
            lines.append(f"alter v{port} dc={bench.vdd * bit}")
        lines += [f"alter vctl dc={vc}", "tran 20p 35n 0 20p",
                  "let ta = -1", "let tb = -1",
                  f"meas tran ta when v(ph0)={bench.vdd / 2} rise=1 td=10n",
                  f"meas tran tb when v(ph0)={bench.vdd / 2} rise=9 td=10n",
                  f"let f{k} = 8/(tb-ta)", echo(f"f{k}"), "destroy all"]
    deck = bench.deck("ring frequency at band and vctrl points", sources, "\n".join(lines), top=False, body=ring)
    values = run(deck, bench.folder, tag, [f"f{k}" for k in range(len(points))])
    out = {}
    for k, point in enumerate(points):
        f = values[f"f{k}"]
        if not 50e6 < f < 10e9:
            raise SimError(f"ring at band {point[0]}, vctrl {point[1]} V: no clean oscillation (f = {f:g})")
        out[point] = f
    return out


def vset_levels(bench):
    """vctrl_set's forced level for each sel, on the loop filter (DC)."""
    body = "xvs vdd 0 en s2 s1 s0 vctrl vctrl_set\nxlpf vctrl 0 lpf\nven en 0 dc {vdd}\n" + \
        "vs2 s2 0 dc 0\nvs1 s1 0 dc 0\nvs0 s0 0 dc 0"
    lines = []
    for sel in V_SEL:
        lines += [f"alter vs{i} dc={bench.vdd * ((sel >> i) & 1)}" for i in range(3)]
        lines += ["op", f"let lv{sel} = v(vctrl)", echo(f"lv{sel}"), "destroy all"]
    deck = bench.deck("vctrl_set levels", "", "\n".join(lines), top=False, body=body)
    values = run(deck, bench.folder, "vset", [f"lv{sel}" for sel in V_SEL])
    return {sel: values[f"lv{sel}"] for sel in V_SEL}


def filter_values(bench):
    """C1, R2, C2 as the loop sees them: the admittance of the vctrl node in the whole PLL deck (pump and
    vctrl_set off, so their output capacitance, and ring_bias's vctrl input, count in C1), at 1 kHz, 1 MHz and
    10 MHz (a decade apart; the loop's bandwidth is 2.5 MHz), fitted to G + j w C1 + j w C2 / (1 + j w R2 C2)."""
    sources = logic({"en_bias": 1, "en_ring": 1, "pfd_rst": 1, "b4": 1}, bench.vdd) + \
        "\nvref ref 0 dc 0\nvac vctrl 0 dc 0.85 ac 1"
    control = "ac dec 1 1k 10meg\nlet y = -i(vac)\n" + "\n".join(
        [f"let yr{k} = real(y[{k}])\nlet yi{k} = imag(y[{k}])\n" + echo(f"yr{k}", f"yi{k}") for k in range(5)])
    deck = bench.deck("loop filter admittance in place", sources, control)
    if "ring" in bench.behavioural:   # by hand only: a behavioural integrator has no DC point to linearise about
        deck = bench.deck("loop filter admittance, lpf, cp and vctrl_set", "", control, top=False,
                          body="xlpf vctrl 0 lpf\nxcp vdd 0 0 ib 0 vdd 0 vdd 0 0 0 0 0 vctrl cp\nib vdd ib dc 10u\n"
                               "xvs vdd 0 0 0 0 0 vctrl vctrl_set\nvac vctrl 0 dc 0.85 ac 1")
    v = run(deck, bench.folder, "lpf", [f"y{p}{k}" for k in range(5) for p in "ri"])
    return filter_from_admittance((1e3, 1e4, 1e5, 1e6, 1e7), [complex(v[f"yr{k}"], v[f"yi{k}"]) for k in range(5)])


def filter_from_admittance(freqs, ys):
    """C1, R2, C2 from Y = G + j w C1 + j w C2 / (1 + j w R2 C2) at frequencies from low to high: starting
    from C1 + C2 = Im Y / w at the lowest and R2 = 1 / Re Y at the highest (C2 a short there), then all four by
    least squares; every point must fit within 2 %."""
    from scipy.optimize import least_squares
    w = 2 * np.pi * np.asarray(freqs)
    y = np.asarray(ys)
    c_tot, r2 = y[0].imag / w[0], 1 / y[-1].real
    c1_0 = max(1e-15, y[-1].imag / w[-1])

    def res(x):
        g, c1, r, c2 = x[0] * 1e-9, x[1] * 1e-12, x[2] * 1e3, x[3] * 1e-12
        model = g + 1j * w * c1 + 1j * w * c2 / (1 + 1j * w * r * c2)
        return np.concatenate([((model - y) / np.abs(y)).real, ((model - y) / np.abs(y)).imag])

    fit = least_squares(res, [0, c1_0 * 1e12, r2 / 1e3, max(1e-3, (c_tot - c1_0) * 1e12)])
    c1, r2, c2 = fit.x[1] * 1e-12, fit.x[2] * 1e3, fit.x[3] * 1e-12
    worst = float(np.max(np.abs(fit.fun)))
    if worst > 0.02 or min(c1, r2, c2) <= 0:
        raise SimError(f"loop filter: no C1 || (R2 + C2) fits the vctrl node's admittance (worst {worst:.1%})")
    return c1, r2, c2


def pump_current(bench, code, v_out):
    """I_cp at a trim code with vctrl held at v_out, fed by bias_gen (DR-2): the mean of up and dn."""
    body = ("xbias vdd 0 vdd ib_ring ib_cp ib_buf bias_gen\n"
            "xcp vdd 0 vdd ib_cp up upb dn dnb t4 t3 t2 t1 t0 out cp\nvout out 0 dc {v_out}\n"
            "rring ib_ring 0 1\n" + "\n".join(f"vt{i} t{i} 0 dc {bench.vdd * ((code >> i) & 1)}" for i in range(5))
            + "\nvup up 0 dc 0\nvupb upb 0 dc {vdd}\nvdn dn 0 dc 0\nvdnb dnb 0 dc {vdd}")
    control = "\n".join([
        "alter vup dc={}".format(bench.vdd), "alter vupb dc=0", "op", "let iup = i(vout)", echo("iup"),
        "alter vup dc=0", "alter vupb dc={}".format(bench.vdd), "alter vdn dc={}".format(bench.vdd),
        "alter vdnb dc=0", "op", "let idn = -i(vout)", echo("idn")])
    deck = bench.deck(f"pump current at code {code}", "", control, top=False,
                      body=body.replace("{v_out}", f"{v_out}"))
    v = run(deck, bench.folder, f"pump{code}", ["iup", "idn"])
    return v["iup"], v["idn"]


# ---------------------------------------------------------------------------------------------
# The logic's choices, from counts (the logic counts fb over W reference cycles)

def count(f_ring, n, window):
    """fb cycles counted in `window` reference cycles: the logic's Gray counter reading."""
    return math.floor(window * f_ring / (n * F_REF))


def search(bench, n, levels, cache):
    """DR-1: binary search over band at vctrl mid; fb counted over 64 reference cycles, compared with 64.
    DR-10: err when the target lies outside the chosen band's counts at the compliance ends."""
    def f(band, sel):
        key = (band, levels[sel])
        if key not in cache:
            cache.update(ring_frequencies(bench, [key], f"ring_b{band}_s{sel}"))
        return cache[key]

    band = 0
    for bit in (16, 8, 4, 2, 1):
        if count(f(band | bit, 2), n, W_SEARCH) < W_SEARCH:   # still slow at mid: keep the bit
            band |= bit
    # the binary search ends on the highest band still slow at mid; the next one up may be nearer
    if band < 31 and abs(count(f(band + 1, 2), n, W_SEARCH) - W_SEARCH) < abs(count(f(band, 2), n, W_SEARCH) - W_SEARCH):
        band += 1
    lo, hi = count(f(band, 0), n, W_SEARCH), count(f(band, 4), n, W_SEARCH)
    if not lo <= W_SEARCH <= hi:
        raise SimError(f"N = {n}: target {n * F_REF / 1e6:.0f} MHz outside band {band} "
                       f"(counts {lo}..{hi} at the compliance ends): the logic would raise err")
    return band


def gain_and_trim(bench, n, band, levels, cache):
    """DR-3: counts over 1024 cycles at 0.55 and 1.15 V, K_vco from them, trim = clip(round(k N / K_vco))."""
    for sel in (1, 3):
        key = (band, levels[sel])
        if key not in cache:
            cache.update(ring_frequencies(bench, [key], f"ring_b{band}_s{sel}"))
    c_lo, c_hi = (count(cache[(band, levels[s])], n, W_GAIN) for s in (1, 3))
    k_vco = (c_hi - c_lo) * n * F_REF / W_GAIN / (V_SEL[3] - V_SEL[1])
    if k_vco <= 0:
        raise SimError(f"N = {n}, band {band}: gain counts {c_lo}, {c_hi} do not rise with vctrl")
    return k_vco, int(min(31, max(1, round(TRIM_K * n / k_vco))))


def lock_vctrl(cache, band, levels, target):
    """vctrl at which the band's curve (through the measured levels) meets the target, and the local gain there."""
    v = np.array(sorted(levels[s] for s in (0, 1, 2, 3, 4)))
    f = np.array([cache[(band, x)] for x in v])
    coef = np.polyfit(v, f, 2)
    roots = [r.real for r in np.roots(coef - np.array([0, 0, target])) if abs(r.imag) < 1e-9 and v[0] <= r.real <= v[-1]]
    if not roots:
        raise SimError(f"band {band} does not reach {target / 1e6:.0f} MHz inside the compliance range")
    vc = roots[0]
    return vc, float(np.polyval(np.polyder(coef), vc))


def measure(bench, ns):
    """Every block figure the model and the loop need at this corner, for the divide ratios ns."""
    levels = vset_levels(bench)
    c1, r2, c2 = filter_values(bench)
    cache, chosen = {}, {}
    for n in ns:
        band = search(bench, n, levels, cache)
        missing = [(band, levels[s]) for s in levels if (band, levels[s]) not in cache]
        if missing:
            cache.update(ring_frequencies(bench, missing, f"ring_b{band}_all"))
        k_count, trim = gain_and_trim(bench, n, band, levels, cache)
        vc, k_local = lock_vctrl(cache, band, levels, n * F_REF)
        i_up, i_dn = pump_current(bench, trim, vc)
        chosen[n] = dict(band=band, trim=trim, k_count=k_count, k_local=k_local, vctrl=vc, i_up=i_up, i_dn=i_dn)
    filt = Filter(c1=c1, c2=c2, r2=r2, f_z=1 / (2 * np.pi * r2 * c2), f_p=(c1 + c2) / (2 * np.pi * r2 * c1 * c2))
    return dict(levels=levels, c1=c1, r2=r2, c2=c2, filter=filt, chosen=chosen)


def model_figures(m):
    """Bandwidth and sampled phase margin after trim over N = 12..16, from the measured blocks (DR-4)."""
    bws, pms = [], []
    for n, c in m["chosen"].items():
        icp = 0.5 * (c["i_up"] + c["i_dn"])
        g = loop_model.open_loop(icp, c["k_local"], n, m["filter"])
        bw, pm = loop_model.crossover(g), loop_model.sampled_phase_margin(g, 1 / F_REF, T_D)
        c.update(bw=bw, pm=pm, icp=icp)
        bws.append(bw)
        pms.append(pm)
    return min(bws), max(bws), min(pms)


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
