"""Phase noise by source through the loop's noise transfer functions, and its integral as rms jitter.

Sources: the free ring's phase noise from its impulse sensitivity function, Hajimiri and Lee, "A General
Theory of Phase Noise in Electrical Oscillators", IEEE JSSC 33(2), 1998: a charge dq into a node at phase
x of the cycle shifts the phase by Gamma(x) dq / q_max, so a white node current noise of one-sided density
S_i gives d phi/dt a density Gamma_rms^2 S_i / q_max^2 and L(df) = Gamma_rms^2 S_i / (2 q_max^2 (2 pi df)^2);
a slow (flicker) noise is upconverted by Gamma_dc alone. The transfer functions: the top-down PLL method, section 2.2
(the linear loop of model/loop.py); the oscillator's high-pass 1 - H is equation (3.4) of "Jitter
optimization of self-biased PLL", section 3.1. All spectra single-sided; S_phi in rad^2/Hz,
L = S_phi / 2. Units: Hz, s, A, V, Ohm, F, K.
"""
import math

import numpy as np

from model import loop as loop_model
from model.stats import c_from_phase_noise, kappa

K_B = 1.380649e-23
F_LO, F_HI = 10e3, 25e6   # the jitter row's integration band


def closed_loop_h(i_cp, k_vco, n, filt, f, t_ref, t_d):
    """H(j 2 pi f) = G D / (1 + G D), fb phase over reference phase, from model/loop.py's sampled loop
    (D the detector's lag T_ref/2 and the delay t_d)."""
    h = loop_model.closed_loop(loop_model.open_loop(i_cp, k_vco, n, filt), t_ref, t_d)
    f = np.atleast_1d(np.asarray(f, float))
    return np.array([complex(np.squeeze(h(2j * math.pi * x))) for x in f])


def ring_free(f, w, fl):
    """S_phi of the free ring (rad^2/Hz): its phase rate d phi/dt has S_w = w + fl/f (rad^2/s^2/Hz), so
    S_phi = (w + fl/f) / (2 pi f)^2 (module note: w from Gamma_rms, fl from Gamma_dc)."""
    f = np.asarray(f, float)
    return (w + fl / f) / (2 * math.pi * f) ** 2


def bias_free(f, df_dv, s_v):
    """S_phi of the free ring from a tail-bias voltage noise S_v (V^2/Hz at f): the ring's frequency moves
    df_dv (Hz/V) times it, S_f = df_dv^2 S_v, and S_phi = S_f / f^2."""
    f = np.asarray(f, float)
    return df_dv ** 2 * np.asarray(s_v, float) / f ** 2


def pump_out(h, n, i_cp, s_i):
    """S_phi at the output from a current noise S_i (A^2/Hz) into vctrl: the detector gain I_cp / 2 pi
    refers it to the reference phase, N H carries it out: S_phi = |2 pi N H / I_cp|^2 S_i."""
    return np.abs(2 * math.pi * n * h / i_cp) ** 2 * np.asarray(s_i, float)


def r2_current(f, r2, c2, temp_k):
    """R2's 4 k T R2 in series with C2 as the current it drives into vctrl (Norton):
    S_i = 4 k T R2 |j w C2 / (1 + j w R2 C2)|^2."""
    w = 2 * math.pi * np.asarray(f, float)
    return 4 * K_B * temp_k * r2 * np.abs(1j * w * c2 / (1 + 1j * w * r2 * c2)) ** 2


def edge_out(h, n, sigma_t, f_ref):
    """S_phi at the output from a white timing error sigma_t (s rms) on each reference-rate edge: the
    reference-phase error 2 pi f_ref sigma_t, spread over 0..f_ref/2, S = 2 (2 pi f_ref sigma_t)^2 / f_ref,
    carried out by N H."""
    return np.abs(n * h) ** 2 * 2 * (2 * math.pi * f_ref * sigma_t) ** 2 / f_ref


def rms_jitter(f, s_phi, f0, f_lo=F_LO, f_hi=F_HI):
    """rms jitter (s) at f0 from S_phi over f_lo..f_hi: sigma_phi^2 = integral S_phi df (= 2 integral L df),
    J = sigma_phi / (2 pi f0); trapezoids on the given grid, which must span the band."""
    f = np.asarray(f, float)
    s = np.asarray(s_phi, float)
    if f.ndim != 1 or f.size != s.size or f.size < 2:
        raise ValueError("need matching 1-D arrays of frequencies and spectra")
    if not (np.all(np.isfinite(s)) and np.all(s >= 0)):
        raise ValueError("a spectrum value is negative or not finite")
    if np.any(np.diff(f) <= 0) or f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise ValueError(f"the grid {f[0]:g}..{f[-1]:g} Hz must rise and span {f_lo:g}..{f_hi:g} Hz")
    band = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    return math.sqrt(np.trapezoid(s[band], f[band])) / (2 * math.pi * f0)


def grid(points=400, f_lo=F_LO, f_hi=F_HI):
    """Log grid over the integration band."""
    return np.logspace(math.log10(f_lo), math.log10(f_hi), points)


