# ring_bias: the ring's band path (filtered) and control path, apart

Ports `vdd vss en vctrl b4 b3 b2 b1 b0 ib_in byp vtb vtc slp` (cells/ring_bias.sch). Third cut (the jitter row's
third attempt, architecture, Noise and matching): the second cut drove every ring tail from one diode node, vtail, so
every device of this block reached the ring unfiltered at about 5 GHz/V (failure note: jitter, bias path over
budget). 54 devices (MOSFETs and resistors), of them 8 units of R35.

## What it does in the loop

    band tail (each stage)    = 7.6 I_bank,                 I_bank = (1 + code) I_u, I_u about 2.4 uA at tt
    control tail (each stage) = 0.94 x 8 x I_vi,            I_vi = Gm(code) (vctrl - V_GS,nat) + I_u
                                                            Gm(code) = 2 (1 + b2/4 + b3/2 + b4) / 85 kOhm

Band path. The reference (bias_gen's PTAT share and V_GS(M31)/RC, mixed in M29 and copied to the bank diode M34,
unchanged from the second cut) sets the bank unit; the bank (M2..M12) sums (1 + code) units into M18, and M19
copies them 1 x into the band diode M43. Its gate reaches the ring stages' band tails (W=64 L=1, 7.6 x M43)
through Rf (extra-high poly, about 1 MOhm) and M45 (20 pF of NMOS gate) with the tails' own gates: a low-pass near
7 kHz on every standing current of the reference and the bank. M44 bypasses Rf while byp is high: the logic
holds it high while vctrl_set drives vctrl (search, guard and gain counts) and from standby entry until lock is
reported after the wake (DR-21, docs/blocks/plarx_ctrl.md), so the band gate follows its diode whenever the band
moves or the ring restarts.

Control path. The native followers and their high-po resistors (the second cut's V-to-I at twice its current:
resistors halved, followers doubled) sink I_vi from nv; M35 senses it, its gate an lvt V_SG (M37, biased by one bank
unit through M38) below nv, so the followers keep their headroom up to vctrl 1.35 V. M39 copies 8 x into the control
diode M42, whose gate vtc the ring's control tails (W=64 L=1) mirror by 0.94. M35 and M39 are degenerated in the
mirror's ratio: R35 is eight units of R39 in series, so the copy holds 8 x at every current and corner, and the
mirror's and M38's channel noise reach vtc divided by about 2. The control tails carry what moves with vctrl and the
V-to-I's own standing current (what it carries at 0.35 V): at band 0, 0.85 V the control diode carries 151 uA and
the band diode 3.5 uA (ring_bias_tt.sp below). Moving that standing share into the band path (the plan's Noise and
matching) would need a filtered current subtracted at nv that tracks Gm(code) (vctrl_0 - V_GS,nat) at every corner;
it was not built: the control path's noise is its diode's channel noise, which falls only as the square root of
the diode's current (failure note, Attempt 3).

Standby. en low raises slp, which opens each ring stage's header: the ring stops while vtb and vtc stay where
they are, since the reference, bank, V-to-I and both diodes keep running (DR-21: the band gate behind its 7 kHz
low-pass must never be pulled and recharged).

## Sizes and their reasons

Each size's reason stands beside its device in cells/ring_bias.sch. The third cut's changes against the second:

| device | size | reason |
|---|---|---|
| M43 | nfet W=8.4 L=1 | band diode; the band tails mirror it by 7.6, the second cut's band share (4 x) at the ring's 1.9 times current |
| Rf | res_xhigh_po_0p35 L=136 (about 1 MOhm) | the low-pass's resistor: above the corner its own 4kTR falls as 1 / (R C^2); at 40 kOhm the band path gave 5.9 ps, at 320 kOhm 2.4 ps |
| M45 | nfet W=10 L=10 m=24 | the low-pass's capacitor, gate in inversion at 0.7 V: about 20 pF |
| M44 | nfet W=1 L=0.15 | the bypass; minimum size, so its charge on opening moves vtb by 0.15..0.18 mV (below) |
| R2, R4 / R3 / R5 | high-po 42.5 / 85 / 170 kOhm | the V-to-I at twice the second cut's current (Gm doubled, the same voltage) |
| M13, M16 / M14 / M25 | native W=16 / 8 / 4, L=0.9 | followers at twice the second cut's W and current: the same V_GS,nat |
| M15, M17, M26 | nfet W=2 L=0.15 | foot switches for twice the current |
| M35 | pfet W=4 L=0.5 m=16 | V-to-I sense at the second cut's current density, source on R35 |
| M39 | pfet W=4 L=0.5 m=128 | 8 x M35 into the control diode, source on R39 |
| R39 | res_high_po_2p85 L=0.6 (0.21 kOhm) | 44 mV at the lock point: gm R39 near 1 (L=0.5 left a body under the 0.35 um implant rule) |
| R35a..h | 8 x R39's unit in series (1.69 kOhm) | the mirror's degeneration in its ratio at every corner (one 12.8 um resistor held 7.78..8.29 of R39 over the corners); R39 alone, undegenerated M35, compressed the copy: 7 MHz over 1.15..1.35 V at sf_cold, band 8 |
| M42 | nfet W=68 L=1 nf=8 | control diode, 8.5 um fingers like the control tails' 8 um; its channel noise is the control path's largest |
| M23, M24 | minimum | slp = not en, to the four headers |

