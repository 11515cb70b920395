"""The linear loop: open-loop gain, bandwidth, phase margin (continuous and sampled), phase step.

Source: the top-down PLL method, section 2.2 "Loop stability" (the linearised loop whose filter
(2.8) sizes; figure 3 is the filter), with K_vco in Hz/V so that the detector's 1/(2 pi) and the
oscillator's 2 pi cancel (architecture.md, Loop). The sampled margin adds the detector's
sampling lag T_ref/2 and the reset and divider delay t_d (design-review DR-4).
Units: A, Hz/V, Ohm, F, s; angles in degrees.
"""
from importlib import import_module
from math import degrees, pi

import numpy as np


def _control():
    """python-control, imported on first use: with scipy and matplotlib it takes about 2 s of CPU, which every
    phases sample paid (150 a CI run) through benches/ring.py -> benches/calibrate.py -> this module."""
    return import_module("control")


def impedance(filt):
    """Z(s) of C1 || (R2 + C2), vctrl to vss (the method's figure 3).

    Z(s) = (1 + s R2 C2) / (s (C1 + C2) (1 + s R2 C1 C2 / (C1 + C2)))
    """
    control = _control()
    c1, c2, r2 = filt.c1, filt.c2, filt.r2
    return control.tf([r2 * c2, 1], [r2 * c1 * c2, c1 + c2, 0])


def open_loop(i_cp, k_vco, n, filt):
    """Continuous open-loop gain from reference phase to fb phase, G(s) = I_cp K_vco Z(s) / (N s).

    I_cp / (2 pi) is the detector and pump gain (A/rad), 2 pi K_vco / s the oscillator (rad/s/V),
    1/N the divider: the two 2 pi cancel.
    """
    control = _control()
    s = control.tf("s")
    return i_cp * k_vco * impedance(filt) / (n * s)


def crossover(g):
    """Gain-crossover frequency f_c (Hz), where |G(j 2 pi f_c)| = 1, from python-control's margins."""
    control = _control()
    _, _, _, _, w_c, _ = control.stability_margins(g)
    if not np.isfinite(w_c):
        raise ValueError("the open-loop gain never crosses unity")
    return w_c / (2 * pi)


def phase_margin(g):
    """Continuous phase margin (deg): PM = 180 + arg G(j w_c)."""
    control = _control()
    _, pm, _, _, _, _ = control.stability_margins(g)
    return pm


def sampled_phase_margin(g, t_ref, t_d=0.0):
    """Phase margin (deg) of G(s) exp(-s T_ref/2) exp(-s t_d): the sampled detector and a delay t_d.

    A pure delay leaves |G| and so w_c unchanged and adds phase -w_c (T_ref/2 + t_d):
    PM_sampled = PM - 360 f_c (T_ref/2 + t_d) = PM - 180 f_c/f_ref - 360 f_c t_d   (DR-4).
    """
    return phase_margin(g) - degrees(2 * pi * crossover(g) * (t_ref / 2 + t_d))


def delay(tau, order=3):
    """exp(-s tau) as a Pade approximant, in state space (for the time-domain responses).

    Order 3 holds the phase of exp(-j w tau) to 1e-8 deg at w_c for tau = 11 ns and stays close far
    past the loop's bandwidth (w tau << 1); higher orders overflow in SI units (s ~ 1e7..1e9).
    """
    control = _control()
    num, den = control.pade(tau, order)
    return control.ss(control.tf(num, den))


def closed_loop(g, t_ref=None, t_d=0.0):
    """fb phase over reference phase: H(s) = G D / (1 + G D), D = exp(-s (T_ref/2 + t_d)) or 1.

    With t_ref None the loop is continuous (D = 1); else D is delay()'s approximant of the lag.
    """
    control = _control()
    g = control.ss(g)
    if t_ref is not None and t_ref / 2 + t_d > 0:
        g = g * delay(t_ref / 2 + t_d)
    return control.feedback(g, 1)


def phase_step(i_cp, k_vco, n, filt, t, t_ref=None, t_d=0.0):
    """fb phase after a unit reference phase step at t = 0, on the time grid t (s).

    theta_fb(t) / theta_step = L^-1{ H(s) / s }, H from closed_loop(); tends to 1 (type-2 loop).
    Returns an array shaped like t; the transistor loop's step is compared with it (step_agreement).
    """
    control = _control()
    h = closed_loop(open_loop(i_cp, k_vco, n, filt), t_ref, t_d)
    t = np.asarray(t, float)
    return np.asarray(control.step_response(h, T=t).outputs).reshape(t.shape)
