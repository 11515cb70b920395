"""Block measurements at one corner through the whole PLL deck (every load in place: DR-5), the logic's
choices from counts (search, in-band decision, gain, trim) and the model's bandwidth and margin from them."""
import math
import re

import numpy as np

from benches.bench import F_REF, T_D, TRIM_K, V_SEL, W_GAIN, W_SEARCH, bits, logic
from benches.edges import WrdataError, read_wrdata, rising_edges
from benches.ngspice import SimError, echo, run
from model import loop as loop_model
from model.filter import Filter

V_LOW, V_HIGH = 0.35, 1.35   # the pump's compliance range (architecture, Loop)
DV = 0.025                   # DR-13: the local gain from f at the lock point +-25 mV


class MissingPoint(LookupError):
    """Ring points (band, vctrl) that a rule needs and that have not been measured yet."""

    def __init__(self, points):
        self.points = list(points)
        super().__init__(f"ring points not measured: {self.points}")


class OutOfBand(SimError):
    """The logic's err: the target lies outside the chosen band's guard levels and its neighbour's."""


class OutOfReach(SimError):
    """A band whose curve does not reach the target inside the measured vctrl range; `vctrl` is the point the
    end chord extrapolates to (outside the range)."""

    def __init__(self, message, vctrl):
        self.vctrl = vctrl
        super().__init__(message)


# measured: ring points, levels, filter, pump

def temp_order(temps):
    """The die temperatures of a run that steps through several, in run order: the corner's own (None, the
    header's .temp) first, as no `option temp` has changed it yet, then the others as given."""
    temps = list(dict.fromkeys(temps))
    return ([None] if None in temps else []) + [t for t in temps if t is not None]


def temp_option(temp):
    """Control line that sets the die temperature for the analyses after it (the same figures as a .temp line
    in the deck: drift_pick_cold0 of the model bench at tt, by hand, 2026-12-22, bit for bit)."""
    return f"option temp={temp:g}"


