"""Block measurements at one corner through the whole PLL deck (every load in place: DR-5), the logic's
choices from counts (search, gain, trim) and the model's bandwidth and margin from them."""
import math

import numpy as np

from benches.bench import F_REF, T_D, TRIM_K, V_SEL, W_GAIN, W_SEARCH, bits, logic
from benches.ngspice import SimError, echo, run
from model import loop as loop_model
from model.filter import Filter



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

