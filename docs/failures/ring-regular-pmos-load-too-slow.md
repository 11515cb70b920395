# ring: regular-Vt PMOS loads gave a 1.1 V swing and a slow ring

Symptom: first sizing of ring_stage (NMOS pair W=2..4 L=0.15..0.3, pfet_01v8 diode W=6 + cross-coupled W=4,
L=0.15..0.3, 15 fF wire + 15 fF buffers a node): 520 MHz at 210 uA a stage, the low level at 0.67 V
(swing 1.1 V), and the ring stopped gaining speed above 250 uA a stage (728 MHz at 400 uA).

Cause: the kit's regular PMOS needs about 1 V of Vsg at a few hundred uA, so the diode load's low level,
and with it the swing, grew with the current: f ~ I / (C swing) hardly moved.

Fix: lvt PMOS loads (pfet_01v8_lvt, L=0.35, its minimum): diode W=12, cross-coupled W=4. Swing 0.47 V at
800 MHz, 801 MHz at 176 uA a stage with all nine buffers and the dummies loading the ring.

Run: benches/blocks/ring_tt.py --all, band 9, vctrl 0.85 V: f_mhz = 801.1, swing 1.058..1.527 V, ring 1.265 mW.
