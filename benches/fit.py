"""The edge model's parameters from block benches at one corner, in the same run: the detector's reset
delay and skew, the divider's delay, the pump's unit currents, the standby leakage at vctrl, and
LoopParams built from them with calibrate.py's ring points, filter values and vctrl_set levels; and the
ring's turn-on for the relock. Nothing is cached.

    python3 benches/fit.py CORNER [N]            by hand: prints the fitted parameters at that corner
    python3 benches/fit.py CORNER [N] --restart  and the ring's turn-on under other kicks, and the relock model's
                                                 first fb edge error and relock at each held phase
    ... --models HEADER                          with another kit header (a mismatch sample's)
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.bench import F_REF, PORTS, bits, logic  # noqa: E402
from benches.calibrate import pump_current  # noqa: E402
from benches.ngspice import SimError, echo, run  # noqa: E402
from model.edge import LoopParams, RingCurves  # noqa: E402

INVERTER = "sky130_fd_sc_hd__inv_2"
T_STEP = 10e-12       # trap's largest step in the timing decks; its error control refines the edges


def kit_inverter():
    """The kit's inverter cell as a subcircuit, read from the kit's standard-cell netlist."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.exists():
        raise SimError(f"{path} is missing: the kit's standard cells drive the benches' clocks")
    m = re.search(rf"^\.subckt {INVERTER} .*?^\.ends", path.read_text(), re.M | re.S)
    if not m:
        raise SimError(f"{path}: no subcircuit {INVERTER}")
    return m.group(0)


def driven(name, source_node, vdd_node="vdd"):
    """Two kit inverters from an ideal pulse to `name`: the block sees a real source impedance and edges."""
    return (f"x{name}1 {source_node} 0 0 {vdd_node} {vdd_node} {name}_b {INVERTER}\n"
            f"x{name}2 {name}_b 0 0 {vdd_node} {vdd_node} {name} {INVERTER}")


def pump_load(code):
    """The pump as the detector's load: bias_gen feeding it, trim `code`, out held at 0.85 V."""
    trims = " ".join(f"t{i}" for i in (4, 3, 2, 1, 0))
    return ("xbias vdd 0 vdd ib_ring ib_cp ib_buf bias_gen\nrring ib_ring 0 1\n"
            f"xcp vdd 0 vdd ib_cp up upb dn dnb {trims} out cp\nvout out 0 dc 0.85\n"
            + "\n".join(f"vt{i} t{i} 0 dc {{vdd * {(code >> i) & 1}}}" for i in range(5)))


def detector_timing(bench, code=15):
    """(t_reset, t_skew): with ref and fb in phase (both through kit inverters, 50 MHz) each output's width
    at vdd/2 is the reset delay, the time both are on, and dn's rise less up's rise is the skew of the fb
    path against the ref path; means over the first two periods. The detector drives the pump's switch
    gates (pump at `code`, bias_gen in the deck)."""
    v = bench.vdd
    pulse = f"pulse(0 {{vdd}} 5n 50p 50p {1 / F_REF / 2 - 50e-12:.6g} {1 / F_REF:.6g})"
    body = "\n".join([kit_inverter(), f"vra ra 0 {pulse}", f"vfa fa 0 {pulse}", driven("ref", "ra"),
                      driven("fb", "fa"), "vrst rst 0 dc 0", "xpfd vdd 0 rst ref fb up upb dn dnb pfd",
                      pump_load(code)])
    lines = [f"tran {T_STEP:.3g} 30n 0 {T_STEP:.3g}"]
    for k in (1, 2):
        for out in ("up", "dn"):
            lines += [f"let {out}r{k} = -1", f"let {out}f{k} = -1",
                      f"meas tran {out}r{k} when v({out})={v / 2} rise={k}",
                      f"meas tran {out}f{k} when v({out})={v / 2} fall={k}"]
    lines.append("let trst = ((upf1 - upr1) + (upf2 - upr2) + (dnf1 - dnr1) + (dnf2 - dnr2)) / 4")
    lines.append("let tskew = ((dnr1 - upr1) + (dnr2 - upr2)) / 2")
    lines.append(echo("trst", "tskew"))
    deck = bench.deck("detector reset delay, ref and fb in phase", "", "\n".join(lines), top=False, body=body)
    values = run(deck, bench.folder, "fit_reset", ["trst", "tskew"])
    if not 20e-12 < values["trst"] < 2e-9 or abs(values["tskew"]) > values["trst"]:
        raise SimError(f"detector reset delay {values['trst']:g} s, skew {values['tskew']:g} s: no clean reset pulse")
    return values["trst"], values["tskew"]


