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

Since then (commit ff3ec2d) the schematic writes M42 as W = 68 L = 1 nf = 8, and the layout draws it as one kit
cell of eight 8.5 um fingers with a vss dummy finger at each end, as ring_core draws the ring stage's control tail
(layout/ring_bias.tcl, commit 8ee1f07). The bench still fails, as the copy above foresaw:
`benches/drawn/ring_bias_dc.py tt ss_hot ff_cold sf_cold fs_hot` (2026-12-22, commit 8ee1f07,
build/run/ring_bias_dc) gives 1.38 % at worst (sf_cold, band 0, vctrl 0.85 V: control tail 148.625 uA on the
schematic, 146.580 extracted); the band tail is within 0.50 %, the control tail within 0.47 % at tt.

The remaining cause is the kit's model, not the drawing. Its nfet_01v8 subcircuit adds a corner threshold shift
scaled by (0.035 x 7 / w + 0.965) and (0.001 x 56 / (w l) + 0.999), with w the device's whole width whatever nf
is, while Magic writes each finger as a device of its own, w = 8.5. A diode at 150 uA has a V_GS 0.87 mV higher as
W = 68 nf = 8 than as 8 x W = 8.5 at sf_cold, 0.89 mV lower at fs_hot, and the same at tt, where the shift is
zero (ngspice operating points, 2026-12-22, build/run/bias3/quirk). Copies of the bench in /tmp reading edited
netlists (2026-12-22, commit 8ee1f07): the extraction with M42 written back as W = 68 nf = 8 is within 0.72 % at
every corner (build/run/bias3/ext42); the schematic with only M42 written as the extraction writes it differs
from itself by up to 1.62 % (sf_cold; build/run/bias3/hyb). No drawing in fingers passes this bench against a
schematic that writes M42 with nf.

The same term sits in the schematic's mirrors to the ring: ring_stage writes its tails W = 64 nf = 8, which the
drawn ring_core extracts as eight devices of w = 8. In the bench copy that loads the tails as ring_core's
extraction writes them on the extracted side (w = 8 m = 8), the control tail is within 0.79 % but the band tail
moves by up to 2.23 % (sf_cold, band 0; build/run/bias3/dc_exp): M43 is one 8.4 um finger in both netlists, so the
schematic's band mirror carries the difference between a w = 64 and a w = 8 threshold shift, and the drawn one
does not.

Fix: in the schematics, not the layout. Writing every multi-finger device of these mirrors as its finger width
with mult = fingers (M42 W = 8.5 mult = 8; ring_stage's tails W = 8 mult = 8) gives the schematic the form that
Magic's extraction writes, and the kit's shift its per-finger width (not run: the schematics are not the layout's
to change; the bench's figures above bound what it would move). Open.
