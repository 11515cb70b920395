# ring_bias layout: the drawn control diode carries 2 % more tail current than the schematic's

Symptom: benches/drawn/ring_bias_dc.py (2026-12-22, layout of commit ac4f3c8, five corners) gave a worst
difference of 2.07 % against its 1 % limit. The band tail was within 0.50 % everywhere. The control tail was
high at every point of tt, ss_hot and fs_hot: 72.527 uA on the schematic, 74.028 uA extracted at ss_hot,
band 0, vctrl 0.35 V.

Cause: the schematic writes the control diode M42 as one finger, W = 68 nf = 1. The layout draws it as 8
fingers of 8.5 um, each with its own diffusion, so that its fingers are as wide as the control tails' (W = 64
nf = 8 in ring_stage). The kit's model of one 68 um finger and of eight 8.5 um fingers differ: at 208 uA
(tt) the diode's V_GS is 1.1 mV lower as one finger (an ngspice operating point of the two forms in /tmp,
2026-12-22), and the tails carry that much less in the schematic. A
copy of the schematic's netlist with M42 as W = 8.5 mult = 8 (as the layout draws it) brings the bench to
0.72 % at worst (fs_hot); as W = 68 nf = 8 (shared diffusion in the model), to 1.38 % (sf_cold). Both copies
were in /tmp, not kept.

Fix: not in the layout: one 68 um finger would make the filter row 68 um tall, and the 8.5 um fingers are the
tails' finger width, which the mirror needs. The schematic should write M42 as W = 8.5 L = 1 mult = 8. Open.