def divider_delay(bench, n):
    """t_div: the divider's clk rising edge (vdd/2) to its fb rising edge, clocked at n x 50 MHz through kit
    inverters, loaded as in the PLL (the detector's fb input and 5 fF of port wire); the second fb edge
    after the release, against the clk edge before it."""
    v = bench.vdd
    t_clk = 1 / (n * F_REF)
    s = bits("s", n - 12, 3)
    body = "\n".join([kit_inverter(), f"vca ca 0 pulse(0 {{vdd}} 1n 60p 60p {t_clk / 2 - 60e-12:.6g} {t_clk:.6g})",
                      driven("clk", "ca"), "vrn rst_n 0 pwl(0 0 2.3n 0 2.35n {vdd})",
                      *(f"v{p} {p} 0 dc {{vdd * {b}}}" for p, b in s.items()),
                      "xdiv vdd 0 clk rst_n s2 s1 s0 fb div", "cw fb 0 5f",
                      "xpfd vdd 0 0 0 fb up upb dn dnb pfd",
                      "cu up 0 15f\ncub upb 0 15f\ncd dn 0 15f\ncdb dnb 0 15f"])
    t_stop = 2.4e-9 + (2 * n + 3) * t_clk
    lines = [f"tran {T_STEP:.3g} {t_stop:.6g} 0 {T_STEP:.3g}", "let tfb = -1", "let tck = -1",
             f"meas tran tfb when v(fb)={v / 2} rise=2",
             f"let tfrom = tfb - {t_clk:.6g}",
             f"meas tran tck when v(clk)={v / 2} rise=1 td=$&tfrom",
             "let tdiv = tfb - tck", echo("tdiv")]
    deck = bench.deck(f"divider delay at N = {n}", "", "\n".join(lines), top=False, body=body)
    t_div = run(deck, bench.folder, f"fit_div{n}", ["tdiv"])["tdiv"]
    if not 0 < t_div < t_clk:
        raise SimError(f"divider delay {t_div:g} s at N = {n}: not inside one clk period")
    return t_div


def ring_turn_on(bench, band, vctrl, k=24, kick=20e-6, node="p0", tag="fit_ring_on"):
    """ring_on_s for model/relock.py: plarx_ring (every load in place) in standby with vctrl held, en_ring
    rising at 10 ns (bias_gen on throughout); the k-th rising edge of phase 0 after en at t_k, the settled
    frequency f from the next eight periods, and ring_on_s = t_k - t_en - k / f: the delay after which a
    ring starting at full frequency from a whole cycle would give the same edges. A 0.1 ns kick (`kick` A,
    20 uA unless given) drawn out of ring node `node` at en stands for the noise that starts a real ring:
    in standby every ring node falls to one level, so the ring keeps no phase. The extracted ring starts
    within 0.03 cycles of the same edges with no kick or 2 uA (ss_hot, bands 10 and 19, by hand on
    2026-12-22), so its own asymmetry and the headers' turn-on set its phase. The band filter's bypass is closed, as the
    logic holds it from standby entry until lock after the wake (DR-21). The headers' turn-on kicks the band gate, which
    at ss_hot returns through the bypass long after the periods this run measures, so the frequency taken here as
    settled is still fast: the ring's fast start after a wake is not in the model's relock (the datasheet, Figures)."""
    v = bench.vdd
    ring = ("xtop vdd 0 en_bias en_ring band_byp vctrl b4 b3 b2 b1 b0 div_rst_n s2 s1 s0 "
            "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb ib_cp plarx_ring\nrcp ib_cp 0 60k\n")
    fixed = {"en_bias": 1, "band_byp": 1, **bits("b", band)}
    sources = "\n".join(f"v{p} {p} 0 dc {v if fixed.get(p) else 0}" for p in PORTS[1:24] if p != "en_ring")
    sources += (f"\nven_ring en_ring 0 pwl(0 0 10n 0 10.05n {v})\nvctl vctrl 0 dc {vctrl}"
                f"\nikick xtop.{node} 0 pulse(0 {kick:.6g} 10.05n 20p 20p 0.1n 1)")
    lines = [f"tran 20p {10e-9 + (k + 10) * 2e-9:.6g} 0 20p", "let tk = -1", "let tk8 = -1",
             f"meas tran tk when v(ph0)={v / 2} rise={k} td=10n",
             f"meas tran tk8 when v(ph0)={v / 2} rise={k + 8} td=10n",
             "let fring = 8 / (tk8 - tk)", f"let ton = tk - 10.025n - {k} / fring", echo("fring", "ton")]
    deck = bench.deck("ring turn-on after en_ring", sources, "\n".join(lines), top=False, body=ring)
    values = run(deck, bench.folder, tag, ["fring", "ton"])
    if not 50e6 < values["fring"] < 10e9:
        raise SimError(f"ring turn-on: no clean oscillation after en (f = {values['fring']:g})")
    return values["ton"]