def jitter_by_source(fig, points=400):
    """Output phase noise by source and the rms jitter of each and of all, for one corner and N.

    fig: f0 (Hz), n, i_cp (A), k_vco (Hz/V), filt (model.filter.Filter), t_ref, t_d (s), temp_k,
    ring_w, ring_fl (the free ring's phase-rate noise, rad^2/s^2/Hz and rad^2/s^2), df_dv (Hz/V),
    bias_f and bias_sv (the tail bias noise S_v at those frequencies, V^2/Hz), pump_f and pump_si (the
    pump's duty-scaled current noise into vctrl, A^2/Hz), sigma_det (s rms a reference edge); optionally
    parts, {name: (df_dv, f, S_v)}: parts of the bias source, each given as its own column, not in the total.
    Each is required: a missing or non-finite one raises. Returns (f, {source: S_phi}, {source: J (s)}),
    the sources ring, bias, pump, r2, det and total (their sum: the sources are independent).
    """
    need = ("f0", "n", "i_cp", "k_vco", "filt", "t_ref", "t_d", "temp_k", "ring_w", "ring_fl", "df_dv",
            "bias_f", "bias_sv", "pump_f", "pump_si", "sigma_det")
    missing = [k for k in need if k not in fig or fig[k] is None]
    if missing:
        raise ValueError(f"jitter_by_source: no {', '.join(missing)}")
    for k in need:
        if k != "filt" and not np.all(np.isfinite(np.asarray(fig[k], float))):
            raise ValueError(f"jitter_by_source: {k} is not finite")
    f = grid(points)
    h = closed_loop_h(fig["i_cp"], fig["k_vco"], fig["n"], fig["filt"], f, fig["t_ref"], fig["t_d"])
    hp = np.abs(1 - h) ** 2
    filt = fig["filt"]
    s = {
        "ring": hp * ring_free(f, fig["ring_w"], fig["ring_fl"]),
        "bias": hp * bias_free(f, fig["df_dv"], loglog(fig["bias_f"], fig["bias_sv"], f)),
        "pump": pump_out(h, fig["n"], fig["i_cp"], loglog(fig["pump_f"], fig["pump_si"], f)),
        "r2": pump_out(h, fig["n"], fig["i_cp"], r2_current(f, filt.r2, filt.c2, fig["temp_k"])),
        "det": edge_out(h, fig["n"], fig["sigma_det"], 1 / fig["t_ref"]),
    }
    s["total"] = sum(s.values())
    for name, (df_dv, fx, sx) in fig.get("parts", {}).items():   # parts of the bias source: columns, not summed
        s[name] = hp * bias_free(f, df_dv, loglog(fx, sx, f))
    j = {k: rms_jitter(f, v, fig["f0"]) for k, v in s.items()}
    return f, s, j


def loglog(fx, sx, f):
    """sx(fx) at f, interpolated on log-log axes; f must lie inside fx (no extrapolation)."""
    fx, sx, f = (np.asarray(a, float) for a in (fx, sx, f))
    if np.any(sx <= 0) or np.any(np.diff(fx) <= 0):
        raise ValueError("a noise spectrum must be positive on rising frequencies")
    if f.min() < fx[0] * (1 - 1e-9) or f.max() > fx[-1] * (1 + 1e-9):
        raise ValueError(f"{f.min():g}..{f.max():g} Hz lies outside the spectrum's {fx[0]:g}..{fx[-1]:g} Hz")
    return np.exp(np.interp(np.log(f), np.log(fx), np.log(sx)))


def ring_constants(ring_w, ring_fl, f0):
    """The free ring's c and kappa from its white part, c = L(df) df^2 / f0^2 with L = S_phi/2 in the
    1/f^2 region (model/stats.py's (2.6), (2.7), (2.4)), and its 1/f^3 corner fl / w (Hz)."""
    df = 1e6
    l_white = 10 * math.log10(ring_w / (2 * math.pi * df) ** 2 / 2)
    c = c_from_phase_noise(l_white, df, f0)
    return c, kappa(c), ring_fl / ring_w


def isf_from_kicks(x, dphi, dq):
    """Gamma(x) / q_max = dphi / dq sampled at phases x in [0, 1) of the cycle (rad/C), sorted by x, and
    the rms and dc of the sensitivity over the cycle (linear interpolation, periodic).

    Module note: a charge dq at phase x shifts the phase by Gamma(x) dq / q_max.
    """
    x = np.mod(np.asarray(x, float), 1.0)
    d = np.asarray(dphi, float) / dq
    if x.size < 8 or x.size != d.size or not np.all(np.isfinite(d)):
        raise ValueError("need at least 8 finite kicks, one phase each")
    order = np.argsort(x)
    x, d = x[order], d[order]
    if np.max(np.diff(np.concatenate([x, [x[0] + 1]]))) > 0.25:
        raise ValueError("the kicks leave a quarter of the cycle unsampled")
    fine = np.linspace(0, 1, 2000, endpoint=False)
    g = periodic(x, d, fine)
    return x, d, float(np.sqrt(np.mean(g ** 2))), float(np.mean(g))


def periodic(x, y, at):
    """Linear interpolation of samples y(x), x in [0, 1), periodic in x."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    xx = np.concatenate([x - 1, x, x + 1])
    yy = np.concatenate([y, y, y])
    return np.interp(np.mod(np.asarray(at, float), 1.0), xx, yy)
