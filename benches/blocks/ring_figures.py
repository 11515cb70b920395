#!/usr/bin/env python3
"""ring_figures.py: the ring_bias figures from ring_sweep.py's JSON files (one or more, same corner).

Usage: ring_figures.py JSON [JSON ...] --temp T [--hold T1,T2]
  band table at T, DR-12 ends, guard overlap, local gain over chord, the gain in the band chosen for
  600..800 MHz, and with --hold the drift case: band chosen at T1, vctrl at T2 and back.
A figure that cannot be computed from the points present prints 'missing' and makes the exit code 1.
"""
import argparse
import json
import sys

GUARD_LO, MID, GUARD_HI = 0.45, 0.85, 1.25
V_LO, V_HI = 0.35, 1.35                # vctrl compliance
DRIFT_LO, DRIFT_HI = 0.40, 1.30        # 50 mV inside it
TARGETS = (600e6, 650e6, 700e6, 750e6, 800e6)


def curve(f, band, temp):
    """{vctrl: Hz} of one band at one temperature, measured points only (None = stopped ring)."""
    return {v: x for (b, v, t), x in f.items() if b == band and t == temp}


def local_over_chord(c):
    """Least ratio of a local gain (between adjacent measured levels in 0.35..1.35 V) to the chord
    (f(1.35) - f(0.35)) / 1 V. Needs both ends; a stopped point or a missing end raises."""
    vs = sorted(v for v in c if V_LO - 1e-9 <= v <= V_HI + 1e-9)
    if not vs or abs(vs[0] - V_LO) > 1e-9 or abs(vs[-1] - V_HI) > 1e-9 or any(c[v] is None for v in vs):
        raise ValueError("local/chord needs f at 0.35 and 1.35 V and every level between")
    chord = (c[vs[-1]] - c[vs[0]]) / (vs[-1] - vs[0])
    if chord <= 0:
        raise ValueError("chord not positive")
    return min((c[b] - c[a]) / (b - a) for a, b in zip(vs, vs[1:])) / chord


def overlap(c0, c1):
    """Guard-level overlap of band b (c0) and b+1 (c1) over their spacing at 0.85 V:
    (f_b(1.25) - f_b+1(0.45)) / (f_b+1(0.85) - f_b(0.85))."""
    return (c0[GUARD_HI] - c1[GUARD_LO]) / (c1[MID] - c0[MID])


def vctrl_for(c, target):
    """vctrl at which the band's measured curve gives target (linear between measured levels); None if the
    target lies outside the measured range (below the lowest or above the highest level's f)."""
    vs = sorted(v for v in c if c[v] is not None)
    for a, b in zip(vs, vs[1:]):
        fa, fb = c[a], c[b]
        if fb <= fa:
            raise ValueError(f"curve not rising between {a} and {b} V")
        if fa <= target <= fb:
            return a + (target - fa) / (fb - fa) * (b - a)
    return None


def chosen_band(f, bands, temp, target):
    """The search's rule: among bands whose guard range f(0.45)..f(1.25) holds the target, the one whose
    f(0.85) is nearest to it; None if no band holds it."""
    best = None
    for b in bands:
        c = curve(f, b, temp)
        if any(c.get(v) is None for v in (GUARD_LO, MID, GUARD_HI)):
            continue
        if c[GUARD_LO] <= target <= c[GUARD_HI]:
            d = abs(c[MID] - target)
            if best is None or d < best[1]:
                best = (b, d)
    return None if best is None else best[0]


def gain_at(c, v):
    """df/dvctrl between the two measured levels either side of v."""
    vs = sorted(x for x in c if c[x] is not None)
    for a, b in zip(vs, vs[1:]):
        if a <= v <= b:
            return (c[b] - c[a]) / (b - a)
    raise ValueError(f"no levels around {v} V")


