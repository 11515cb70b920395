# phase_buf: 43 % duty cycle from the mirror's slow edge

Symptom: first sizing (tail W=1 L=0.5, mirror PMOS L=0.3, NAND PMOS and NMOS W=1.5) gave phases at 43 %
duty cycle at 830 MHz; the lanes interpolate between phases and want 50 %.

Cause: o1 rises through the PMOS mirror (one more pole, about 150 ps) and falls through M2 directly
(about 100 ps); with a mid-rail NAND threshold the output's rising edge came late.

Fix: mirror at L=0.15 (faster pole) and a NAND with PMOS W=2.5 over NMOS W=1.5, whose lower threshold
meets the slow rising o1 earlier. The duty cycle is sizing-tuned at tt; corners will move it.

Run: benches/blocks/ring_tt.py --all, band 9, vctrl 0.85 V (801 MHz): duty 0.489..0.496 over the eight phases.
