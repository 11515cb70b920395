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

What was kept (cells/ring_bias.sch, the block note's size table). The tail diode is three devices of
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