def load(paths):
    f, corner = {}, None
    for p in paths:
        d = json.load(open(p))
        if corner and d["corner"] != corner:
            raise ValueError(f"{p}: corner {d['corner']}, not {corner}")
        corner = d["corner"]
        for k, x in d["f_mhz"].items():
            b, v, t = k.split(",")
            f[int(b), round(float(v), 3), float(t)] = None if x is None else x * 1e6
    return corner, f


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("json", nargs="+")
    ap.add_argument("--temp", type=float, required=True)
    ap.add_argument("--hold", default="", help="T1,T2: drift case, band chosen at T1, vctrl found at T2")
    a = ap.parse_args()
    corner, f = load(a.json)
    bad = 0
    t = a.temp
    bands = sorted({b for (b, v, tt) in f if tt == t})
    print(f"== {corner} at {t:g} C")
    for b in bands:
        c = curve(f, b, t)
        row = " ".join(f"{v:.2f}:{'stop' if c[v] is None else '%.1f' % (c[v] / 1e6)}" for v in sorted(c))
        print(f"band {b:2d}  {row}")
    for b, v, lim, sign in ((0, GUARD_LO, 600e6, -1), (31, GUARD_HI, 800e6, 1)):
        x = f.get((b, v, t), "missing")
        if x == "missing" or x is None:
            print(f"band {b} at {v} V: missing"); bad += 1
        else:
            print(f"band {b} at {v} V: {x / 1e6:.1f} MHz, margin {sign * (x / lim - 1) * 100:+.1f} % (DR-12)")
    lc = []
    for b in bands:
        try:
            lc.append((local_over_chord(curve(f, b, t)), b))
        except ValueError:
            pass
    print("local/chord, least: " + (f"{min(lc)[0]:.3f} (band {min(lc)[1]}; {len(lc)} bands with 0.35..1.35 V)" if lc else "missing"))
    bad += not lc
    ov = []
    for b in bands:
        c0, c1 = curve(f, b, t), curve(f, b + 1, t)
        if all(c0.get(v) is not None for v in (MID, GUARD_HI)) and all(c1.get(v) is not None for v in (GUARD_LO, MID)):
            if c0[GUARD_HI] >= 600e6 and c1[GUARD_LO] <= 800e6:
                ov.append((overlap(c0, c1), b))
    print("guard overlap over spacing, least among bands reaching 600..800 MHz: " +
          (f"{min(ov)[0] * 100:.0f} % (bands {min(ov)[1]}/{min(ov)[1] + 1})" if ov else "missing"))
    bad += not ov
    for target in TARGETS:
        b = chosen_band(f, bands, t, target)
        if b is None:
            print(f"{target / 1e6:.0f} MHz: no band holds it"); bad += 1; continue
        c = curve(f, b, t)
        v = vctrl_for(c, target)
        k = gain_at(c, v)
        print(f"{target / 1e6:.0f} MHz: band {b}, vctrl {v:.3f} V, local gain {k / 1e6:.0f} MHz/V")
    if a.hold:
        t1, t2 = (float(x) for x in a.hold.split(","))
        for x, y in ((t1, t2), (t2, t1)):
            hb = sorted({b for (b, v, tt) in f if tt == x})
            worst, before = None, bad
            for target in TARGETS:
                b = chosen_band(f, hb, x, target)
                if b is None:
                    print(f"drift {x:g}->{y:g} C, {target / 1e6:.0f} MHz: no band at {x:g} C"); bad += 1; continue
                c = curve(f, b, y)
                if not c or any(x is None for x in c.values()):
                    print(f"drift {x:g}->{y:g} C, {target / 1e6:.0f} MHz: band {b} not run (or stopped) at {y:g} C: missing")
                    bad += 1; continue
                v = vctrl_for(c, target)
                if v is None:
                    side = "below" if c and target < min(z for z in c.values() if z) else "above"
                    print(f"drift {x:g}->{y:g} C, {target / 1e6:.0f} MHz: band {b}, target {side} the band's measured range at {y:g} C")
                    bad += 1; continue
                inside = v >= DRIFT_LO and v <= DRIFT_HI
                bad += not inside
                m = min(v - V_LO, V_HI - v)
                worst = m if worst is None else min(worst, m)
                print(f"drift {x:g}->{y:g} C, {target / 1e6:.0f} MHz: band {b}, vctrl {v:.3f} V at {y:g} C "
                      f"({'inside' if inside else 'OUTSIDE'} 0.40..1.30 V)")
            if bad > before:
                print(f"drift {x:g}->{y:g} C: {bad - before} of {len(TARGETS)} targets not held inside 0.40..1.30 V (or missing)")
            elif worst is not None:
                print(f"drift {x:g}->{y:g} C: least distance from the compliance ends {worst * 1e3:.0f} mV")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
