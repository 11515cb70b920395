"""Jitter by its standard-deviation definitions, the constants c and kappa, and the locked loop's jitter
from a seeded edge-model run.

Sources: the top-down PLL method, section 2.1 "Jitter", equations (2.1) to (2.7); the noise transfer
from the oscillator to the output, H_VCO(s) = N s / (N s + I_cp F(s) K_VCO), a high-pass whose corner
is the loop bandwidth, is equation (3.4) of "Jitter optimization of self-biased PLL" (thesis chapter 3,
section 3.1). Units: s, Hz, 1/Hz (phase noise as a ratio), s^0.5 (kappa).
"""
import math

import numpy as np

from model.edge import EdgeLoop


def _edges(t, least=3):
    t = np.asarray(t, float)
    if t.ndim != 1 or t.size < least:
        raise ValueError(f"need at least {least} edge times in one dimension, got shape {t.shape}")
    if not np.all(np.isfinite(t)):
        raise ValueError("an edge time is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("edge times must rise strictly")
    return t


def period_jitter(t):
    """J_per = stdev(t[n] - t[n-1]), the method's (2.1)."""
    return float(np.std(np.diff(_edges(t)), ddof=1))


def absolute_jitter(t):
    """J_abs = stdev(t[n] - n T), the method's (2.2); T and the phase from the least-squares line through
    the edges, so the ideal clock has the train's own mean period and phase."""
    t = _edges(t)
    n = np.arange(t.size, dtype=float)
    slope, intercept = np.polyfit(n, t - t[0], 1)
    return float(np.std(t - t[0] - (intercept + slope * n), ddof=2))


def kappa_from_closed_loop(j_cl, f_l):
    """kappa = (J_CL / sqrt 2) sqrt(4 pi f_L): the method's (2.3), from the closed-loop absolute jitter J_CL
    at a loop bandwidth f_L (the oscillator's accumulated jitter, kappa sqrt(tau), stops growing at about
    tau = 1 / (2 pi f_L))."""
    if not (j_cl > 0 and f_l > 0):
        raise ValueError(f"J_CL {j_cl!r} and f_L {f_l!r} must be positive")
    return j_cl / math.sqrt(2) * math.sqrt(4 * math.pi * f_l)


def closed_loop_jitter(kappa, f_l):
    """J_CL = kappa sqrt 2 / sqrt(4 pi f_L), (2.3) turned round."""
    if not (kappa > 0 and f_l > 0):
        raise ValueError(f"kappa {kappa!r} and f_L {f_l!r} must be positive")
    return kappa * math.sqrt(2) / math.sqrt(4 * math.pi * f_l)


def c_from_phase_noise(l_dbc_hz, df, f0):
    """c = L(df) df^2 / f0^2 with L = 10^(L'/10) (the method's (2.6), (2.7)), from a white-noise
    (1/f^2) point of the free oscillator's phase noise L' (dBc/Hz) at offset df from f0."""
    if not (df > 0 and f0 > 0 and math.isfinite(l_dbc_hz)):
        raise ValueError(f"L' {l_dbc_hz!r} dBc/Hz, df {df!r}, f0 {f0!r}: offsets must be positive")
    return 10 ** (l_dbc_hz / 10) * df * df / (f0 * f0)


def phase_noise_dbc(c, df, f0):
    """L'(df) = 10 log10(c f0^2 / df^2), the method's (2.6) and (2.7)."""
    return 10 * math.log10(c * f0 * f0 / (df * df))


def kappa(c):
    """kappa = sqrt(c), the method's (2.4)."""
    if not c > 0:
        raise ValueError(f"c = {c!r} must be positive")
    return math.sqrt(c)


def ring_jitter(c, f0):
    """J_per = sqrt(c / f0), the method's (2.5): the free ring's rms period jitter at f0."""
    if not (c > 0 and f0 > 0):
        raise ValueError(f"c {c!r} and f0 {f0!r} must be positive")
    return math.sqrt(c / f0)


JITTER_SEED = 20261221   # the locked-loop jitter run's seed


def loop_jitter(p, *, band, trim, n, v_lock, j_ring, periods=2000, settle=200, seed=JITTER_SEED):
    """(J_per, J_abs) of the locked loop's output: the edge model with the free ring's period jitter j_ring
    (ring_jitter(c, f0)), started at v_lock with fb on the reference, run `settle` reference periods,
    then every ring rising edge over `periods` reference periods into (2.1) and (2.2); a count of edges other
    than n a period (a slip, or no lock) raises.

    The loop holds the ring's random walk to about kappa sqrt(1 / (2 pi f_L)): J_abs falls as the loop
    bandwidth rises (the self-biased chapter's H_VCO, (3.4)), J_per stays near j_ring.
    """
    if not (j_ring > 0 and periods >= 10 and settle >= 0):
        raise ValueError(f"j_ring {j_ring!r} must be positive, periods {periods!r} at least 10")
    f0 = p.ring_scale * p.ring.f(band, v_lock)
    loop = EdgeLoop(p, v1=v_lock, v2=v_lock, ref_phase=0.0, phase=p.t_div * f0, seed=seed, ring_jitter=j_ring)
    t_ref = 1 / p.f_ref
    for k in range(1, settle + 1):
        loop.advance(k * t_ref, band=band, trim=trim, n=n)
    loop.ring_edges = []
    for k in range(settle + 1, settle + periods + 1):
        loop.advance(k * t_ref, band=band, trim=trim, n=n)
    edges = np.array(loop.ring_edges)
    if abs(edges.size - periods * n) > 1:     # in lock n a period, give or take the one at either end
        raise RuntimeError(f"{edges.size} ring edges in {periods} reference periods at N = {n}: the loop slipped "
                           "or is not locked")
    return period_jitter(edges), absolute_jitter(edges)
