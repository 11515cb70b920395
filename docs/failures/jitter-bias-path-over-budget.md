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
