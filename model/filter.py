"""Loop filter synthesis: C1 || (R2 + C2) from a bandwidth and a phase margin.

Source: the top-down PLL method, section 2.2 "Loop stability", equation (2.8). As printed, (2.8)
carries a factor 2 pi too many in C1: with K_vco in Hz/V the loop gain is I_cp K_vco Z(s) / (N s)
(the detector's 1/(2 pi) and the oscillator's 2 pi cancel), so C1 takes I_cp K_vco, not
I_cp 2 pi K_vco. Only so does the method's own table 5 (PLL_RO: 28 kOhm, 6.4 pF, 330 fF for 50 uA,
1200 MHz/V, N = 64, 4 MHz, 65 deg) come out; see architecture.md, Loop.
"""
from dataclasses import dataclass
from math import cos, pi, radians, sqrt, tan


@dataclass(frozen=True)
class Filter:
    """The second-order passive filter: C1 from vctrl to vss, R2 in series with C2 beside it."""

    c1: float  # F
    c2: float  # F
    r2: float  # Ohm
    f_z: float  # Hz, zero 1 / (2 pi R2 C2)
    f_p: float  # Hz, pole 1 / (2 pi R2 C1 C2 / (C1 + C2))


def pole_zero(f_c, pm_deg):
    """Pole and zero angular frequencies placing the phase peak at w_c.

    Method, (2.8): w_p = w_c / (1 / cos(PM) - tan(PM)),  w_z = w_c^2 / w_p.
    Returns (w_p, w_z) in rad/s.
    """
    w_c = 2 * pi * f_c
    phi = radians(pm_deg)
    w_p = w_c / (1 / cos(phi) - tan(phi))
    return w_p, w_c**2 / w_p


def synthesize(i_cp, k_vco, n, f_c, pm_deg):
    """C1, C2, R2 for a gain-crossover f_c and phase margin pm_deg.

    Method, (2.8), with the 2 pi corrected (module note; K_vco in Hz/V):
        C1 = (w_z / w_p) I_cp K_vco / (w_c^2 N) sqrt(1 + (w_c/w_z)^2) / sqrt(1 + (w_c/w_p)^2)
        C2 = C1 (w_p / w_z - 1)
        R2 = 1 / (C2 w_z)
    i_cp in A, k_vco in Hz/V, n the divide ratio, f_c in Hz, pm_deg in degrees.
    """
    w_c = 2 * pi * f_c
    w_p, w_z = pole_zero(f_c, pm_deg)
    c1 = (w_z / w_p) * i_cp * k_vco / (w_c**2 * n) * sqrt(1 + (w_c / w_z) ** 2) / sqrt(1 + (w_c / w_p) ** 2)
    c2 = c1 * (w_p / w_z - 1)
    r2 = 1 / (c2 * w_z)
    return Filter(c1=c1, c2=c2, r2=r2, f_z=w_z / (2 * pi), f_p=w_p / (2 * pi))
