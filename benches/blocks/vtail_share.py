#!/usr/bin/env python3
"""Each device's share of the bias path's jitter, from a benches/noise.py run folder.

The bias node's noise by device (biasN.raw: the .noise run on vtc + (df/dvtb / df/dvtc) vtb, the ring's frequency
noise from both tail gates over df/dvtc) is weighted by what the loop and the ring make of it, W(f) =
S_phi,bias(f) / S_bias(f) = |1 - H|^2 (df/dvtc)^2 / f^2 (model/noise.py: bias_free through the oscillator's
high-pass), taken from the run's own spectra (phase_noise_nN.csv). A device's share is
integral W S_d df / integral W S_bias df over the integration band, so the shares of all devices add to 1
and its part of the bias jitter is the bias figure times the square root of its share.

    python3 benches/blocks/vtail_share.py FOLDER [N ...] [--top K]
Prints each device's share in percent (total, flicker, the rest), largest first; a missing or garbled file
exits non-zero and prints no share.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from benches import noise  # noqa: E402
from benches.ngspice import SimError  # noqa: E402


def read_raw(path):
    """(names, rows) of an ascii raw file of a noise analysis (benches/noise.py's reader), strictly."""
    try:
        names, rows = noise.read_raw(path)
        if rows.size == 0 or rows.shape[1] != len(names):
            raise ValueError(f"{rows.shape} values for {len(names)} variables")
    except (OSError, ValueError, StopIteration, IndexError) as error:
        raise SimError(f"{path}: {error}") from None
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise SimError(f"{path}: a value is not finite or the frequencies do not rise")
    return names, rows


def devices(names):
    """{device total's name: (its flicker partials)}: every onoise vector that is no other's partial."""
    totals = [names[k] for k in noise.device_totals(names)]
    return {t: [x for x in names if x in (t + ".1overf", t + "_1overf")] for t in totals}


def bias_spectrum(path):
    """(f, S_phi of the bias source, rad^2/Hz) from noise.py's phase_noise_nN.csv (L in dBc/Hz, S = 2 L)."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
        head = lines[0].split(",")
        col = head.index("L_bias_dbc")
        x = np.array([[float(v) for v in line.split(",")] for line in lines[1:]])
        f, s = x[:, 0], 2 * 10 ** (x[:, col] / 10)
    except (OSError, ValueError, IndexError) as error:
        raise SimError(f"{path}: {error}") from None
    if f.size < 2 or not np.all(np.isfinite(s)) or np.any(np.diff(f) <= 0):
        raise SimError(f"{path}: no rising grid of finite values")
    return f, s


def shares(raw, csv):
    """{device: (share, flicker share)} of the bias path's variance, from the two files of one N."""
    names, rows = read_raw(raw)
    f, s_phi = bias_spectrum(csv)
    fv = rows[:, 0]
    if f[0] < fv[0] * (1 - 1e-9) or f[-1] > fv[-1] * (1 + 1e-9):
        raise SimError(f"{csv}: {f[0]:g}..{f[-1]:g} Hz lies outside {raw}'s {fv[0]:g}..{fv[-1]:g} Hz")
    if "onoise_spectrum" not in names:
        raise SimError(f"{raw}: no onoise_spectrum")

    def at(k):
        return np.interp(np.log(f), np.log(fv), rows[:, k] ** 2)
    s_total = at(names.index("onoise_spectrum"))
    if np.any(s_total <= 0):
        raise SimError(f"{raw}: the bias node's noise is not positive")
    w = s_phi / s_total
    whole = np.trapezoid(w * s_total, f)
    out = {}
    for dev, flicker in devices(names).items():
        total = np.trapezoid(w * at(names.index(dev)), f) / whole
        fl = sum(np.trapezoid(w * at(names.index(x)), f) for x in flicker) / whole
        out[dev] = (float(total), float(fl))
    if not out:
        raise SimError(f"{raw}: no device noise vectors")
    return out


def label(name):
    """A device's instance path inside plarx_ring, without the noise vector's model suffix."""
    for prefix in ("onoise.m.", "onoise_r.", "onoise."):
        if name.startswith(prefix):
            name = name[len(prefix):]
            break
    return name.split(".msky130")[0].replace("xtop.", "")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder")
    parser.add_argument("n", nargs="*", type=int, default=[12, 16])
    parser.add_argument("--top", type=int, default=12)
    args = parser.parse_args()
    try:
        table = {n: shares(Path(args.folder) / f"bias{n}.raw", Path(args.folder) / f"phase_noise_n{n}.csv")
                 for n in args.n}
    except SimError as error:
        print(f"vtail_share.py: {error}", file=sys.stderr)
        return 1
    for n, share in table.items():
        print(f"N = {n}: share of the bias path's variance, % (flicker, rest)")
        for dev, (total, fl) in sorted(share.items(), key=lambda kv: -kv[1][0])[:args.top]:
            print(f"  {label(dev):28s} {100 * total:5.1f}  ({100 * fl:4.1f}, {100 * (total - fl):4.1f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
