* lpf (behavioural): ideal C1 || (R2 + C2) at the architecture's values, equation (2.8) of the
* top-down PLL method at N = 14, 250 MHz/V, 100 uA, 2.5 MHz, 70 deg (model/filter.py).
.subckt lpf vctrl vss
c1 vctrl vss 1.28p   ; the ripple pole, C2 / 31 at 70 deg
r2 vctrl z 9.1k      ; the zero with C2 (441 kHz) and the bandwidth, I_cp R2 K_vco / (2 pi N)
c2 z vss 39.8p       ; the integrating capacitor
.ends
