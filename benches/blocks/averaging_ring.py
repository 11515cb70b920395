#!/usr/bin/env python3
"""How much a resistor ring between the eight phases divides their spacing errors (linear model, no simulator).

    python3 benches/blocks/averaging_ring.py [--trials 4000]

Eight nodes, one a phase 45 degrees apart, each driven by a current (a gain stage's output) into a load G_L and
joined to its two neighbours by G_A (the last to the first: the ring closes on itself, so every node sees the same
network). The node voltages are v = (G_L I + G_A L)^-1 i, L the ring's Laplacian; each mode m (pattern
exp(j m k pi/4)) sees 1 / (G_L + G_A (2 - 2 cos(m pi/4))). The signal is mode 1. Two kinds of error, fixed-seed
Gaussian draws:

    ring     a phase error on each tap, the same on tap k and k+4 (one ring stage sets both): the output's phase is
             the angle of v_k over the signal's
    offset   a current offset on each node, opposite on k and k+4 (a differential stage's offset): the output's
             time shift is the offset's voltage over the signal's slope

Printed for each R_A / R_L: the signal's amplitude against R_A open, and the rms spacing error with the ring
against without it, for each kind. A real network does not tell mode -1 from mode 1 (the same eigenvalue), and a
random pattern has a mode -1 part: the factor stays above about 0.42 however small R_A is.
"""
import argparse

import numpy as np

N = 8
K = np.arange(N)
SEED = 19          # fixed and named: the draws of every run are the same


def impedance(g_l, g_a):
    lap = 2 * np.eye(N) - np.roll(np.eye(N), 1, 0) - np.roll(np.eye(N), -1, 0)
    return np.linalg.inv(g_l * np.eye(N) + g_a * lap)


def spacings(err):
    """Spacing errors of a per-phase error pattern: phase k+1 less phase k, the last to the first."""
    return np.roll(err, -1, axis=-1) - err


def factors(ratio, trials, rng):
    """(signal amplitude, ring-error factor, offset factor) for R_A / R_L = ratio (inf: no ring)."""
    z = impedance(1.0, 0.0 if np.isinf(ratio) else 1.0 / ratio)
    sig = np.exp(1j * K * np.pi / 4)
    v_sig = z @ sig
    e4 = rng.normal(0, 0.01, (trials, 4))
    phi = np.hstack([e4, e4])
    ring_out = np.angle((np.exp(1j * (K * np.pi / 4 + phi)) @ z.T) / v_sig)
    x4 = rng.normal(0, 0.01, (trials, 4))
    x = np.hstack([x4, -x4])
    off_out = (x @ z.T) / np.abs(v_sig)
    rms = lambda a: np.sqrt(np.mean(np.square(a)))   # noqa: E731
    return (abs(v_sig[0]), rms(spacings(ring_out)) / rms(spacings(phi)),
            rms(spacings(off_out)) / rms(spacings(x / np.abs(sig))))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--trials", type=int, default=4000)
    args = ap.parse_args()
    if args.trials < 100:
        raise SystemExit("averaging_ring.py: --trials at least 100")
    print("ra_over_rl  signal  ring_factor  offset_factor")
    for ratio in (np.inf, 4, 2, 1, 0.5, 0.25, 0.1, 0.01):
        rng = np.random.default_rng(SEED)
        s, r, o = factors(ratio, args.trials, rng)
        print(f"{ratio:>10}  {s:6.3f}  {r:11.3f}  {o:13.3f}")


if __name__ == "__main__":
    main()
