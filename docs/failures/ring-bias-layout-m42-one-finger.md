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

## The drawing at commit 8ee1f07 (moved from the ring_bias block note)

The couplings and quiet nodes are in ring-bias-layout-coupling-across-ring.md, the degeneration units' drawing
and their wire resistance in ring-bias-layout-r39-body-under-poly-width.md, the resistors' extracted lengths in
ring-bias-layout-off-grid.md. Commit 32666db then changed M28 (m=3) and RC (68 kOhm) in the schematic and the
script; signoff/ring.toml passed on it (README, Results); the figures below were not all run again there.

This section describes the layout of the final schematic of the split band and control paths (cells/ring_bias.sch
as changed in ff3ec2d; ports `vdd vss en vctrl b4 b3 b2 b1 b0 ib_in byp vtb vtc slp`): Rf in extra-high poly
(L = 136 um, about 1 MOhm), R39 and R35a..h, nine units of 2.85 um high-po at L = 0.6 um (R35 the eight in
series), M39 m = 128, M42 W = 68 L = 1 nf = 8, M43 W = 8.4. (The block note's other sections then still described the second cut.)

ring_bias is drawn in Magic by one Tcl script: 96.64 x 256.3 um, 24,768 um^2 by signoff (the drawing of commit
ac4f3c8, with R35 as one 12.8 um resistor and M42 as eight separate fingers: 96.6 x 257.2 um, 24,857 um^2; the
first screening sizes' drawing, commit 7fadafa: 96.6 x 221.2 um, 21,381 um^2). `signoff run signoff/ring.toml
-j 3 --out build/run/bias3/final` (2026-12-22, this branch at commit 8ee1f07: ring_bias's script of that commit,
ring_core's as merged from main up to f7e627c) ends `SIGNOFF PASS ring: 5 passed; not applicable: lock, lef,
rebuilt, goals`:

- DRC: Magic's full rules 0 and the kit's KLayout deck 0, for ring_bias and ring_core. R39 and the R35 units have
  a 0.44 um body (L - 0.16), within P+ poly.1a's 0.35 um (failure note: R39 at L = 0.5 um breaks Magic's P+
  poly.1a).
- LVS: ring_bias "54 devices and 14 ports match"; ring_core "36 devices and 13 ports match".
- pex: ring_bias 2,076 fF of extracted wiring (2,071 fF at ac4f3c8); ring_core 741.2 fF.
- spec, the block alone (extracted ring_core and ring_bias, with the phase buffers): band 0 at 0.45 V at most
  390.58 MHz (ff_cold; limit 600), band 31 at 1.25 V at least 1107.67 MHz (ss_hot; limit 800); the corners item
  passed.
- faults: the planted layout fault (it patches ring_core) is caught by LVS.

Floor plan, bottom to top. Rows of one kind share the ring side between them. The script's header gives the
device orders.

| rows | devices | why there |
|---|---|---|
| cap, 4 rows of 6 | M45: 24 x nfet W=10 L=10, gate vtb | the filter's capacitor in the quiet corner, beside the vtb port |
| filter | M44; Rf (10 extra-high po segments of 13.36 um) between two vss dummies of its kind; M43; R39, R35a..h (one cell, 2.85 x 0.6 um) between two vss dummies of that cell; M42, one kit cell of 8 fingers W=8.5 L=1 with a vss dummy finger at each end | vtb stays in this corner; the units under the M35/M39 array; M42 at the right end, next to the vtc and vss columns |
| p05 x 4, pl05, pl1 (one n-well) | M35/M39 in four rows of 39 x 4, 35, 39 x 4, four times (4 M35 and 32 M39 a row, a dummy at each end); M19/M18 (19 18 18 19, x 2) and M37; M29/M33/M30 | M39's drains (vtc) one row above M42 |
| ibin | M1/M28 (A A B repeated), M31, M32 | the reference |
| nvt | natives in W=4 fingers: M13 4, M14 2, M16 4, M25 1 | the row no taller than the mirrors |
| res | R2 R3 R5 R4 (4 8 16 4 segments near 11 um), RC, R1, dummies | beside the natives and the bank |
| bank, 4 rows | as the second cut: point-symmetric, every centroid but M38's at the centre | |
| sw, inv | M26 M15 M17, M8..M12, M24; M23 | the logic at the top, next to its ports |

M42 is drawn as ring_core draws the ring stage's control tail M8 (one kit cell, the schematic's fingers, a dummy
finger at each end on vss), so that the mirror's two ends share their diffusion and ends alike, 8.5 um fingers
against the tail's 8 um. Its dummy fingers have every terminal on vss. Magic's netlist gives one device whose
drain and source are one net that net's whole diffusion: vss's lands on a dummy of the ibin row and vdd's on one
of the p05 rows, both with every terminal on that supply, where it is harmless and benches/parallel.py drops the
device (at ac4f3c8 vss's landed on one of M45's units, whose drain, source and body are vss: harmless too). No device of ring_bias has both its source and its drain on a signal
net (build/extracted/ring_bias.spice at 8ee1f07, read by hand for devices with drain = source or an area above
three times their width): the trap of ring_core's pair dummies (failure note: the pair's dummies on the tail
doubled the tail's junction area in the extraction) is not in this drawing.


Extracted against the schematic at DC: `benches/drawn/ring_bias_dc.py tt ss_hot ff_cold sf_cold fs_hot`
(2026-12-22, commit 8ee1f07, build/run/ring_bias_dc), as at ac4f3c8: one ring stage's band tail (W=64 L=1 nf=8
on vtb) and control tail (W=64 L=1 nf=8 on vtc) on both netlists, drains at 0.9 V, bands 0, 9 and 31 at vctrl
0.35, 0.85 and 1.35 V. It fails: worst difference 1.38 % against its 1 % limit (sf_cold, band 0, vctrl 0.85 V:
control tail 148.625 uA on the schematic, 146.580 uA extracted). The band tail is within 0.50 % everywhere
(sf_cold, band 31: 475.672 / 473.291 uA). The control tail is within 0.47 % at tt and 0.19 % at ss_hot, and
0.53 % high at fs_hot, 0.93 % low at ff_cold and 1.38 % low at sf_cold. The cause is how the kit's model reads
M42, not the drawing: the schematic's W = 68 nf = 8 and the extraction's eight devices of 8.5 um differ in the
kit's corner threshold shift, which it scales by the device's whole W (a diode at 150 uA: V_GS 0.87 mV higher
as W = 68 nf = 8 than as 8 x 8.5 um at sf_cold, 0.89 mV lower at fs_hot, equal at tt; ngspice operating points,
2026-12-22, build/run/bias3/quirk). The extraction with M42 written back as the schematic writes it is within 0.72 % at every corner
(fs_hot, control, band 31, vctrl 0.35 V), and the schematic with M42 written as the extraction writes it differs
from itself by up to 1.62 % (sf_cold) (copies of the bench in /tmp reading edited netlists, 2026-12-22, commit
8ee1f07, build/run/bias3/ext42 and build/run/bias3/hyb). No drawing in fingers passes this bench against
this schematic (this note, above: the model's reasons and the change the schematic needs); open.

Rf, R39's length and R35's unit count (R35_N), the capacitor (W, L, count, units a row), both diodes' W and L,
M42's finger count, M35's and M39's counts and the number of p05 rows are variables at the script's top; the rows,
the units' joints and the straps follow them. Only the sizes above were drawn and checked.

The picture docs/layout_ring_bias.png comes from `$PYTHON_EXE docs/plots/layout.py ring_bias`, which reads
build/extracted/ring_bias.gds (make extract; 2026-12-22, commit 8ee1f07).

Not run on the drawing: any transient, noise or wake run on the extraction; wire resistance (by hand only, ring-bias-layout-r39-body-under-poly-width.md); antenna rules (signoff does not run them); mismatch.

What is weak: the DC difference above, open on the schematic. R39 sits 8.1 um off the array's centre (ring-bias-layout-r39-body-under-poly-width.md).
Space stays empty beside the narrow rows (pl05, pl1, ibin, the native row, the resistors) and in the filter row
above the resistor units and M42, whose height Rf's 13.36 um segments set (more, shorter segments would widen
the block). The channel takes 22 of the 96.64 um width. The bank has no dummy rows above or below it, only
dummies at the ends of each row. byp's port is the only one on a side edge.

After any change to the script, re-run: make layout; `signoff run signoff/ring.toml --only drc,lvs`; make extract;
benches/drawn/ring_bias_dc.py at the five corners; then the whole `signoff run signoff/ring.toml`.

