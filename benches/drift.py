"""The drift bench (architecture, Drift; second reading, case 1; DR-15), part of the model bench: band and
trim chosen by the logic's counts at one end of -40..125 C and kept at the other, at the corner's process and
supply; the vctrl that holds N x 50 MHz there, its distance from the compliance ends, and the bandwidth."""
import math
import os
import re
import resource
import time

import numpy as np

from benches.bench import F_REF, N_ALL
from benches.calibrate import (DV, V_HIGH, V_LOW, OutOfReach, choose_or_err, filter_values_at, lock_point,
                               loop_figures, measure, model_figures, pump_currents_at, resolve_at, vset_levels_at)
from benches.ngspice import SimError
from model.filter import Filter

T_COLD, T_HOT = -40.0, 125.0
ORDERS = ((T_COLD, T_HOT), (T_HOT, T_COLD))   # (chosen at, kept at)
N_DRIFT = (12, 16)
V_FAR = (V_LOW, 0.85, V_HIGH)                 # the far temperature's first points: the target's bracket
NAMES = {T_COLD: "cold", T_HOT: "hot"}
N_JITTER = (12,)             # the jitter row's worst N: N = 12 alone, to keep CI's time; it was the worse of
                             # N = 12 and 16 at all five corners when both ran (benches/noise.py by hand, 2026-12-21)
RELOCK_CORNERS = ("ss_hot",) # the relock row's corner (the specification's slow corner)
N_RELOCK = N_ALL             # DR-22: every N, each with its own band, trim, lock point, leakage and ring turn-on
CP_ON = 50e-9                # the pump's charge right within 50 ns of pfd_rst falling in its standby state
                             # (benches/blocks/cp_standby_wake.sp, ss_hot, one 20 ns cycle of resolution)


def corner_temp(bench):
    """The corner's own temperature: signoff's SIGNOFF_TEMP, or the `.temp` line of the kit header by hand."""
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    text = open(bench.models[0]).read()
    found = re.findall(r"(?m)^\.temp\s+(\S+)", text)
    if not found:
        raise SimError(f"{bench.models[0]}: no .temp line")
    return float(found[-1])


def margin_mv(vctrl):
    """Distance of vctrl from the nearer compliance end, mV; negative outside 0.35..1.35 V."""
    return 1e3 * min(vctrl - V_LOW, V_HIGH - vctrl)


def drift_margin(vctrls):
    """The worst margin_mv over every case {case: vctrl}; a case without a finite vctrl fails."""
    if not vctrls:
        raise SimError("drift: no case")
    bad = [case for case, v in vctrls.items() if v is None or not math.isfinite(v)]
    if bad:
        raise SimError(f"drift: no vctrl for {bad}")
    return min(margin_mv(v) for v in vctrls.values())


def drift_bandwidths(bws):
    """(least, largest) bandwidth over every case {case: bandwidth}. A case that cannot lock (None) has no
    bandwidth: it makes the least 0, a failure figure, and the largest comes from the cases that lock (None
    when none does, so that no figure is printed and the row fails)."""
    if not bws:
        raise SimError("drift: no case")
    locked = [bw for bw in bws.values() if bw is not None]
    if any(not math.isfinite(bw) or bw <= 0 for bw in locked):
        raise SimError(f"drift: bandwidths {bws}")
    low = 0.0 if len(locked) < len(bws) else min(locked)
    return low, max(locked, default=None)


def far_point(freqs, band, target):
    """vctrl and local gain (DR-13) where a kept band gives the target at the far temperature; a target past the
    compliance ends gives the end chord's extrapolation, no gain, and the reason."""
    try:
        v, k = lock_point(freqs, band, V_FAR, target)
    except OutOfReach as out:
        return dict(vctrl=out.vctrl, k_local=None, reason=str(out))
    return dict(vctrl=v, k_local=k, reason=None)


def pick_temps(bench):
    """The first ends that need their own calibration: those of ORDERS not at the corner's temperature."""
    t_corner = corner_temp(bench)
    return [t_pick for t_pick, _ in ORDERS if abs(t_pick - t_corner) >= 0.01]