def check_temps(folder, name, temps):
    """The run's analyses, in order, at `temps` (one entry an analysis; None: the corner's own, not checked)."""
    text = (folder / f"{name}.log").read_text()
    used = [float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if len(used) != len(temps) or any(t is not None and abs(u - t) > 0.01 for u, t in zip(used, temps)):
        raise SimError(f"{folder / name}.sp ran its {len(used)} analyses at {used} C, not "
                       f"{['corner' if t is None else t for t in temps]}")


SETTLE_RISES = 3          # rises left out after the kick; the fourth period is still 0.13 % short of its final
                          # value (tt, band 4, 0.85 V, by hand on commit ff5f578, 2026-12-22: every calibration
                          # frequency reads about 300..500 ppm fast; on the project's list, not changed here)
MIN_CYCLES = 2
RUNS = (15e-9, 30e-9)     # run lengths: the first serves points above about 420 MHz; slower ones run again
T_FIRST_RISE = 1.5e-9     # the kicked ring's first rise of ph0 comes within this (the kick ends at 0.4 ns)
T_MAX_RING = "25p"        # 50 steps a cycle at 800 MHz, as the loop runs (20 ps reads 0.05 % higher)


def ring_frequency(t, v, level, settle=SETTLE_RISES, min_cycles=MIN_CYCLES):
    """Mean frequency of v from its rising crossings of level, leaving out the first `settle`:
    f = (m - 1) / (t_m - t_1) over the m crossings kept; None when fewer than min_cycles cycles are left."""
    rises = rising_edges(t, v, level)[settle:]
    if len(rises) < min_cycles + 1:
        return None
    return (len(rises) - 1) / (rises[-1] - rises[0])


def run_length(point, known):
    """A point's first run length: RUNS[0], or less where a measured point bounds its frequency from below (a band
    at least as high and a vctrl at least as high run at least as fast): the kick, the settling rises and
    MIN_CYCLES cycles at that bound, with a rise to spare."""
    band, vc = point
    bound = max((f for (b, v), f in (known or {}).items() if b <= band and v <= vc + 1e-9), default=None)
    if bound is None:
        return RUNS[0]
    return min(RUNS[0], T_FIRST_RISE + (SETTLE_RISES + MIN_CYCLES + 2) / bound)


def ring_frequencies(bench, points, tag, temp=None, known=None):
    """f_ring(band, vctrl) for each (band, vctrl) point: plarx_ring (bias_gen, ring_bias, ring_core, the nine
    loaded buffers and the divider, as the PLL holds them: DR-5) with vctrl forced and the divider held in
    reset; the mean frequency of phase 0 once the kicked ring has settled (ring_frequency). One ngspice run
    steps through all points, at the die temperature `temp` if given, each as long as run_length() allows with
    the points `known` at that temperature; points too slow for their first run run again with RUNS[1]."""
    return ring_frequencies_at(bench, {temp: (points, known)}, tag)[temp]


def ring_frequencies_at(bench, sets, tag):
    """ring_frequencies at several die temperatures in one ngspice run (and one more for the points too slow for
    their first run): sets {temp: (points, known)}, temp None for the corner's own; returns {temp: {point: f}}.
    Each point's transient starts from its own operating point, so a point reads the same alone or among others
    (the model bench at tt, by hand, 2026-12-22: ring5, drift_pick_cold5 and drift_pick_hot5 of commit e324218,
    36 points at 27, -40 and 125 C, in one run, each file bit for bit as in its own run)."""
    out = {temp: {} for temp in sets}
    todo = {temp: list(dict.fromkeys(points)) for temp, (points, _) in sets.items()}
    lengths = {temp: [run_length(p, known) for p in todo[temp]] for temp, (_, known) in sets.items()}
    for k in range(2):
        groups = [(temp, todo[temp], lengths[temp]) for temp in temp_order(sets) if todo[temp]]
        if not groups:
            break
        found = ring_run(bench, groups, tag if k == 0 else f"{tag}_long")
        for temp, f in found.items():
            out[temp].update({p: v for p, v in f.items() if v is not None})
            todo[temp] = [p for p, v in f.items() if v is None]
            lengths[temp] = [RUNS[-1]] * len(todo[temp])
    slow = {temp: points for temp, points in todo.items() if points}
    if slow:
        raise SimError(f"{tag}: no {MIN_CYCLES} clean cycles in {RUNS[-1] * 1e9:g} ns at "
                       + "; ".join(f"{'the corner' if t is None else f'{t:g} C'}: {p}" for t, p in slow.items()))
    return {temp: {p: out[temp][p] for p in points} for temp, (points, _) in sets.items()}


def ring_run(bench, groups, tag):
    """One ngspice run of ring points: groups [(temp, points, t_stops)] in temp_order, each group's analyses at its
    die temperature. Returns {temp: {point: f or None}} (None: too few clean cycles in its run)."""
    ring = ("xtop vdd 0 en_bias en_ring band_byp vctrl b4 b3 b2 b1 b0 div_rst_n s2 s1 s0 "
            "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb ib_cp plarx_ring\nrcp ib_cp 0 60k   ; stands for the pump's bias diode\n")
    if "ring" in bench.behavioural:
        ring += ".ic v(xtop.xring.phi)=0\n"
    sources = logic({"en_bias": 1, "en_ring": 1}, bench.vdd) + "\nvctl vctrl 0 dc 0.85"
    # 0.3 ns of 200 uA into ring node p0 breaks the ring's symmetric DC point (ngspice reaches a node inside
    # a subcircuit by its flattened name)
    sources += "\nikick xtop.p0 0 pulse(0 200u 0.1n 0.1n 0.1n 0.3n 1)"
    runs = [(temp, point, t_stop) for temp, points, t_stops in groups for point, t_stop in zip(points, t_stops)]
    files = [bench.folder / f"{tag}_{k}.dat" for k in range(len(runs))]
    for path in files:
        path.unlink(missing_ok=True)   # a run that writes nothing must not leave an earlier file to be read
    lines = ["save v(ph0)", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    at = None
    for (temp, (band, vc), t_stop), path in zip(runs, files):
        if temp != at:
            lines.append(temp_option(temp))
            at = temp
        for port, bit in bits("b", band).items():
            lines.append(f"alter v{port} dc={bench.vdd * bit}")
        lines += [f"alter vctl dc={vc}", f"tran {T_MAX_RING} {t_stop:.4g} 0 {T_MAX_RING}", f"wrdata {path.name} v(ph0)",
                  "destroy all"]
    lines.append(echo("points"))
    where = ", ".join("the corner" if temp is None else f"{temp:g} C" for temp, _, _ in groups)
    deck = bench.deck(f"ring frequency at band and vctrl points ({where})", sources, f"let points = {len(runs)}\n"
                      + "\n".join(lines), top=False, body=ring)
    run(deck, bench.folder, tag, ["points"])
    check_temps(bench.folder, tag, [temp for temp, _, _ in runs])
    out = {temp: {} for temp, _, _ in groups}
    for (temp, point, t_stop), path in zip(runs, files):
        try:
            data = read_wrdata(path, ["v(ph0)"])
        except (OSError, WrdataError) as error:
            raise SimError(f"ring at band {point[0]}, vctrl {point[1]} V: {error}") from None
        if data["time"][-1] < 0.999 * float(f"{t_stop:.4g}"):
            raise SimError(f"ring at band {point[0]}, vctrl {point[1]} V: the run ended at {data['time'][-1]:g} s")
        f = ring_frequency(data["time"], data["v(ph0)"], bench.vdd / 2)
        if f is not None and not 50e6 < f < 10e9:
            raise SimError(f"ring at band {point[0]}, vctrl {point[1]} V: no clean oscillation (f = {f:g})")
        out[temp][point] = f
    return out


def vset_levels_at(bench, temps, tag="vset"):
    """vctrl_set's forced level for each sel, on the loop filter (DC), at each die temperature of `temps` (None:
    the corner's own), in one ngspice run: {temp: {sel: level}}."""
    temps = temp_order(temps)
    body = "xvs vdd 0 en s2 s1 s0 vctrl vctrl_set\nxlpf vctrl 0 lpf\nven en 0 dc {vdd}\n" + \
        "vs2 s2 0 dc 0\nvs1 s1 0 dc 0\nvs0 s0 0 dc 0"
    lines = []
    for j, temp in enumerate(temps):
        lines += [temp_option(temp)] if temp is not None else []
        for sel in V_SEL:
            lines += [f"alter vs{i} dc={bench.vdd * ((sel >> i) & 1)}" for i in range(3)]
            lines += ["op", f"let lv{sel}_{j} = v(vctrl)", echo(f"lv{sel}_{j}"), "destroy all"]
    deck = bench.deck("vctrl_set levels", "", "\n".join(lines), top=False, body=body)
    values = run(deck, bench.folder, tag, [f"lv{sel}_{j}" for j in range(len(temps)) for sel in V_SEL])
    check_temps(bench.folder, tag, [temp for temp in temps for _ in V_SEL])
    return {temp: {sel: values[f"lv{sel}_{j}"] for sel in V_SEL} for j, temp in enumerate(temps)}


def filter_values(bench, temp=None, tag="lpf"):
    """C1, R2, C2 as the loop sees them: the admittance of the vctrl node in the whole PLL deck (pump and
    vctrl_set off, so their output capacitance, and ring_bias's vctrl input, count in C1), at 1 kHz, 1 MHz and
    10 MHz (a decade apart; the loop's bandwidth is 2.5 MHz), fitted to G + j w C1 + j w C2 / (1 + j w R2 C2)."""
    return filter_values_at(bench, [temp], tag)[temp]


def filter_values_at(bench, temps, tag="lpf"):
    """filter_values at each die temperature of `temps` (None: the corner's own), in one ngspice run:
    {temp: (C1, R2, C2)}."""
    temps = temp_order(temps)
    sources = logic({"en_bias": 1, "en_ring": 1, "pfd_rst": 1, "b4": 1}, bench.vdd) + \
        "\nvref ref 0 dc 0\nvac vctrl 0 dc 0.85 ac 1"
    lines = []
    for j, temp in enumerate(temps):
        lines += [temp_option(temp)] if temp is not None else []
        lines += ["ac dec 1 1k 10meg", "let y = -i(vac)"]
        lines += [f"let yr{k}_{j} = real(y[{k}])\nlet yi{k}_{j} = imag(y[{k}])\n" + echo(f"yr{k}_{j}", f"yi{k}_{j}")
                  for k in range(5)]
        lines += ["destroy all"]
    control = "\n".join(lines)
    deck = bench.deck("loop filter admittance in place", sources, control)
    if "ring" in bench.behavioural:   # by hand only: a behavioural integrator has no DC point to linearise about
        deck = bench.deck("loop filter admittance, lpf, cp and vctrl_set", "", control, top=False,
                          body="xlpf vctrl 0 lpf\nxcp vdd 0 0 ib 0 vdd 0 vdd 0 0 0 0 0 vctrl cp\n"
                          "ib vdd ib dc 10u\nxvs vdd 0 0 0 0 0 vctrl vctrl_set\nvac vctrl 0 dc 0.85 ac 1")
    v = run(deck, bench.folder, tag, [f"y{p}{k}_{j}" for j in range(len(temps)) for k in range(5) for p in "ri"])
    check_temps(bench.folder, tag, temps)
    return {temp: filter_from_admittance((1e3, 1e4, 1e5, 1e6, 1e7),
                                         [complex(v[f"yr{k}_{j}"], v[f"yi{k}_{j}"]) for k in range(5)])
            for j, temp in enumerate(temps)}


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


def pump_currents(bench, cases, temp=None, tag="pump"):
    """I_up and I_dn for each (trim code, vctrl) case, fed by bias_gen (DR-2); one ngspice run for all."""
    return pump_currents_at(bench, {temp: cases}, tag)[temp]


def pump_currents_at(bench, cases_at, tag="pump"):
    """pump_currents at several die temperatures in one ngspice run: cases_at {temp: cases} (None: the corner's
    own); returns {temp: [(I_up, I_dn)]}."""
    temps = temp_order(cases_at)
    body = ("xbias vdd 0 vdd ib_ring ib_cp ib_buf bias_gen\n"
            "xcp vdd 0 vdd ib_cp up upb dn dnb t4 t3 t2 t1 t0 out cp\nvout out 0 dc 0.85\nrring ib_ring 0 1\n"
            + "\n".join(f"vt{i} t{i} 0 dc 0" for i in range(5))
            + "\nvup up 0 dc 0\nvupb upb 0 dc {vdd}\nvdn dn 0 dc 0\nvdnb dnb 0 dc {vdd}")
    v, lines, names = bench.vdd, [], {}
    for temp in temps:
        lines += [temp_option(temp)] if temp is not None else []
        for code, v_out in cases_at[temp]:
            k = sum(len(x) for x in names.values())
            names.setdefault(temp, []).append(k)
            lines += [f"alter vt{i} dc={v * ((code >> i) & 1)}" for i in range(5)]
            lines += [f"alter vout dc={v_out}",
                      f"alter vup dc={v}", "alter vupb dc=0", "alter vdn dc=0", f"alter vdnb dc={v}",
                      "op", f"let iup{k} = i(vout)", echo(f"iup{k}"), "destroy all",
                      "alter vup dc=0", f"alter vupb dc={v}", f"alter vdn dc={v}", "alter vdnb dc=0",
                      "op", f"let idn{k} = -i(vout)", echo(f"idn{k}"), "destroy all"]
    count = sum(len(x) for x in names.values())
    deck = bench.deck("pump current at trim codes and vctrl", "", "\n".join(lines), top=False, body=body)
    values = run(deck, bench.folder, tag, [f"i{d}{k}" for k in range(count) for d in ("up", "dn")])
    check_temps(bench.folder, tag, [temp for temp in temps for _ in cases_at[temp] for _ in "ud"])
    return {temp: [(values[f"iup{k}"], values[f"idn{k}"]) for k in names.get(temp, [])] for temp in temps}


def pump_current(bench, code, v_out):
    """I_cp at a trim code with vctrl held at v_out, fed by bias_gen (DR-2): up and dn."""
    return pump_currents(bench, [(code, v_out)], tag=f"pump{code}")[0]


# the logic's choices, from counts

def count(f_ring, n, window):
    """fb cycles counted in `window` reference cycles: the logic's Gray counter reading."""
    return math.floor(window * f_ring / (n * F_REF))


def lookup(freqs, points):
    """f at each (band, vctrl) point; every point not measured yet raises one MissingPoint for all of them."""
    missing = [p for p in points if p not in freqs]
    if missing:
        raise MissingPoint(missing)
    return [freqs[p] for p in points]


def search(freqs, levels, n):
    """The logic's band search and in-band decision (rtl/plarx_ctrl.sv; architecture, Logic).

    DR-1: binary over band at sel 2 (mid), MSB first, keeping a bit while the 64-cycle count stays below 64;
    then the band or the next one up, whichever counts nearer to 64 (the lower on a tie).
    DR-10, DR-12: in band when count_1024(sel 0) <= 1024 <= count_1024(sel 4) (guard levels 0.45, 1.25 V);
    else the neighbour the counts point to (up when the top count is short, down when the bottom count is
    over), once; else err (OutOfBand)."""
    def c(band, sel, window, also=()):
        wanted = [(band, levels[sel])] + [(band, levels[s]) for s in also]
        return count(lookup(freqs, wanted)[0], n, window)

    band = 0
    for bit in (16, 8, 4, 2, 1):
        if c(band | bit, 2, W_SEARCH) < W_SEARCH:
            band |= bit
    if band != 31:
        here, up = c(band, 2, W_SEARCH), c(band + 1, 2, W_SEARCH)
        if abs(up - W_SEARCH) < abs(here - W_SEARCH):
            band += 1
    tried = False
    while True:
        lo, hi = c(band, 0, W_GAIN, also=(4, 1, 3)), c(band, 4, W_GAIN)
        if lo <= W_GAIN <= hi:
            return band
        if not tried and hi < W_GAIN and band != 31:
            band, tried = band + 1, True
        elif not tried and lo > W_GAIN and band != 0:
            band, tried = band - 1, True
        else:
            raise OutOfBand(f"N = {n}: target {n * F_REF / 1e6:.0f} MHz outside band {band}'s guard levels "
                            f"(counts {lo}..{hi} of {W_GAIN}) and its neighbour's: the logic raises err")


def gain_and_trim(freqs, levels, n, band):
    """DR-3: counts over 1024 cycles at sel 1 and 3 (0.55, 1.15 V); K_vco = dc N f_ref / (1024 x 0.6 V), the
    chord gain the logic sees; trim = clip(round(TRIM_K / dc), 1, 31), halves rounded up as the logic does."""
    f_lo, f_hi = lookup(freqs, [(band, levels[1]), (band, levels[3])])
    dc = count(f_hi, n, W_GAIN) - count(f_lo, n, W_GAIN)
    if dc <= 0:
        raise OutOfBand(f"N = {n}, band {band}: gain counts do not rise with vctrl: the logic raises err")
    k_vco = dc * n * F_REF / W_GAIN / (V_SEL[3] - V_SEL[1])
    return k_vco, min(31, max(1, math.floor(TRIM_K / dc + 0.5)))


def lock_point(freqs, band, volts, target, dv=DV):
    """DR-13: the vctrl where the band gives `target`, and the local gain there.

    First the two measured points around the target (volts, ascending) give v0 by linear interpolation; then
    f at v0 - dv and v0 + dv gives the local gain k = (f+ - f-) / (2 dv) and the lock point
    v = v0 - dv + (target - f-) / k. A target outside the measured points raises OutOfReach with the vctrl
    that the end chord extrapolates to."""
    volts = sorted(volts)
    f = lookup(freqs, [(band, v) for v in volts])
    if target < f[0] or target > f[-1]:
        end = 0 if target < f[0] else -1
        inner = 1 if end == 0 else -2
        chord = (f[end] - f[inner]) / (volts[end] - volts[inner])
        v_out = volts[end] + (target - f[end]) / chord if chord > 0 else (-math.inf if end == 0 else math.inf)
        raise OutOfReach(f"band {band} spans {f[0] / 1e6:.1f}..{f[-1] / 1e6:.1f} MHz over {volts[0]}..{volts[-1]} V: "
                         f"{target / 1e6:.1f} MHz only near {v_out:.3f} V (end chord)", v_out)
    i = next(k for k in range(len(volts) - 1) if f[k] <= target <= f[k + 1])
    v0 = volts[i] + (target - f[i]) * (volts[i + 1] - volts[i]) / (f[i + 1] - f[i])
    v0 = round(v0, 4)   # 0.1 mV: the pair's points keep the same keys from run to run
    f_minus, f_plus = lookup(freqs, [(band, round(v0 - dv, 4)), (band, round(v0 + dv, 4))])
    k = (f_plus - f_minus) / (2 * dv)
    if k <= 0:
        raise SimError(f"band {band}: f does not rise over {v0 - dv:.4f}..{v0 + dv:.4f} V")
    return v0 - dv + (target - f_minus) / k, k


def resolve_at(bench, jobs, tag):
    """Run each pure task against the points measured so far; measure every point they still need in one ngspice
    run, and repeat until all are done; at several die temperatures side by side: jobs {temp: (freqs, tasks)},
    tasks {key: task()}, each task against its own temperature's points; every step measures what all of them
    still need in one ngspice run (ring_frequencies_at). A job's points and run lengths are those it would have
    alone. Returns {temp: {key: result}}."""
    done = {}
    for step in range(40):
        need = {}
        for temp, (freqs, tasks) in jobs.items():
            if temp in done:
                continue
            results, points = {}, []
            for key, task in tasks.items():
                try:
                    results[key] = task()
                except MissingPoint as missing:
                    points += [p for p in missing.points if p not in points]
            if points:
                need[temp] = (points, freqs)
            else:
                done[temp] = results
        if not need:
            return {temp: done[temp] for temp in jobs}
        for temp, found in ring_frequencies_at(bench, need, f"{tag}{step}").items():
            jobs[temp][0].update(found)
    raise SimError(f"{tag}: the logic's rules still ask for ring points after 40 runs")


def choose(freqs, levels, n):
    """Band, trim and the gain count as the logic ends calibration (search, in-band decision, gain, trim)."""
    band = search(freqs, levels, n)
    k_count, trim = gain_and_trim(freqs, levels, n, band)
    return dict(band=band, trim=trim, k_count=k_count)


def choose_or_err(freqs, levels, n):
    """choose, or the logic's err as a case of its own: dict(err=reason)."""
    try:
        return choose(freqs, levels, n)
    except OutOfBand as err:
        return dict(err=str(err))


def measure(bench, ns, errors=False, picks=None):
    """Every block figure the model and the loop need at this corner, for the divide ratios ns. The logic's err
    raises OutOfBand, or with errors=True stands in m["errors"] {n: reason} and that N is left out of chosen.
    picks {temp: ns}: the logic's band and trim (choose) at other die temperatures too, for the drift bench's
    first end, their vctrl_set levels and ring points measured in the same ngspice runs as the corner's own:
    m["picks"] {temp: {n: choice, or dict(err=reason) where the logic raises err}}."""
    picks = picks or {}
    levels_at = vset_levels_at(bench, [None, *picks])
    levels = levels_at[None]
    c1, r2, c2 = filter_values(bench)
    freqs = {}
    target = {n: n * F_REF for n in ns}

    def calibrated(n):
        try:
            c = choose(freqs, levels, n)
        except OutOfBand as err:
            if not errors:
                raise
            return dict(err=str(err))
        try:
            vc, k_local = lock_point(freqs, c["band"], levels.values(), target[n])
        except OutOfReach:
            # the counts' floor lets the target sit a hair past a guard level: the compliance ends bracket it
            vc, k_local = lock_point(freqs, c["band"], [V_LOW, *levels.values(), V_HIGH], target[n])
        return dict(c, vctrl=vc, k_local=k_local)

    jobs = {None: (freqs, {n: (lambda n=n: calibrated(n)) for n in ns})}
    for temp, pick_ns in picks.items():
        f = {}
        jobs[temp] = (f, {n: (lambda f=f, temp=temp, n=n: choose_or_err(f, levels_at[temp], n)) for n in pick_ns})
    results = resolve_at(bench, jobs, "ring")
    done = results[None]
    chosen = {n: c for n, c in done.items() if "err" not in c}
    if chosen:
        pumps = pump_currents(bench, [(c["trim"], c["vctrl"]) for c in chosen.values()])
        for c, (i_up, i_dn) in zip(chosen.values(), pumps):
            c.update(i_up=i_up, i_dn=i_dn)
    filt = Filter(c1=c1, c2=c2, r2=r2, f_z=1 / (2 * np.pi * r2 * c2), f_p=(c1 + c2) / (2 * np.pi * r2 * c1 * c2))
    return dict(levels=levels, c1=c1, r2=r2, c2=c2, filter=filt, chosen=chosen, freqs=freqs,
                errors={n: c["err"] for n, c in done.items() if "err" in c},
                picks={temp: results[temp] for temp in picks})


def loop_figures(icp, k_local, n, filt):
    """Bandwidth and sampled phase margin of the linear loop (DR-4) at one lock point."""
    g = loop_model.open_loop(icp, k_local, n, filt)
    return loop_model.crossover(g), loop_model.sampled_phase_margin(g, 1 / F_REF, T_D)


def model_figures(m):
    """Bandwidth and sampled phase margin after trim over N = 12..16, from the measured blocks (DR-4), with the
    local gain at each lock point (DR-13)."""
    bws, pms = [], []
    for n, c in m["chosen"].items():
        icp = 0.5 * (c["i_up"] + c["i_dn"])
        bw, pm = loop_figures(icp, c["k_local"], n, m["filter"])
        c.update(bw=bw, pm=pm, icp=icp)
        bws.append(bw)
        pms.append(pm)
    if not bws:
        raise SimError("no divide ratio calibrates: the logic raises err at every N")
    return min(bws), max(bws), min(pms)