Removed from the second cut: the tail diode stack (M21, M40, M41), the enable switch and its twins (M20, M27, M36)
and vtail's pull-down (M22).

## Figures (schematic, tt unless named; runs by hand on 2026-12-22, commit ff3ec2d's cells)

| figure | value | run |
|---|---|---|
| ring at band 9, 0.85 V: frequency, ring_core, ring_bias, phases | 840.1 MHz, 2.810 mW, 0.594 mW, 6.814 mW (ideal 10 uA into ib_in) | RUN_TAG=jit3/ring12 benches/blocks/ring_tt.py --bands 9 --vc 0.85 |
| band and control diode currents at 0.85 V, bands 0 / 9 / 31 | 3.5 / 24.7 / 69.3 uA and 151.2 / 216.0 / 374.2 uA | RUN_TAG=jit3 benches/blocks/ring_run.sh ring_bias_tt.sp |
| supply current against vctrl 0.35 / 0.85 / 1.35 V, band 9 | 210.0 / 330.0 / 451.7 uA | the same |
| vctrl input capacitance, 1 MHz, bands 0 / 9 / 31 | 33.9 / 33.8 / 34.2 fF (17 fF in the second cut: the followers' W doubled) | the same |
| en input capacitance (with the twelve phase_buf on en_ring) | 92.7 fF | the same |
| local gain at sf_cold, band 8, 1.15..1.35 V against the chord over 0.45..1.35 V | 0.84 (784.9, 1067.1, 1131.7 MHz) | RUN_TAG=jit3/ring12 benches/blocks/ring_tt.py --corner sf_cold --bands 8 --vc 0.45,1.15,1.35 |
| standby (en low), ring supply, tt / ss_hot | 15.0 / 367.5 nA (the headers' leakage); ring_bias 159.5 / 145.1 uA (everything keeps running) | RUN_TAG=jit3 benches/blocks/ring_run.sh ring_wake_tt.sp tt ss_hot (commit 5003d3b's cells) |
| wake, bypass closed: vtb's step as the headers turn on, and back within 1 mV, tt / ss_hot | 11.9 mV, 1.49 ns / 13.2 mV, 1.82 ns | the same |
| wake, vtc within 1 %, tt / ss_hot | 6.2 / 8.1 ns | the same |
| wake, ring frequency within 1 % period by period, tt / ss_hot | 48.6 / 58.0 ns (final 751.6 / 597.9 MHz at band 8, 0.85 V) | the same |
| the bypass opening (byp falls, all else still): vtb's step, tt / ss_hot | -0.15 / -0.18 mV | the same |

The noise screening that chose these sizes, by variant and corner, is the failure note's Attempt 3 (jitter, bias
path over budget). The corner sweep of the second cut (ring_sweep.py, its band tables and drift table) was not run
again on this cut; the ring and model benches' rows at the five corners stand in the README.

## What a reader must not change without re-running

- The reference mix, the bank, any V-to-I branch, the mirror ratios or the diodes: the ring and model benches at
  the five corners (bands, overlap, drift) and benches/noise.py at tt and sf_cold.
