# phase_buf: ring pair to a full-swing CMOS phase (x 9, plus 3 dummies)

Ports `vdd vss en inp inn out` (cells/phase_buf.sch). Nine instances and three dummies sit in `phases`
(spice/phases.spice). Budget: the phase buffers 7.5 mW at tt (architecture, Noise and matching). History:
docs/failures/phases-spacing-under-mismatch.md (three attempts at the spacing row), phase_buf-duty-cycle.md.

## What it does in the loop

A mirror-loaded NMOS pair (M1 on inn, diode side; M2 on inp; tail M3 on en) swings o1 low when inp > inn.
An inverter (M12, M13) makes y; a NAND2 of y and en (M6..M9) and an inverter (M10, M11) drive the load, so
out is high when inp > inn. The phase's rising edge, the one the spacing is measured on, follows o1's fall,
which M2 pulls directly. en low: no tail current, out held low.

Buffer k (k = 0..3) on (p_k, n_k) gives phase k x 45 deg, buffer k+4 on (n_k, p_k) gives 180 + k x 45 deg;
buffer #9 on (p0, n0) is the divider's clock. Pairs 1..3 carry a dummy, the same cell with buffer #9's
output load, so every pair carries the same input load edge for edge (DR-5; tests/test_top_deck.py).

## Sizes and their reasons (each also beside its device in the schematic)

| device | size | reason |
|---|---|---|
| M1, M2 | nfet W=3 L=0.3, M1 on inn, M2 on inp | 0.9 um2 for offset; a larger pair loads the ring (band_high at ss_hot) |
| M3 tail | nfet W=0.8 L=0.5, gate en | about 90 uA; W=0.6 spread the edge 0.26 ps more, W=1.2 only 0.13 ps less for more ring load |
| M4, M5 mirror | pfet W=2 L=0.15 | Lmin for a fast mirror pole (duty cycle); L=0.5 lost o1's swing |
| M12, M13 inverter on o1 | nfet W=1.5, pfet W=3 | small gates keep o1's fall fast; 0.5/1 and 1/2 spread the edge more, 2/4 no less |
| M6..M9 NAND2 | pfet W=2.5, nfet W=1.5 in series | nfet W=3 moved the spread by 0.05 ps only |
| M10, M11 output | nfet W=3, pfet W=6 nf=2 | 180 fF (4 lanes, route, wire) in about 60 ps edges |

## Measured

| figure | value | run |
|---|---|---|
| largest spacing error of 30 mismatch samples, tt / ss_hot / ff_cold / sf_cold / fs_hot | 19.78 / 23.65 / 20.23 / 26.40 / 22.18 ps (limit 8); tt mean + 3 sigma 24.16 | phases bench, CI d8ea947-2core (README) |
| mismatch in phase_buf only, tt / sf_cold: largest, rms | 22.20, 6.19 / 33.13, 8.33 ps | `python3 benches/blocks/phases_split.py --keep phase_buf --corner C` (build/run/ph3/split_C, 2026-12-22) |
| mismatch in ring_core only, tt / sf_cold | 7.87, 2.61 / 13.16, 4.50 ps | `--keep ring_core`, same folders |
| no mismatch, tt / sf_cold | 1.78, 1.03 / 2.34, 1.43 ps | `--keep none`, same folders |
| the nine buffers and three dummies (vi_buf) in the loop bench, tt, 800 MHz | 6.584 mW (limit 7.5) | loop bench, CI d8ea947-2core |
| one loaded buffer / buffer #9 / a dummy with its output open, sine drive | 0.679 / 0.330 / 0.245 mW | `RUN_TAG=ph benches/blocks/ring_run.sh phase_buf_tt.sp` (build/run/ph/phase_buf_tt, 2026-12-21) |
| duty cycle, delay, sine drive | 0.433, 423 ps | same run |
| input capacitance, inp (M2, Miller) / inn (M1) | 12.22 / 5.31 fF | same run |
| one buffer's edge spread under the kit's mismatch | 4.69 ps sigma_t (pair 1.92, 2.31; mirror 1.88, 2.22; M13 1.05; M11 1.48; M6 0.97) | `python3 benches/blocks/phase_buf_offset.py` (build/run/ph/offset, 2026-12-21) |

## The averaged cell: built, measured, not kept

The spacing row's third attempt (DR-19) joined the eight buffers' o1 nodes in one resistor ring (RA,
res_high_po W=1 L=40, about 12 kOhm, port nx to the next phase's o1; o1 inverter 4/2, NAND NMOS 2.5, output
8/4; the cell at commit 64bc919). It took the worst spacing to 15.20 / 14.96 / 18.87 / 21.05 / 14.44 ps at
the five corners, still about twice the limit, at 7.106 mW. In the whole sign-off run with it (`signoff run
-j 6 signoff/plarx.toml` at commit 33964f4, 2026-12-22, six cores) it moved the ring's frequency by about 1 %
(band_low 387.23 against 383.40 MHz at fs_hot) and cost two rows: jitter at tt 12.19 ps against 11.81 (limit
12; ff_cold 15.95 against 14.84) and drift_margin at fs_hot 35.5 mV against 66.3 (limit 50; N = 12 held from
-40 C needs 0.386 V at 125 C). A row that stays out of reach with it (the failure note's Attempt 3: a
nearest-neighbour ring divides the spread at most to about 0.42) does not justify failing a met row, so the
second attempt's cell stays.

## What a reader must not change without re-running

- Any size: the ring bench at ss_hot and ff_cold (the ring's frequency depends on the buffers' input load),
  phase_buf_tt.sp (power, duty, input capacitance), phase_buf_offset.py, the phases bench, and the model
  bench at fs_hot (drift_margin sits 16 mV from its limit there).
- The orientation of buffer #9 and of the dummies in spice/phases.spice (DR-5).

## What is weak

- The spacing row is not met at any corner (signoff/pending); the buffers' share is the larger at tt, the
  ring's nearly equal at sf_cold.
- Duty cycle 0.433 at tt on a sine drive; the falling edge follows the mirror's slow rise. sf_cold, where the
  ring's common mode starves the slow NMOS pair, is the weak corner (0.38..0.40 with the first cell).
- The tail follows vdd and the process (its gate is en), so delay, duty and power move with the corner.
