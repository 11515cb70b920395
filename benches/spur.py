#!/usr/bin/env python3
"""Spur bench (row reference_spur): the reference spur of the locked detector, pump and filter, with the ring's
gain measured in the same bench run, on the drawn ring_core and ring_bias extracted.

    python3 benches/spur.py                  under signoff (SIGNOFF_* set)
    python3 benches/spur.py --corner tt      by hand: build/kit/tt.spice, build/netlist/ and build/extracted/merged/

Two ngspice runs, in this order:
1. plarx_ring (DR-5), vctrl forced: the logic's search for N = 16 (800 MHz): DR-1 at vctrl 0.85 V with its last
   compare of the band found and the next one up (fb counts over 64 reference cycles), then DR-12's in-band test
   at the guard levels (counts over 1024 cycles) and its one move to a neighbour; DR-3's gain counts at 0.55 and
   1.15 V and the trim they give; vctrl for 800 MHz by two secant steps; K_vco = (f(v + 25 mV) - f(v - 25 mV)) /
   50 mV at that vctrl v.
2. bias_gen, pfd, cp at that trim, lpf, vctrl_set (off: a load) and ring_bias at that band (vctrl's load), vctrl
   and C2 started at v; ref and fb at 50 MHz, each through a kit inverter. fb's lateness follows C2's node
   (C2 holds 98 % of the filter's capacitance, so its node reads the net charge, not its sharing with C1)
   through a slow outer loop, D0 - GAIN (v(C2) - v): it settles where the net charge per reference cycle is
   zero. After SKIP reference cycles, V1 is the amplitude of vctrl's 50 MHz component over the next CYCLES,
   the line through the window's ends (drift) taken out; fb's lateness must hold within SETTLED there.

    spur_dbc = 20 log10(K_vco V1 / (2 f_ref))     (narrow-band FM: beta = K_vco V1 / f_ref, a sideband beta / 2)
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.bench import F_REF, TRIM_K, V_SEL, W_GAIN, W_SEARCH, Bench, bits, logic  # noqa: E402
from benches.calibrate import count  # noqa: E402
from benches.edges import WrdataError, read_wrdata  # noqa: E402
from benches.ngspice import SimError, echo, run  # noqa: E402
from benches.ring import KICK, RING, MeasureError, band_lines, probe_lines  # noqa: E402

N = 16
F_TARGET = N * F_REF
V_MID, V_GAIN = V_SEL[2], (V_SEL[1], V_SEL[3])
DV = 25e-3                    # K_vco's half step
T_PROBE = 14e-9               # a ring transient: three periods after three (ff_cold's third is 1 % short), to 520 MHz
STEP_RING = 40e-12            # trap's largest step in the search transients
STEP_FINE = 20e-12            # and in those that give the trim, the lock vctrl and K_vco: 40 ps put K 4 % off
T_REF = 1 / F_REF
T0 = 5e-9                     # first reference edge
EDGE = 50e-12
SKIP, CYCLES = 13, 4          # reference cycles before the window (the outer loop settles in about 8),
                              # cycles in it
T_A = T0 + SKIP * T_REF - 2e-9          # window start: 2 ns before a reference edge
T_B = T_A + CYCLES * T_REF
T_STOP = T_B + 0.1e-9
SETTLED = 0.3e-12             # largest change of fb's lateness across the window (at 1 ps tt's V1 read 5 % low)
D0 = 80e-12                   # fb's lateness with C2 at vlock: near where the loop settles (77..101 ps, five corners)
GAIN = 150e-12 / 1e-3         # outer loop: 150 ps of lateness a mV on C2 (100 left sf_cold 3 ps short in 13 cycles)
SHARP = 130                   # fb's edges: tanh(130 sin) turns in about 50 ps
STEP = 50e-12                 # trap's largest step in the pump runs: at 25 ps V1 moves 0.9 % (tt)
RELTOL = 1e-5                 # V1 is tens of uV on 0.85 V: at 1e-3 it read 78, 65, 56 uV at 50, 25, 12.5 ps (tt)

# a kit inverter: the clocks' real edges and source impedance
DRIVER = """.subckt clk_drv vdd vss in out
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 2:1 for equal edges
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends"""


def fundamental(t, v, f, t_a, t_b):
    """Amplitude of v's component at f over [t_a, t_b] (a whole number of periods), after taking out the line
    through v(t_a) and v(t_b): |2 / (t_b - t_a) integral v(t) exp(-j 2 pi f t) dt|, v linear between samples."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 2 or t[0] > t_a or t[-1] < t_b:
        raise MeasureError(f"the samples ({t[0] if t.size else 'none'}..{t[-1] if t.size else ''} s) do not "
                           f"cover the window {t_a:g}..{t_b:g} s")
    cycles = (t_b - t_a) * f
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"the window holds {cycles:g} periods, not a whole number")
    inside = (t > t_a) & (t < t_b)
    tw = np.concatenate([[t_a], t[inside], [t_b]])
    vw = np.interp(tw, t, v)
    vw = vw - (vw[0] + (vw[-1] - vw[0]) * (tw - t_a) / (t_b - t_a))
    # exact integral of a piecewise-linear v against exp(-j w t), segment by segment
    w = 2 * np.pi * f
    t0, t1, v0, v1 = tw[:-1], tw[1:], vw[:-1], vw[1:]
    h = t1 - t0
    keep = h > 0
    t0, t1, v0, v1, h = t0[keep], t1[keep], v0[keep], v1[keep], h[keep]
    e0, e1 = np.exp(-1j * w * t0), np.exp(-1j * w * t1)
    slope = (v1 - v0) / h
    integral = (v0 * e0 - v1 * e1) / (1j * w) + slope * (e1 - e0) / (w * w)
    return float(abs(2 * integral.sum() / (t_b - t_a)))