def drift(bench, m=None):
    """Every case of ORDERS x N_DRIFT; m, the corner's own measure(), serves the end that is the corner's
    temperature, and its picks (measure(..., picks=...)) the first ends it holds. Returns {(t_pick, n): case}
    with band, trim, vctrl, k_local, icp, bw, pm at the far end. Each kind of run serves both orders at once
    (ring points, filter, pump: one ngspice run for both temperatures)."""
    t_corner = corner_temp(bench)
    picks = {}
    for t_pick, _ in ORDERS:
        if m is not None and abs(t_pick - t_corner) < 0.01:
            picks[t_pick] = {n: m["chosen"].get(n) or dict(err=m["errors"][n]) for n in N_DRIFT}
        elif m is not None and t_pick in m.get("picks", {}):
            picks[t_pick] = m["picks"][t_pick]
    todo = [t_pick for t_pick, _ in ORDERS if t_pick not in picks]
    if todo:
        levels = vset_levels_at(bench, todo, tag="drift_vset")
        jobs = {}
        for t_pick in todo:
            f = {}
            jobs[t_pick] = (f, {n: (lambda f=f, t=t_pick, n=n: choose_or_err(f, levels[t], n)) for n in N_DRIFT})
        picks.update(resolve_at(bench, jobs, "drift_pick"))
    jobs, kept = {}, {}
    for t_pick, t_far in ORDERS:
        f = {}
        kept[t_far] = [n for n in N_DRIFT if "err" not in picks[t_pick][n]]
        jobs[t_far] = (f, {n: (lambda f=f, b=picks[t_pick][n]["band"], n=n: far_point(f, b, n * F_REF))
                           for n in kept[t_far]})
    fars = resolve_at(bench, jobs, "drift_far")
    locking = {}
    for t_pick, t_far in ORDERS:
        # the logic's err at the first end: no band, the loop would rail
        fars[t_far].update({n: dict(vctrl=0.0, k_local=None, reason=None) for n in N_DRIFT if n not in kept[t_far]})
        locking[t_far] = [n for n in N_DRIFT if fars[t_far][n]["k_local"] is not None
                          and V_LOW <= fars[t_far][n]["vctrl"] <= V_HIGH]
    ends = [t_far for _, t_far in ORDERS if locking[t_far]]
    filters = {t_far: (m["c1"], m["r2"], m["c2"]) for t_far in ends if m is not None and abs(t_far - t_corner) < 0.01}
    if len(filters) < len(ends):
        filters.update(filter_values_at(bench, [t for t in ends if t not in filters], tag="drift_lpf"))
    pumps = {}
    if ends:
        pumps = pump_currents_at(bench, {t_far: [(picks[t_pick][n]["trim"], fars[t_far][n]["vctrl"])
                                                 for n in locking[t_far]]
                                         for t_pick, t_far in ORDERS if locking[t_far]}, tag="drift_pump")
    cases = {}
    for t_pick, t_far in ORDERS:
        far = fars[t_far]
        if locking[t_far]:
            c1, r2, c2 = filters[t_far]
            filt = Filter(c1=c1, c2=c2, r2=r2, f_z=1 / (2 * np.pi * r2 * c2),
                          f_p=(c1 + c2) / (2 * np.pi * r2 * c1 * c2))
        for n in N_DRIFT:
            far[n]["vctrl"] = min(max(far[n]["vctrl"], 0.0), bench.vdd)   # no band reaches: the rail bounds it
            case = dict(band=picks[t_pick][n].get("band"), trim=picks[t_pick][n].get("trim"),
                        err=picks[t_pick][n].get("err"), **far[n], icp=None, bw=None, pm=None)
            if n in locking[t_far]:
                i_up, i_dn = pumps[t_far][locking[t_far].index(n)]
                case["icp"] = 0.5 * (i_up + i_dn)
                case["bw"], case["pm"] = loop_figures(case["icp"], case["k_local"], n, filt)
            cases[(t_pick, n)] = case
    return cases


