# Jitter: the bias path into the ring's tail is ten times its budget

Symptom: the model bench's jitter estimate is 42.0 ps rms at tt (N = 12, 10 kHz..25 MHz) against the
specification's 12 ps, and 32.8..54.2 ps over the five corners. By source at tt, N = 12: bias 39.3 ps,
ring 14.8, pump 1.12, R2 0.74, divider and detector 0.15 (run: `python3 benches/noise.py --corner tt`,
build/run/noise/tt, 2026-12-21, on the ring_bias netlist of 05:46 that day).

Cause: vtail carries 41.5 nV/rtHz at 1 MHz (tt, N = 16), and the ring's frequency moves 5.6 GHz per volt
of vtail. The tail diode M21 gives 47 % of that noise, mostly flicker, and R1, the 150 kOhm of the bank's
low-pass, 33 % by its own thermal noise below its 2 MHz corner; bias_gen gives under 1 %. The ring's own
noise is also over its 6.5 ps line: L(1 MHz) of -83..-89 dBc/Hz against the -94 dBc/Hz of the jitter
allocation (DR-11).

Fix: not made yet; this is the first recorded attempt at the row. The next are a low-pass on vtail
between the tail diode and the ring's tails (a high-po resistor and a MIM capacitor with its corner well
below the loop bandwidth), a quieter tail diode (longer and wider), and a smaller R1 with a larger
capacitor. The ring's own share needs more current in the ring or larger devices, within the power row.
The row stands in signoff/pending with this figure.

Earlier estimate (bias_gen's block note, first cut; a rough estimate, not a run). The output's own thermal noise
(about 1 pA/rtHz, 1e-7 of 10 uA per rtHz) is a floor that no filter in bias_gen removes. If the ring's frequency
moved one-for-one with ib_ring (K = df/f / di/i = 1), 1e-7/rtHz at 800 MHz would give about -85 dBc/Hz at 1 MHz
offset, above the ring's whole -94 dBc/Hz budget, and bias noise above the 2.5 MHz loop bandwidth is not
suppressed by the loop. So ring_bias should low-pass what it mirrors from ib_in (an RC on its mirror gate), or
make the ring's sensitivity to ib_in small; a lower Rf pole in bias_gen helps only the core part (below about
2 MHz). The third attempt's band path does the first (Attempt 3).

## Attempt 2