def pump_units(bench, code, v_out):
    """i_up_unit, i_dn_unit (A a code) at trim `code` with vctrl at v_out, from calibrate.pump_current."""
    if code < 1:
        raise ValueError("code 0 gives no current to divide")
    i_up, i_dn = pump_current(bench, code, v_out)
    return units(i_up, i_dn, code, v_out)


def units(i_up, i_dn, code, v_out):
    if not (i_up > 0 and i_dn > 0):
        raise SimError(f"pump at code {code}, {v_out:.3f} V: up {i_up:g} A, dn {i_dn:g} A (signs wrong or no current)")
    return i_up / code, i_dn / code


def standby_leak(bench, cases):
    """i_leak (A into vctrl, + charges it) in DR-16's standby on the whole PLL deck for each (band, trim,
    vctrl) case: bias on, ring off, divider in reset, detector reset, pump enabled with both currents in
    its dump, vctrl_set off, vctrl held by a source; the DC current that source takes from vctrl. One run."""
    if not cases:
        raise ValueError("no standby cases")
    v = bench.vdd
    sources = logic({"en_bias": 1, "en_cp": 1, "pfd_rst": 1}, v) + "\nvref ref 0 dc 0\nvhold vctrl 0 dc 0.85"
    lines = []
    for k, (band, trim, vc) in enumerate(cases):
        lines += [f"alter v{port} dc={v * bit}" for port, bit in {**bits("b", band), **bits("t", trim)}.items()]
        lines += [f"alter vhold dc={vc}", "op", f"let ileak{k} = i(vhold)", echo(f"ileak{k}"), "destroy all"]
    deck = bench.deck("standby leakage at vctrl", sources, "\n".join(lines))
    values = run(deck, bench.folder, "fit_leak", [f"ileak{k}" for k in range(len(cases))])
    out = [values[f"ileak{k}"] for k in range(len(cases))]
    for case, i_leak in zip(cases, out):
        if abs(i_leak) > 1e-6:
            raise SimError(f"standby leakage {i_leak:g} A at vctrl (band, trim, vctrl {case}): "
                           "a driver is on, not a leak")
    return out


def loop_params(bench, m, n, detector=None, t_div=None, i_leak=None):
    """LoopParams at this corner for divide ratio n from calibrate.measure's m (the same run): the chosen
    band's ring points (the vctrl_set levels and the lock point +-25 mV, DR-13), the filter as measured in
    place, vctrl_set's levels, the pump's units at the trim and lock point; and this module's detector
    timing (reset delay, skew), divider delay at n and standby leakage at the lock point, each measured
    unless given."""
    c = m["chosen"][n]
    band, trim, v = c["band"], c["trim"], c["vctrl"]
    rows = [(b, vc, f) for (b, vc), f in m["freqs"].items() if b == band]
    i_up, i_dn = units(c["i_up"], c["i_dn"], trim, v)
    t_reset, t_skew = detector_timing(bench, trim) if detector is None else detector
    return LoopParams(ring=RingCurves(rows), c1=m["c1"], r2=m["r2"], c2=m["c2"], i_up_unit=i_up, i_dn_unit=i_dn,
                      t_reset=t_reset, t_skew=t_skew,
                      t_div=divider_delay(bench, n) if t_div is None else t_div,
                      vset=dict(m["levels"]), i_leak=standby_leak(bench, [(band, trim, v)])[0] if i_leak is None
                      else i_leak, f_ref=F_REF)