- Rf, M45, M44: ring_run.sh ring_wake_tt.sp tt ss_hot (the wake and the bypass's kick) and the model bench
  (band path's jitter).
- R35, R39, M35, M39: ring_tt.py at sf_cold and ss_hot over 1.15..1.35 V (the copy's compression).

## What is weak

- The control path gives 7.8..12.1 ps of the jitter estimate at N = 12 (schematic, five corners) against its
  3 ps line: the control diode's own channel noise, at the current the band overlap and drift need.
- ring_bias draws 0.59 mW at band 9, 0.85 V, over the plan's 0.5 mW line (the 8 x copy: 0.40 mW with a 4 x copy,
  whose control path gave 10.75 ps at tt against 9.27).
- The standby ring leaks 0.37 uA through the headers at ss_hot.

## Drawn: layout/ring_bias.tcl

This section describes the layout of the final schematic of the split band and control paths (cells/ring_bias.sch
as changed in ff3ec2d; ports `vdd vss en vctrl b4 b3 b2 b1 b0 ib_in byp vtb vtc slp`): Rf in extra-high poly
(L = 136 um, about 1 MOhm), R39 and R35a..h, nine units of 2.85 um high-po at L = 0.6 um (R35 the eight in
series), M39 m = 128, M42 W = 68 L = 1 nf = 8, M43 W = 8.4. The sections above still describe the second cut.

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

Every resistor extracts at the schematic's length: Rf 135.97 um (of 136; the extra-high po snake's length
formula was fitted on Magic's extraction of four snakes, n = 2 to 12, all met exactly), R39 and each R35 unit
0.6 um, the V-to-I set 42.51 to 169.95 um, RC 74.99 um, R1 18.75 um (build/extracted/ring_bias.spice of `make
extract`, 2026-12-22, commit 8ee1f07).

The degeneration units. R39 and the eight units of R35 are one cell (high-po 2.85 um, one straight segment of
0.6 um), one orientation, side by side at a 3.33 um pitch in the order dummy, R39, R35a .. R35h, dummy; the
dummies are the same cell with both heads on vss. R39's and R35a's bottom heads are joined in metal1 and meet
vdd there, so that both legs start from one node; from there a metal3 strap 1 um wide runs over the vdd track to
vdd's column. R35a..h are in series by metal1 bars across neighbouring heads, at the top (r35_1, r35_3, r35_5,
r35_7) and at the bottom (r35_2, r35_4, r35_6) in turn, so that every unit has a unit or a dummy on each side
and no wire over its body. With an even count the last unit's far end, s35, is R35h's bottom head: a via1 array
and a metal2 jog take it to the right dummy's head, over which the s35 strap rises. R39's top head carries stacked
via arrays to the s39 strap. Both straps (metal3, 2 um) rise straight through the four p05 rows and meet each
row's source track through a via row; s35 and s39 never enter the channel.

R39 no longer lies under the array's centre (30.87 um from the ring's left side): R39, the eight units, a dummy
and M42 to its right take 48.9 um, so R39 at the centre would take the filter row about 8 um past the bank rows'
width, which sets the block's. R39 sits at 22.76 um and the s35 strap at 52.72 um, over each row's last M35.
The wire in series with R39 is about 1.6 ohm by hand (via arrays near 0.3 ohm, the strap near 0.5, each row's via
row 0.2, the four 0.3 um s39 tracks 0.63 ohm fed 8.1 um off their centre, 0.51 centre-fed; metal1 and metal2
0.125, metal3 0.047 ohm/sq; not extracted: signoff extracts capacitance only). R35's leg has about 3 ohm (the
seven joints near 0.15 ohm each, the jog 0.2, the strap and via rows 0.7, the four s35 tracks fed at their right
end 1.35), 0.2 % of its 1.69 kOhm against 0.8 % of R39's 0.21 kOhm. The schematic with 1.6 ohm in R39's leg and
3 ohm in R35's gives a control tail 0.13 to 0.46 % lower at bands 0, 9 and 31 (benches/drawn/ring_bias_dc.py,
copied to /tmp to read an edited copy of build/netlist/ring_bias.spice, five corners, 2026-12-22, commit 8ee1f07,
build/run/bias3/wire). M42's sources, up to 0.64 mA (ff_cold, band 31, vctrl 1.35 V: the control tail's 606 uA
over 0.94), reach the row's vss track through a via at each source contact's stub, and that track runs to the
channel's four vss columns at a few um.