Where the noise was. The first cut's schematic at tt (`PLARX_SCHEMATIC=1 python3 benches/noise.py --corner tt
--folder build/run/jit/sch_base_tt`, 2026-12-21) gave 39.61 ps at N = 12 (bias 37.20, ring 13.56) and
31.84 ps at N = 16 (bias 30.40), vtail 38.2 and 43.2 nV/rtHz at 1 MHz. Weighted by what the loop and the
ring make of each frequency (benches/blocks/vtail_share.py on that folder), the tail diode M21 held 53 % of
the bias path's variance at N = 12 (44 % its flicker) and R1 19 %; no other device held over 5 %.

What was screened. A .noise of vtail in plarx_ring at noise.py's first frozen point of each lock state
(schematic, tt, N = 12 and 16), weighted with the first run's loop weight, run by hand for each variant
(run folders build/run/jit/q_*, 2026-12-21; the deck is not kept, so these figures only rank the variants).
Bias path at N = 12 from 37.2 ps:

| variant | bias, ps | tail current at the lock point | kept |
|---|---|---|---|
| M21 as one W=12 L=1 device (its W/L, four times the area) | 30.5 | -36 %: the L=1 device does not mirror the L=0.5 ring tails | no |
| M21 as 2, 3, 4 devices of L=0.5 in series, W set for the first cut's tail current | 29.6, 28.2, 27.9 | within 1 % | 3 |
| the bank's units and diode W=2 L=4 (first cut's W/L at four times the area), R1 37.5 kOhm | 34.1 (alone) | same | yes |
| the same at W=3 L=6, R1 16.7 kOhm | 1.3 ps under W=2 L=4 | same | no: 2.25 times the bank's area |
| M18, M19 at W=8 L=1 | 0.3 ps under | -7 % (M19's output conductance) | no |
| M38 at twice its current | +1.2 ps | +15 % (V-to-I offset) | no |
| bank units at 2 uA, M19 copying 1 x (on the stack and W=2 L=4 bank) | 21.5 from 23.8 | -1 % | yes |
| V-to-I at twice its current (R2..R5 halved, followers doubled, M35 : M39 1 : 1) | 22.3 from 23.8 | +6 % | no: the V-to-I's knee, headroom and its gp pole need their corner runs again |
| tail mirror 8 in place of 16 (stack and M19, M39 doubled) | 19.7 from 23.8 | -14 % (M20's shared drop), +66 uW | no |

What was kept (cells/ring_bias.sch, the block note's size table at commit 493056e). The tail diode is three devices of
4 x W=5.3 L=0.5 in series, the first cut's W=6 L=0.5 at nine times the area; it keeps the ring tails' L, so
the tail current at the two lock points and the same vctrl stays within 2 % of the first cut's at all five
corners (screening deck), and within -4.4 % (fs_hot) .. +1.3 % with the bank below as well. The bank's
units and its diode are W=4 L=4 at 2 uA (M33 copies the mix twice, M19 copies the bank 1 x, M38 is one
unit), so the bank's channel noise is half as large against its current and its gates carry R1's
capacitor: R1 is 18.75 kOhm at the same corner near 2 MHz, an eighth of the first cut's thermal noise.
Runs on the kept cell (2026-12-21):

| run | command, folder | figures |
|---|---|---|
| schematic, tt | `PLARX_SCHEMATIC=1 python3 benches/noise.py --corner tt --folder build/run/jit/sch_a3_tt` | N = 12: 25.83 ps (bias 21.87, ring 13.70); N = 16: 19.41 (bias 16.87); vtail 19.5 / 21.6 nV/rtHz at 1 MHz |
| extraction, tt | `signoff sim signoff/plarx.toml model --corner tt -j 1 --out build/run/jit/model_a3_tt` | N = 12: 21.27 ps (bias 18.43, ring 10.56; 33.97 in CI 6a76420); bandwidth 2.532..2.697 MHz, phase margin 60.30 deg; drift_margin 442.5 mV, drift bandwidths 1.895 / 3.482 MHz (CI: 1.793 / 3.661) |
| extraction, sf_cold | `signoff sim signoff/plarx.toml model --corner sf_cold -j 1 --out build/run/jit/model_a3_sf_cold` | N = 12: 25.00 ps (bias 19.07, ring 16.12; 40.07 in CI 6a76420); bandwidth 2.448..2.665 MHz, phase margin 60.29 deg; drift_margin 179.5 mV, drift bandwidths 1.749 / 3.637 MHz (CI: 1.541 / 3.809) |
| extraction, ss_hot / ff_cold / fs_hot | the same with `--corner C --out build/run/jit/model_a3_C` | N = 12: 20.02 / 22.63 / 19.88 ps (bias 17.82 / 18.91 / 17.17, ring 9.02 / 12.40 / 9.94; CI 6a76420: 32.09 / 35.92 / 29.23); bandwidth 2.228..2.599 / 2.566..2.646 / 2.493..2.594 MHz, phase margin 60.22 / 59.51 / 60.69 deg; relock 1.14 us at ss_hot; drift_margin -360 / 346.2 / 34.9 mV (CI: -360.0 / 417.3 / -72.3), drift bandwidths 0 / 3.155, 1.905 / 3.566, 1.780 / 3.528 MHz |
| extraction, ss_hot, ring bench | `signoff sim signoff/plarx.toml ring --corner ss_hot -j 1 --out build/run/jit/ring_a3_ss_hot` | band_low 285.42 MHz, band_high 867.92 MHz, band_overlap 199.55 %, divider_every_band 0 (CI 6a76420: 296.48, 861.82, 201.85 %, 0) |
| drawn block | `signoff run signoff/ring.toml -j 1 --out build/run/jit/ring_toml_a3` | SIGNOFF PASS: zero DRC errors in both decks, LVS matched, the layout fault caught; band 0 at 0.45 V 296.8..438.8 MHz, band 31 at 1.25 V 917.1..1469.1 MHz over the five corners (CI 6a76420: 308.7..459.1, 910.7..1476.3); ring_bias 21,361 um^2 (19,206 before) |
| extraction, tt, loop bench | `signoff sim signoff/plarx.toml loop --corner tt -j 1 --out build/run/jit/loop_a3_tt` | lock 1.366 us, step agreement 3.1 %, power 8.687 mW, of it ring_bias 0.2825 mW at N = 16, band 15 (CI 6a76420: 1.446 us, 3.23 %, 8.635 mW, ring_bias 0.229 mW; its budget 0.3 mW) |
| power at band 8, 0.85 V, tt | `RUN_TAG=jit/power benches/blocks/ring_tt.py --bands 8 --vc 0.85` | ring_bias 0.223 mW (first cut 0.183, budget 0.3), 841.3 MHz |
| power-up, tt / ss_hot | `RUN_TAG=jit/a3 benches/blocks/ring_run.sh ring_powerup_tt.sp tt ss_hot` | bank gate within 1 % after 115.8 / 168.8 ns (first cut 105.6 / 147.3), the ring within 0.24 / 0.47 % at 295 ns |

The stack's gates load vtail, whose node sits in the loop: from vctrl to vtail the pole moved from 124 to
110 MHz (N = 12) and from 145 to 133 MHz (N = 16), 0.3 deg more lag at 2.5 MHz (an ac run of the screening
deck by hand, build/run/jit/ac_*, 2026-12-21).

A first step (the stacked diode and the W=2 L=4 bank at 1 uA, R1 37.5 kOhm; commit "tail diode as three
series devices") gave 28.09 ps on the schematic at tt (build/run/jit/sch_a2_tt) and 23.66 ps on the
extraction at tt (bias 21.12, ring 10.62; build/run/jit/model_tt); the kept cell adds the bank at 2 uA.

What is left. At N = 12 the bias path's variance is now spread: the V-to-I (M35 16 %, M38 10 %, M39 8 %),
the tail stack (25 %), R1 (8 %) and the bank with its mirror (19 %), almost all of it channel noise,
which falls only with current (vtail_share.py on build/run/jit/sch_a3_tt). The ring's own noise on the
extraction is 10.6 ps at tt and 16.1 ps at sf_cold (N = 12), so at sf_cold the row cannot be met by the
bias path alone.

Next step. Current where the noise is: the V-to-I at twice its current with M35 : M39 at 1 : 1 (about
1.5 ps off the bias path, tens of uW, its knee, headroom and gp pole checked at every corner), and the ring's
own noise (more current in the ring or larger devices, within the power row). The row stays in pending with
the extraction's figures above: 19.9..25.0 ps over the five corners, against 29.2..40.1 ps before. The
drift rows, pending before this attempt, stay pending; none of the model's or the ring's met rows was lost
at the corners run. The loop bench ran at tt only; the phases and spur benches and ring_sweep.py were not run on the kept
cell. ring_bias's power in the loop is within 6 % of its budget, so the next step's current must come
from a revised budget.

## Attempt 3: the band and control paths apart, the ring at its power line

The plan's section Noise and matching splits the bias into a band path (the bank and every standing current,
behind a low-pass at or below 250 kHz) and a control path (only what moves with vctrl), each with its own line of
the budget at N = 12 (band 1.5 ps, control 3, ring 6.5), and spends the ring's power line (3.4 mW).

What was screened. Each variant is a change to the schematics (cells/ring_stage.sch, cells/ring_bias.sch) run by
`PLARX_SCHEMATIC=1 python3 benches/noise.py --corner C --folder build/run/jit3/NAME` (schematic with the estimated
wire loads, 40 kicks except the first row, 2026-12-22); the ring alone by `benches/blocks/ring_tt.py` (band 9,
vctrl 0.85 V, ideal 10 uA, tt). Figures at N = 12 unless named; ring, band, control and total are the jitter
estimate's columns (ps rms).

| variant | ring | band | control | total | what it showed |
|---|---|---|---|---|---|
| base: the second cut on its extraction (20 kicks), build/run/jit3/base_tt | 13.81 | (bias 20.60, one path) | | 24.82 | the ring's own noise by part (ring_noise_read on the same run's files): the tails 54 % of its white noise and 97 % of its flicker (N = 12; 50 % and 97 % at N = 16): the tails' L and current are what scaling must reach |
| v3a: ring widths x 3 (pair 12, loads 36), band tail W=64 and control tail W=56 at L=1, a header; band diode ratio 8 behind Rf 40 kOhm and 20 pF; V-to-I at twice its current, copied 1 x into a control diode of ratio 8 | 13.60 | 5.85 | 14.60 | 20.84 | the tails at L=1 cut the flicker corner from 353 to 71 kHz, but the ring's own noise hardly fell: its power rose only 1.48 times (1.867 mW at 794 MHz); Rf (37 %) and the band diode (25 %) held the band gate's noise at 1 MHz, the control diode 88 % of vtc's |
| v3b: Rf 320 kOhm; control copy 4 x into a diode of ratio 2 | 14.70 | 2.36 | 7.11 | 16.52 | Rf's own noise above the corner falls as 1 / (R C^2): 82 % of the band gate's at 1 MHz; the control diode 84 % of vtc's |
| v3c: ring widths x 4 (pair 16, loads 48); band tail W=80; Rf 1 MOhm (extra-high poly, corner near 7 kHz) | 14.32 | 0.53 | 6.61 | 15.80 | band path under its line; the ring's c fell only 10 % (3.32e-15 s against 3.67e-15): wider loads cut the swing to 0.39 V (2.232 mW at 794 MHz); sf_cold: ring 16.47, control 6.90, total 17.88 |
| ring alone, loads and pair W (ring_tt, 2.23 mW each): 48/16, 24/16, 24/24, 32/24, 24/32, 24/40, 24/48 | | | | | 794, 930, 846, 797, 769, 702, 646 MHz; swing 0.39, 0.50, 0.50, 0.47, 0.51, 0.51, 0.52 V: narrower loads raise the swing and the speed, a wider pair adds the node capacitance that makes the ring draw more current at 800 MHz |
| loads 24, pair 32 (noise run v_24_32) against loads 24, pair 24 (v_24_24) | 11.48 / 14.46 | | | 12.80 / 16.85 | c 2.46e-15 against 3.10e-15 s: the pair is the lever |
| v3e: pair 40, loads 24, tails 96 / 64; copy 8 x through R39 alone | sf_cold 15.92 | 0.66 | 4.70 | 16.62 | at tt the search found a hole at N = 16 (800 MHz outside band 10's guard levels and its neighbour's): R39 (1.45 kOhm, not the 0.5 kOhm meant: the kit's high-po adds about 1 kOhm of heads) compressed the copy; at sf_cold band 8 moved 7 MHz over 1.15..1.35 V |
| R35 in M35's source at 8 x R39 (both 2.85 um high-po) | | | | | the copy stays 8 x at every current: band 8 at sf_cold 1017..1313 MHz over 0.45..1.35 V, local gain 0.84 of the chord at the top step; the control share then followed the second cut's (tail = 4 I_bank + 8 I_vi, times 1.9) |
| v3f: band diode ratio 7.6, control copy 4 x into a diode of ratio 1.9 | 9.86 | 0.22 | 10.75 | 14.64 | N = 16: 7.49, 0.21, 8.08, 11.08; sf_cold 14.23, 0.23, 14.01, 20.01; the control diode 54 % of vtc's noise at 1 MHz, M35, R35 and M38 33 % |
| v3g (kept): control copy 8 x into a diode of ratio 0.94 | 9.77 | 0.22 | 9.27 | 13.53 | N = 16: 7.59, 0.22, 6.90, 10.32; sf_cold 14.26, 0.23, 11.76, 18.53 (N = 16: 13.98); ring_bias 0.595 mW at band 9, 0.85 V (0.40 with the 4 x copy) |

What the screening shows.
- Band path: met with room (0.13..0.25 ps at the five corners on the schematic, build/run/jit3/model_sch_C) by a
  1 MOhm extra-high-poly resistor and 22 pF of gate: above its 7 kHz corner the resistor's own noise falls as
  1 / (R C^2) and every device before it as 1 / (R C)^2.
- Control path: 7.8..12.1 ps at the five corners (the same runs) against 3. Its noise is the control diode's own
  channel noise (54 % of vtc's at 1 MHz with the 4 x copy) and the mirror ahead of it (M35, R35, M38: a third),
  and the current it carries is what the band overlap and the drift rows need (DR-18: at most a fifth less). A
  diode's current noise relative to its current falls only as the square root of the current: 3 ps would take
  about ten times the control diode's current (2 mA more at the lock point, against ring_bias's 0.5 mW line), or
  degenerated control tails, for which the pair's common source has no room (DR-20: 0.21..0.45 V).
- Ring: 7.7..14.3 ps on the schematic (N = 12). Its own noise is held by its tails (61..63 % of its white noise in
  v3g at tt and sf_cold): a tail's current noise relative to its current falls with the tail's overdrive and its
  current, and the overdrive is bounded by the same common source. The ring at 2.8 mW (schematic, 837 MHz at band 9,
  0.85 V) is near its line once drawn; 6.5 ps would take about twice again.

Drawn and extracted. Both blocks were redrawn by their scripts for these sizes (layout/ring_core.tcl,
layout/ring_bias.tcl; signoff/ring.toml passes), then every row ran at the five corners: `signoff run -j 8
signoff/plarx.toml` on commit 32666db (2026-12-22), the run the README's Results name. Jitter at N = 12, ps rms:

| corner | ring | band | control | pump | R2 | divider and detector | total | ring's tails, % of its white noise |
|---|---|---|---|---|---|---|---|---|
| tt | 8.27 | 0.23 | 8.35 | 1.00 | 0.76 | 0.14 | 11.81 | 61 |
| ss_hot | 6.60 | 0.24 | 7.31 | 1.16 | 0.77 | 0.14 | 9.95 | 59 |
| ff_cold | 10.21 | 0.16 | 10.71 | 0.90 | 0.76 | 0.15 | 14.84 | 60 |
| sf_cold | 12.76 | 0.21 | 10.37 | 1.00 | 0.86 | 0.14 | 16.49 | 63 |
| fs_hot | 6.91 | 0.19 | 7.48 | 1.10 | 0.74 | 0.15 | 10.27 | 52 |

(23.16..32.96 ps in CI c222efc; the bias column is the bias node, both paths with their correlation, and equals the
control column to 0.01 ps.) The row is met at tt, ss_hot and fs_hot and missed at ff_cold and sf_cold, where the
control path's gain is largest (df/dvtc 5.16 and 4.81 GHz/V against 3.23 at tt) and the ring's own noise is
largest. On the way, the first drawn run (commit 868d97f) lost drift_margin at fs_hot (14.2 mV): the reference
mix's PTAT share went from 4/10 to 3/10 and RC from 75 to 68 kOhm (66.3 mV in the run above).

What is out of reach, and why. The band path is at a seventh of its line. The control path's noise is its diode's
and mirror's channel noise at the current the band overlap (30 %) and the drift rows need: at ff_cold and sf_cold
it would need about twice the control diode's current (ring_bias already draws 0.65 mW at tt, N = 16, against its
0.5 mW line), or degenerated control tails, which the pair's common source has no room for (DR-20). The ring's
own noise is held by its tails, whose overdrive the same common source bounds; ring_core draws 3.16 mW at tt
against its 3.4 mW line. The row stays in signoff/pending with the figures above (three attempts).

### ring_bias at the attempt's cells (moved from its block note)

The block note as it stood for the third cut, sections kept whole. Its figures were run on commit ff3ec2d's cells
(the bank reference's PTAT share 4/10, M28 m=4, and RC 75 kOhm; commit 32666db changed both, see Drawn and
extracted above), and its standby and wake rows on commit 5003d3b's cells. The present cell's figures are in the
block note. The note gave the bank unit as "about 2.4 uA at tt"; the schematic says about 2 uA; the bench reads
24.44 uA in the band diode at band 9 (ten units) on the present cell (`RUN_TAG=docs/rb
benches/blocks/ring_run.sh ring_bias_tt.sp`, 2026-12-22). The size table's M44 row gives the bypass's measured
step on opening (0.15..0.18 mV); the schematic's estimate beside M44 is 0.4 fC, 0.02 mV.
The same decks on the present cell (commit 32666db's schematic; build/run/docs/, 2026-12-22; the block note's
table) against the rows below: band 9, 0.85 V 836.5 against 840.1 MHz, ring_bias 0.592 against 0.594 mW; local
gain at sf_cold 0.84 both (782.1, 1065.0, 1129.8 MHz); in the wake deck (band 8, 0.85 V) ring_bias draws 324.5 /
288.9 uA in standby at tt / ss_hot against 159.5 / 145.1 uA on commit 5003d3b's cells, vtb steps 8.1 / 9.0 mV
against 11.9 / 13.2 mV, vtc settles in 3.6 / 4.6 against 6.2 / 8.1 ns, the ring in 18.6 / 16.1 against 48.6 /
58.0 ns (final 826.2 / 649.2 against 751.6 / 597.9 MHz), the bypass kicks vtb by -0.11 / -0.13 against -0.15 /
-0.18 mV; the headers' leakage is the same, 15.0 / 367.5 nA.

Ports `vdd vss en vctrl b4 b3 b2 b1 b0 ib_in byp vtb vtc slp` (cells/ring_bias.sch). Third cut (the jitter row's
third attempt, architecture, Noise and matching): the second cut drove every ring tail from one diode node, vtail, so
every device of this block reached the ring unfiltered at about 5 GHz/V (failure note: jitter, bias path over
budget). 54 devices (MOSFETs and resistors), of them 8 units of R35.

#### What it does in the loop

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

#### Sizes and their reasons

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

#### Figures (schematic, tt unless named; runs by hand on 2026-12-22, commit ff3ec2d's cells)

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
again on this cut; the ring and model benches' rows at the five corners stand in the datasheet (Figures).

#### What a reader must not change without re-running

- The reference mix, the bank, any V-to-I branch, the mirror ratios or the diodes: the ring and model benches at
  the five corners (bands, overlap, drift) and benches/noise.py at tt and sf_cold.
- Rf, M45, M44: ring_run.sh ring_wake_tt.sp tt ss_hot (the wake and the bypass's kick) and the model bench
  (band path's jitter).
- R35, R39, M35, M39: ring_tt.py at sf_cold and ss_hot over 1.15..1.35 V (the copy's compression).

#### What is weak

- The control path gives 7.8..12.1 ps of the jitter estimate at N = 12 (schematic, five corners) against its
  3 ps line: the control diode's own channel noise, at the current the band overlap and drift need.
- ring_bias draws 0.59 mW at band 9, 0.85 V, over the plan's 0.5 mW line (the 8 x copy: 0.40 mW with a 4 x copy,
  whose control path gave 10.75 ps at tt against 9.27).
- The standby ring leaks 0.37 uA through the headers at ss_hot.

### ring_core at the attempt's cells (moved from its block note)

The block note as it stood for the third cut, sections kept whole; its ring_tt.py figures were run with commit
ff3ec2d's ring_bias (the present ring_stage). The schematic's comment beside M1/M2 compares the pair with W=16
(c 3.3e-15 s, the screening's v3c); the note compared W=32 with W=24 (the noise runs v_24_32 and v_24_24 above).

Ports `vdd vss vtb vtc slp p0 p1 p2 p3 n0 n1 n2 n3` (spice/ring_core.spice); leaf `ring_stage` with ports
`vdd vss vtb vtc slp inp inn outp outn` (cells/ring_stage.sch). Budget 3.4 mW extracted at 800 MHz (architecture,
Noise and matching). Third cut (the jitter row's third attempt): two tails a stage, a header, the pair ten times
the second cut's width.

#### What it does in the loop

Four differential delay stages in a loop, closed with the inputs crossed once (stage x1 takes n3/p3): the one
inversion a differential four-stage ring needs. Each stage delays by T/8, so p0..p3 and n0..n3 are the eight
phases, 45 degrees apart. The frequency is set by the stage's tail current, the sum of two tails in parallel:
the band tail M7 mirrors ring_bias's band diode through the band path's 7 kHz low-pass (gate vtb), the control
tail M8 mirrors the control diode (gate vtc), which moves with vctrl. The header MH (gate slp) opens the stage's
supply in standby, so the ring stops while vtb and vtc stay put (DR-21).

Each ring node drives the next stage's gate, one M1 and one M2 gate of the phase buffers (phase k and k+4), and
one more buffer input (buffer #9 on pair 0, a dummy phase_buf on pairs 1..3): the same load on every pair (DR-5).
The level above adds 15 fF of estimated wire per node under `wire` (1 = on) for the schematic; the benches
simulate the drawn ring extracted.

#### Sizes and their reasons (each beside its device in the schematic)

| device | size | reason |
|---|---|---|
| M1, M2 input pair | nfet_01v8_lvt W=40 L=0.15 | ten times the second cut: its gates are most of the ring node's capacitance, so the ring draws about twice the current at 800 MHz and its own noise falls (c 2.5e-15 s at W=32 against 3.1e-15 at W=24 with the same power, tt, N = 12, schematic screening); Lmin for speed; lvt for the tails' headroom |
| M5, M6 diode loads | pfet_01v8_lvt W=24 L=0.35 | twice the second cut; at W=48 the swing fell to 0.39 V and the loads' own capacitance held the ring's noise (the failure note's Attempt 3) |
| M3, M4 cross-coupled | pfet_01v8_lvt W=8 L=0.35 | 1/3 of the diode: the latch's loop gain stays near 1/3 |
| M7 band tail | nfet_01v8 W=64 L=1 nf=8 | 7.6 x ring_bias's band diode; L=1: the tails held 97 % of the second cut ring's flicker (at L=0.5) |
| M8 control tail | nfet_01v8 W=64 L=1 nf=8 | 0.94 x ring_bias's control diode |
| MH header | pfet_01v8 W=96 L=0.15 nf=8 | on (slp low) with a few tens of mV across it; off in standby (lvt PMOS has no L=0.15) |

9 MOSFETs a stage, 36 in the ring.

#### Measured at tt (wire-loaded schematic, nine loaded buffers and three dummies, ideal 10 uA into ib_in)

`RUN_TAG=jit3/ring12 python3 benches/blocks/ring_tt.py --bands 0,9,31 --vc 0.35,0.85,1.35` (2026-12-22, commit
ff3ec2d's cells):

| band | f at 0.35 / 0.85 / 1.35 V, MHz | ring_core at 0.85 V | swing at 0.85 V | spacing error at 0.85 V |
|---|---|---|---|---|
| 0 | 296.2 / 443.7 / 577.5 | 1.229 mW | 1.164..1.600 V | 1.73 ps |
| 9 | 674.5 / 840.1 / 990.7 | 2.810 mW | 1.006..1.542 V | 0.85 ps |
| 31 | 1253.9 / 1448.4 / 1607.7 | 6.206 mW | 0.795..1.473 V | 0.62 ps |

The ring's own share of the jitter estimate and of its white noise by part (the tails hold 61..63 % at tt and
sf_cold) are in the failure note's Attempt 3 (jitter, bias path over budget); the ring's rows at the five corners,
on the drawn ring, in the datasheet (Figures).

#### What a reader must not change without re-running

- Any size here, the wire parameter or the phase buffers' load: benches/blocks/ring_tt.py, then the ring and model
  benches at the five corners.
- The tails' ratios to ring_bias's diodes (7.6 and 0.94): the bank and the V-to-I are scaled to them.
- The latch ratio M3/M5 (1/3): it guards the skewed corners against latching.

#### What is weak

- Its own noise: 7.7..14.3 ps of the jitter estimate at N = 12 on the schematic against the 6.5 ps line, most of it
  from the tails, whose overdrive the pair's common source bounds (DR-20).
- The input pair is at Lmin (flicker), forced by speed.
- The header leaks 0.37 uA in standby at ss_hot (docs/blocks/ring_bias.md).