def corner_params(bench, m, ns):
    """{n: LoopParams} over the divide ratios ns, with one detector run (the pump at the first n's trim),
    one divider-delay run (at the first n: the delay is one clk-to-fb stage whatever the swallow count;
    170.4..170.8 ps at N = 12..16, ss_hot, by hand on 2026-12-22) and one leakage run for every lock point."""
    detector = detector_timing(bench, m["chosen"][ns[0]]["trim"])
    t_div = divider_delay(bench, ns[0])
    cases = [(m["chosen"][n]["band"], m["chosen"][n]["trim"], m["chosen"][n]["vctrl"]) for n in ns]
    leaks = standby_leak(bench, cases)
    return {n: loop_params(bench, m, n, detector, t_div, leak) for n, leak in zip(ns, leaks)}


def main(argv=None):
    import argparse
    import time

    from benches.bench import Bench
    from benches.calibrate import measure

    parser = argparse.ArgumentParser(description="the edge model's parameters at one corner")
    parser.add_argument("corner")
    parser.add_argument("n", type=int, nargs="?", default=16)
    parser.add_argument("--folder", help="run folder (default build/run/fit/CORNER)")
    parser.add_argument("--restart", action="store_true",
                        help="the ring's turn-on under other kicks, and relock and first fb error by held phase")
    parser.add_argument("--models", help="a kit header in place of build/kit/CORNER.spice (a mismatch sample's, "
                                         "as signoff writes it in the sample's run folder)")
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parent.parent
    bench = Bench(args.corner, folder=args.folder or root / "build" / "run" / "fit" / args.corner)
    if args.models:
        if not Path(args.models).exists():
            sys.exit(f"fit.py: {args.models} is missing")
        bench.models = [str(Path(args.models).resolve())]
    m = measure(bench, (args.n,))
    t1 = time.time()
    p = corner_params(bench, m, (args.n,))[args.n]
    c = m["chosen"][args.n]
    ring_on = ring_turn_on(bench, c["band"], c["vctrl"])
    wall = time.time() - t1
    print(f"corner = {bench.corner}\nn = {args.n}\nband = {c['band']}\ntrim = {c['trim']}\nvctrl_v = {c['vctrl']:.4f}")
    print(f"c1_pf = {p.c1 * 1e12:.4f}\nr2_kohm = {p.r2 / 1e3:.4f}\nc2_pf = {p.c2 * 1e12:.3f}")
    print(f"i_up_unit_ua = {p.i_up_unit * 1e6:.4f}\ni_dn_unit_ua = {p.i_dn_unit * 1e6:.4f}")
    print(f"t_reset_ps = {p.t_reset * 1e12:.1f}\nt_skew_ps = {p.t_skew * 1e12:.1f}")
    print(f"t_div_ps = {p.t_div * 1e12:.1f}\ni_leak_na = {p.i_leak * 1e9:.4f}\nring_on_ns = {ring_on * 1e9:.3f}")
    for band, v, f in sorted(p.ring.rows):
        print(f"ring_b{band}_{v:.4f}_mhz = {f / 1e6:.3f}")
    print(f"fit_wall_s = {wall:.1f}  # detector, divider, leakage and ring turn-on runs, one ngspice at a time")
    if args.restart:
        restart(bench, p, c, args.n, ring_on)


KICKS = ((20e-6, "p0"), (2e-6, "p0"), (0.2e-6, "p0"), (0.0, "p0"), (20e-6, "n0"), (20e-6, "p2"))


def restart(bench, p, c, n, ring_on):
    """By hand: ring_on under each kick of KICKS (the restart phase follows what starts the ring), then the
    relock model at the bench's held phases with the default kick's ring_on: the first fb edge's error and the
    relock at each."""
    from benches.drift import CP_ON
    from model import relock

    f = n * F_REF
    for k, (amps, node) in enumerate(KICKS):
        ton = ring_turn_on(bench, c["band"], c["vctrl"], kick=amps, node=node, tag=f"fit_ring_on_kick{k}")
        print(f"ring_on_kick_{amps * 1e6:g}ua_{node}_ns = {ton * 1e9:.3f}   # {(ton - ring_on) * f:+.3f} ring cycles")
    r = relock.relock(p, band=c["band"], trim=c["trim"], n=n, ring_on_s=ring_on, cp_on_s=CP_ON)
    for ph in sorted(r.by_phase):
        print(f"held_{ph:.4f}_first_error_ps = {r.first_error[ph] * 1e12:.1f}   # relock {r.by_phase[ph] * 1e6:.3f} us")


if __name__ == "__main__":
    main()