M42 is drawn as ring_core draws the ring stage's control tail M8 (one kit cell, the schematic's fingers, a dummy
finger at each end on vss), so that the mirror's two ends share their diffusion and ends alike, 8.5 um fingers
against the tail's 8 um. Its dummy fingers have every terminal on vss. Magic's netlist gives one device whose
drain and source are one net that net's whole diffusion: vss's lands on a dummy of the ibin row and vdd's on one
of the p05 rows, both with every terminal on that supply, where it is harmless and benches/parallel.py drops the
device (at ac4f3c8 vss's landed on one of M45's units, whose drain, source and body are vss: harmless too). No device of ring_bias has both its source and its drain on a signal
net (build/extracted/ring_bias.spice at 8ee1f07, read by hand for devices with drain = source or an area above
three times their width): the trap of ring_core's pair dummies (failure note: the pair's dummies on the tail
doubled the tail's junction area in the extraction) is not in this drawing.

Wiring is as before. Each net has one metal2 track a row and one metal3 column in the channel at the right;
two nets share a column where their spans lie apart, and the script stops if they come within 1 um. Each row's
rail track runs across the whole row, so a supply line lies between two rows' lines across every ring side.
Ports: the analog ones (vdd vss vctrl ib_in vtc vtb) are on the bottom edge, the logic ones (en slp b0..b4) on
the top edge, and byp is on the left edge at the filter row.

Quiet nodes. vtb never enters the channel. The capacitor rows' gate lines and the filter row's line (M44's
source, Rf's end) meet one metal3 strap inside the rings at the left, which runs straight down to the port
and crosses only vss lines. byp comes in from the left edge to M44's gate, above the filter row, with a vss dummy
snake between its stub and Rf. vtc's column runs from the p05 rows down to M42 and the port, between two vss
columns, as vctrl's does. No logic track reaches the rows that vtc, vbd, vctrl, gp or nv span. The couplings
below are from the extraction (build/extracted/ring_bias.spice, `make extract`, 2026-12-22, commit 8ee1f07):

| node | wiring, all | to a logic line (en slp byp b0..b4) |
|---|---|---|
| vtb | 148.0 fF (146.6 to vss) | byp 28 aF, beside M44; none to the rest |
| vtc | 227.0 fF (121.8 to s39: M39's drain and source tracks side by side) | none |
| vctrl, gp, nv | 46.8, 158.1, 111.3 fF | none |
| s39, s35 | 201.3, 67.3 fF | none |
| vbd | 48.3 fF | byp 26 aF |
| vg, mix (the bank's gates) | 123.1, 164.5 fF | slp 8 and 4 aF |
| sum (the bank's summing node, before the filter) | 83.4 fF | b0..b4 26 to 104 aF, slp 98 aF, en 20 aF |

vtb to vdd is 0.72 fF (0.65 at ac4f3c8), vtb to vbd 0.69 fF (across Rf), vtb to vtc 30 aF, vtc to vbd 3.0 fF
(the filter row's lines of M43 and M42; 5.2 fF at ac4f3c8; vbd is filtered by Rf and M45 on its way to vtb).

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
this schematic (failure note: the drawn control diode carries 2 % more tail current than the schematic's, which
has the model's reasons and the change the schematic needs); open.

Rf, R39's length and R35's unit count (R35_N), the capacitor (W, L, count, units a row), both diodes' W and L,
M42's finger count, M35's and M39's counts and the number of p05 rows are variables at the script's top; the rows,
the units' joints and the straps follow them. Only the sizes above were drawn and checked.

The picture docs/layout_ring_bias.png comes from `$PYTHON_EXE docs/plots/layout.py ring_bias`, which reads
build/extracted/ring_bias.gds (make extract; 2026-12-22, commit 8ee1f07).

Not run on the drawing: any transient, noise or wake run on the extraction; wire resistance (above, by hand
only); antenna rules (signoff does not run them); mismatch.

What is weak: the DC difference above, open on the schematic. R39 sits 8.1 um off the array's centre (above).
Space stays empty beside the narrow rows (pl05, pl1, ibin, the native row, the resistors) and in the filter row
above the resistor units and M42, whose height Rf's 13.36 um segments set (more, shorter segments would widen
the block). The channel takes 22 of the 96.64 um width. The bank has no dummy rows above or below it, only
dummies at the ends of each row. byp's port is the only one on a side edge.

After any change to the script, re-run: make layout; `signoff run signoff/ring.toml --only drc,lvs`; make extract;
benches/drawn/ring_bias_dc.py at the five corners; then the whole `signoff run signoff/ring.toml`.
