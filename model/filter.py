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


def main(argv=None):
    """Size the loop filter from the gain and pump current measured at a corner (the model bench's figures).

    python3 -m model.filter --icp 111.97e-6 --kvco 241.87e6 --n 16 [--fc 2.5e6] [--pm 70] [--c1-in-place 0.379e-12]
    --c1-in-place is the capacitance the other blocks put on vctrl (the model bench's in-place C1 less lpf's own):
    lpf's drawn C1 is the synthesised C1 less it.
    """
    import argparse

    parser = argparse.ArgumentParser(description="loop filter from equation (2.8) of the top-down PLL method")
    parser.add_argument("--icp", type=float, required=True, help="pump current after trim, A")
    parser.add_argument("--kvco", type=float, required=True, help="local ring gain, Hz/V")
    parser.add_argument("--n", type=int, required=True, help="divide ratio")
    parser.add_argument("--fc", type=float, default=2.5e6, help="bandwidth, Hz (specification: 2.5 MHz)")
    parser.add_argument("--pm", type=float, default=70.0, help="continuous phase margin, deg (architecture: 70)")
    parser.add_argument("--c1-in-place", type=float, default=0.0, help="capacitance other blocks put on vctrl, F")
    args = parser.parse_args(argv)
    f = synthesize(args.icp, args.kvco, args.n, args.fc, args.pm)
    print(f"c1_pf = {f.c1 * 1e12:.4f}\nc1_drawn_pf = {(f.c1 - args.c1_in_place) * 1e12:.4f}\n"
          f"r2_kohm = {f.r2 / 1e3:.4f}\nc2_pf = {f.c2 * 1e12:.4f}\nfz_khz = {f.f_z / 1e3:.2f}\nfp_mhz = {f.f_p / 1e6:.3f}")


if __name__ == "__main__":
    main()