def spur_dbc(k_vco, v1, f_ref=F_REF):
    if k_vco <= 0 or v1 <= 0:
        raise MeasureError(f"K_vco {k_vco:g} Hz/V and V1 {v1:g} V must be positive")
    return 20 * math.log10(k_vco * v1 / (2 * f_ref))


def trim_code(f_lo, f_hi, n=N):
    """DR-3: counts over W_GAIN reference cycles at the two gain levels, their difference dc, and
    trim = clip(floor(TRIM_K / dc + 1/2), 1, 31), as the logic rounds."""
    dc = count(f_hi, n, W_GAIN) - count(f_lo, n, W_GAIN)
    if dc <= 0:
        raise MeasureError(f"gain counts do not rise with vctrl ({f_lo:g}, {f_hi:g} Hz): the logic raises err")
    return int(min(31, max(1, math.floor(TRIM_K / dc + 0.5))))


def ring_deck(bench):
    vdd = bench.vdd
    sources = logic({"en_bias": 1, "en_ring": 1}, vdd) + f"\nvctl vctrl 0 dc {V_MID}\n{KICK}"

    def probe(f_name, step=STEP_RING):
        return probe_lines(vdd, f_name, T_PROBE, step, 4, 7)

    def fine(f_name):
        return probe(f_name, STEP_FINE)

    def counted(f, window=W_SEARCH):   # fb counted over `window` reference cycles
        return f"floor({window} * {f} / {F_TARGET:g})"

    def guards():   # DR-12: in band when the counts at the guard levels hold W_GAIN between them
        return [f"alter vctl dc={V_SEL[0]}", *probe("g_lo"), f"alter vctl dc={V_SEL[4]}", *probe("g_hi"),
                "let inband = 0", f"if {counted('g_lo', W_GAIN)} <= {W_GAIN}",
                f"if {counted('g_hi', W_GAIN)} >= {W_GAIN}", "let inband = 1", "end", "end"]

    made = "band bit trial bv fp fmid fnext g_lo g_hi inband f_lo f_hi v1 f1 v2 f2 vlock vm f_m f_p".split()
    # only ph0 is kept: its crossings are all the probes read (the bench's time did not move with it: 64 s of CPU
    # either way, signoff sim at tt, 2026-12-22)
    lines = ["save v(ph0)", "set wr_singlescale", *(f"let {v} = 0" for v in made), "let bit = 16",
             f"alter vctl dc={V_MID}",
             "while bit > 0.5", "let trial = band + bit", *band_lines(vdd, "trial"), *probe("fp"),
             f"if {counted('fp')} < {W_SEARCH}", "let band = trial", "end", "let bit = bit / 2", "end",
             *band_lines(vdd, "band"), *probe("fmid"),
             # the next band up when its count is nearer the target's
             "if band < 31", "let trial = band + 1", *band_lines(vdd, "trial"), *probe("fnext"),
             f"if abs({counted('fnext')} - {W_SEARCH}) < abs({counted('fmid')} - {W_SEARCH})", "let band = trial",
             "let fmid = fnext", "end", "end", *band_lines(vdd, "band"),
             # DR-12: else the neighbour the counts point to, once
             *guards(), "if inband = 0",
             f"if {counted('g_hi', W_GAIN)} < {W_GAIN}", "if band < 31", "let band = band + 1", "end", "end",
             f"if {counted('g_lo', W_GAIN)} > {W_GAIN}", "if band > 0", "let band = band - 1", "end", "end",
             *band_lines(vdd, "band"), *guards(), "end",
             f"alter vctl dc={V_GAIN[0]}", *fine("f_lo"), f"alter vctl dc={V_GAIN[1]}", *fine("f_hi"),
             # two secant steps to the target
             f"let v1 = {V_GAIN[0]} + ({F_TARGET:g} - f_lo) * {V_GAIN[1] - V_GAIN[0]:g} / (f_hi - f_lo)",
             "alter vctl dc = $&v1", *fine("f1"),
             f"let v2 = v1 + ({F_TARGET:g} - f1) * {V_GAIN[1] - V_GAIN[0]:g} / (f_hi - f_lo)",
             "alter vctl dc = $&v2", *fine("f2"),
             f"let vlock = v2 + ({F_TARGET:g} - f2) * (v2 - v1) / (f2 - f1)",
             f"let vm = vlock - {DV}", "alter vctl dc = $&vm", *fine("f_m"),
             f"let vm = vlock + {DV}", "alter vctl dc = $&vm", *fine("f_p"),
             echo("band", "inband", "f_lo", "f_hi", "vlock", "f_m", "f_p")]
    return bench.deck("spur bench, ring: band, trim and K_vco at 800 MHz", sources, "\n".join(lines),
                      top=False, body=RING)