def cpu_seconds():
    """CPU time of the ngspice runs finished so far (children of this process)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def model_bench(bench):
    """The model bench's figures: the blocks measured at the corner, per N the lock point and the loop there
    (DR-13), then the drift cases; prints 'name = value' lines."""
    start = time.time()
    m = measure(bench, N_ALL, errors=True, picks={t: N_DRIFT for t in pick_temps(bench)})
    bw_min, bw_max, pm_min = model_figures(m) if m["chosen"] else (0.0, None, 0.0)
    if m["errors"]:
        bw_min = pm_min = 0.0   # the loop does not lock at a ratio whose calibration ends in err
    cpu_calibration = cpu_seconds()
    for n, reason in sorted(m["errors"].items()):
        print(f"# n{n}: {reason}; the bandwidth and margin rows take 0 for it")
    for n, c in sorted(m["chosen"].items()):
        print(f"n{n}_band = {c['band']}\nn{n}_trim = {c['trim']}\nn{n}_vctrl_v = {c['vctrl']:.4f}"
              f"\nn{n}_kvco_mhz_per_v = {c['k_local'] / 1e6:.2f}   # local: f at the lock point +-{DV * 1e3:.0f} mV"
              f"\nn{n}_kchord_mhz_per_v = {c['k_count'] / 1e6:.2f}   # the logic's gain counts, 0.55..1.15 V"
              f"\nn{n}_icp_ua = {c['icp'] * 1e6:.2f}\nn{n}_icp_r2_v = {c['icp'] * m['r2']:.4f}"
              f"\nn{n}_bw_mhz = {c['bw'] / 1e6:.3f}\nn{n}_pm_deg = {c['pm']:.2f}")
    print(f"c1_pf = {m['c1'] * 1e12:.3f}\nr2_kohm = {m['r2'] / 1e3:.3f}\nc2_pf = {m['c2'] * 1e12:.3f}")
    print("\n".join(f"vset{s}_v = {lv:.4f}" for s, lv in m["levels"].items()))
    print(f"bw_min_mhz = {bw_min / 1e6:.3f}\npm_min_deg = {pm_min:.2f}")
    print(f"bw_max_mhz = {bw_max / 1e6:.3f}" if bw_max is not None else "# no ratio calibrates: no bw_max_mhz")

    cases = drift(bench, m)
    for (t_pick, n), c in sorted(cases.items()):
        key = f"drift_n{n}_from_{NAMES[t_pick]}"
        if c["err"]:
            print(f"# {key}: the logic raises err at {t_pick:g} C; counted as vctrl at the rail ({c['vctrl']} V)")
            continue
        print(f"{key}_band = {c['band']}\n{key}_trim = {c['trim']}\n{key}_vctrl_v = {c['vctrl']:.4f}")
        if c["bw"] is None:
            print(f"# {key}: no lock inside {V_LOW}..{V_HIGH} V at the far end: {c['reason'] or 'outside'}"
                  " (vctrl bounded by the rails)")
        else:
            print(f"{key}_kvco_mhz_per_v = {c['k_local'] / 1e6:.2f}\n{key}_icp_ua = {c['icp'] * 1e6:.2f}"
                  f"\n{key}_bw_mhz = {c['bw'] / 1e6:.3f}\n{key}_pm_deg = {c['pm']:.2f}")
    low, high = drift_bandwidths({k: c["bw"] for k, c in cases.items()})
    print(f"drift_margin_mv = {drift_margin({k: c['vctrl'] for k, c in cases.items()}):.1f}")
    print(f"drift_bw_min_mhz = {low / 1e6:.3f}")
    print(f"drift_bw_max_mhz = {high / 1e6:.3f}" if high is not None else "# no case locks: no drift_bw_max_mhz")
    cpu_drift = cpu_seconds()
    jitter_and_relock(bench, m)
    print(f"calibration_cpu_min = {cpu_calibration / 60:.2f}   # ngspice runs of this bench; calibration's runs "
          "carry drift's first-end picks\n"
          f"drift_cpu_min = {(cpu_drift - cpu_calibration) / 60:.2f}   # drift's far ends\n"
          f"jitter_relock_cpu_min = {(cpu_seconds() - cpu_drift) / 60:.2f}\n"
          f"model_wall_min = {(time.time() - start) / 60:.2f}")
    return 0


def jitter_and_relock(bench, m):
    """The jitter estimate by source (benches/noise.py) at N = 12, the locked loop's jitter on the edge model
    with the ring's own c from that estimate (benches/noise.py loop_rows), and at ss_hot the relock after standby
    on the edge model fitted at this corner (benches/fit.py, model/relock.py) at every N and relock.PHASES held
    ring phases, the worst printed (DR-22). Each part that cannot run prints its reason and no figure, so its
    row fails while the rows above keep theirs."""
    from benches import fit, noise
    from model import relock

    ns = tuple(n for n in N_JITTER if n in m["chosen"])
    results = None
    if len(ns) < len(N_JITTER):
        print(f"# jitter: calibration ends in err at N = {sorted(set(N_JITTER) - set(ns))}: no jitter_ps")
    else:
        try:
            results = noise.jitter_rows(bench, m, ns=ns)
        except Exception as error:   # any failure leaves the jitter row without its figure, so it fails
            print(f"# jitter: {type(error).__name__}: {error}: no jitter_ps")
    if results is None:
        print("# loop jitter: no ring c without the jitter estimate: no loop_jabs_ps")
    else:
        n = max(results, key=lambda k: results[k][0]["jitter_total_ps"])   # the jitter row's N
        try:
            noise.loop_rows(bench, m, results, n)
        except Exception as error:   # the locked loop's figures alone go missing
            print(f"# loop jitter: {type(error).__name__}: {error}: no loop_jabs_ps")
    if bench.corner not in RELOCK_CORNERS:
        print(f"# relock: run at {', '.join(RELOCK_CORNERS)} only, where its row is judged")
        return
    missing = [n for n in N_RELOCK if n not in m["chosen"]]
    if missing:
        print(f"# relock: calibration ends in err at N = {missing}: no relock_us")
        return
    cpu_start = time.process_time() + cpu_seconds()
    try:
        params = fit.corner_params(bench, m, N_RELOCK)
        ring_on, by_n = {}, {}
        for n in N_RELOCK:
            c = m["chosen"][n]
            # one turn-on run a band: two ratios in one band share it
            if c["band"] not in ring_on:
                ring_on[c["band"]] = fit.ring_turn_on(bench, c["band"], c["vctrl"])
            by_n[n] = relock.relock(params[n], band=c["band"], trim=c["trim"], n=n, ring_on_s=ring_on[c["band"]],
                                    cp_on_s=CP_ON)
        n_worst, worst = relock.worst_of(by_n)
    except Exception as error:   # the same for relock: no figure, its row fails
        print(f"# relock: {type(error).__name__}: {error}: no relock_us")
        return
    p = params[N_RELOCK[0]]
    print(f"relock_t_reset_ps = {p.t_reset * 1e12:.1f}\nrelock_t_div_ps = {p.t_div * 1e12:.1f}"
          f"\nrelock_cp_on_ns = {CP_ON * 1e9:.0f}   # the pump's wake in its standby state, measured bound"
          f"\nrelock_phases = {relock.PHASES}")
    for n, r in sorted(by_n.items()):
        band = m["chosen"][n]["band"]
        print(f"relock_n{n}_band = {band}\nrelock_n{n}_ring_on_ns = {ring_on[band] * 1e9:.3f}"
              f"\nrelock_n{n}_i_leak_na = {params[n].i_leak * 1e9:.4f}\nrelock_n{n}_droop_mv = {r.droop_v * 1e3:.3f}"
              f"\nrelock_n{n}_first_error_min_ps = {min(r.first_error.values()) * 1e12:.1f}   # the first fb edge"
              f" against its reference edge, + late\nrelock_n{n}_first_error_max_ps = "
              f"{max(r.first_error.values()) * 1e12:.1f}"
              f"\nrelock_n{n}_best_us = {min(r.by_phase.values()) * 1e6:.3f}"
              f"\nrelock_n{n}_worst_phase = {r.worst_phase:.4f}   # ring cycles held at standby"
              f"\nrelock_n{n}_us = {r.worst_s * 1e6:.3f}")
    print(f"relock_worst_n = {n_worst}\nrelock_us = {worst.worst_s * 1e6:.3f}"
          f"\nrelock_cpu_min = {(time.process_time() + cpu_seconds() - cpu_start) / 60:.2f}   # its ngspice runs and"
          " the model")