def clock(name, t_first, vdd):
    """A 50 MHz clock's pulse, inverted for the kit inverter: the driven clock rises at about t_first."""
    return f"pulse({vdd} 0 {t_first:.6g} {EDGE:g} {EDGE:g} {T_REF / 2 - EDGE:.6g} {T_REF:.6g})"


def pump_deck(bench, band, trim, vlock, t_stop):
    """The locked pump: fb's lateness d = D0 - G (v(C2) - vlock), a slow outer loop (time constant about
    C_tot T_ref / (I_cp G)) that settles where the net charge per reference cycle is zero."""
    vdd = bench.vdd
    src = [f"v{p} {p} 0 dc {vdd * bit}" for p, bit in {**bits("b", band), **bits("t", trim)}.items()]
    lag = f"({D0:g} - {GAIN:g} * (v(xlpf.nr2) - {vlock:.6g}))"
    body = "\n".join([
        DRIVER,
        f"vrefin refin 0 pulse({vdd} 0 {T0:.6g} {EDGE:g} {EDGE:g} {T_REF / 2 - EDGE:.6g} {T_REF:.6g})",
        # fb's input falls (fb rises) where the phase f_ref (t - T0 - d) crosses a whole number; edges about 50 ps
        f"bfbin fbin 0 v = {vdd / 2} * (1 - tanh({SHARP:g} * sin(2 * pi * {F_REF:g} * (time - {T0:g} - {lag}))))",
        "bdelay lag 0 v = " + lag + "   ; fb's lateness, for the record",
        "xdr vdd 0 refin ref clk_drv", "xdf vdd 0 fbin fb clk_drv",
        "xbias vdd 0 vdd ib_ring ib_cp ib_buf bias_gen   ; ib_buf spare, open, as in plarx_ring",
        "xrb vdd 0 vdd vctrl b4 b3 b2 b1 b0 ib_ring 0 vtb vtc slp ring_bias   ; vctrl's load, at the band (bypass open, as in lock)",
        "xpfd vdd 0 0 ref fb up upb dn dnb pfd",
        "xcp vdd 0 vdd ib_cp up upb dn dnb t4 t3 t2 t1 t0 vctrl cp",
        "xvs vdd 0 0 0 0 0 vctrl vctrl_set   ; off: a load",
        "xlpf vctrl 0 lpf",
        f".ic v(vctrl)={vlock:.6g} v(xlpf.nr2)={vlock:.6g}",
        f".options reltol={RELTOL:g}"])
    lines = ["save v(vctrl) v(xlpf.nr2) v(lag)", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"tran {STEP:.3g} {t_stop:.6g} 0 {STEP:.3g}", "wrdata pump.dat v(vctrl) v(xlpf.nr2) v(lag)",
             'echo "@@ done = 1"']
    return bench.deck(f"spur bench, pump: band {band}, trim {trim}, vctrl {vlock:.4f} V", "\n".join(src),
                      "\n".join(lines), top=False, body=body)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", help="by hand only; under signoff the corner is signoff's")
    args = ap.parse_args()
    bench = Bench(args.corner, folder=ROOT / "build" / "run" / "benches" / "spur" / args.corner)
    try:
        r = run(ring_deck(bench), bench.folder, "ring", ["band", "inband", "f_lo", "f_hi", "vlock", "f_m", "f_p"])
        band = int(round(r["band"]))
        if r["inband"] != 1:
            raise MeasureError(f"800 MHz lies outside band {band}'s guard levels and its neighbour's: err")
        trim = trim_code(r["f_lo"], r["f_hi"])
        k_vco = (r["f_p"] - r["f_m"]) / (2 * DV)
        if not V_SEL[0] <= r["vlock"] <= V_SEL[4] or k_vco <= 0:
            raise MeasureError(f"band {band} puts 800 MHz at vctrl {r['vlock']:.3f} V with K_vco {k_vco:g} Hz/V")
        run(pump_deck(bench, band, trim, r["vlock"], T_STOP), bench.folder, "pump", ["done"])
        d = read_wrdata(bench.folder / "pump.dat", ["v(vctrl)", "v(xlpf.nr2)", "v(lag)"])
        lag_a, lag_b = np.interp([T_A, T_B], d["time"], d["v(lag)"])
        if abs(lag_b - lag_a) > SETTLED:
            raise MeasureError(f"fb's lateness still moves {abs(lag_b - lag_a) * 1e12:.2f} ps across the window: "
                               "the pump has not settled")
        c2_a, c2_b = np.interp([T_A, T_B], d["time"], d["v(xlpf.nr2)"])
        v1 = fundamental(d["time"], d["v(vctrl)"], F_REF, T_A, T_B)
        spur = spur_dbc(k_vco, v1)
    except (SimError, MeasureError, WrdataError, OSError) as e:
        sys.exit(f"spur.py: {e}")
    print(f"spur_dbc = {spur:.2f}\nv1_uv = {v1 * 1e6:.3f}\nkvco_mhz_per_v = {k_vco / 1e6:.2f}\n"
          f"offset_ps = {(lag_a + lag_b) / 2 * 1e12:.3f}\nc2_drift_uv = {(c2_b - c2_a) * 1e6:.3f}\n"
          f"band = {band}\ntrim = {trim}\nvctrl_v = {r['vlock']:.4f}\nf_lock_mhz = {(r['f_m'] + r['f_p']) / 2e6:.2f}")


if __name__ == "__main__":
    main()
