# phase_buf: ring pair to a full-swing CMOS phase, averaged with its neighbours (x 9, plus 3 dummies)

Ports `vdd vss en inp inn out o1 nx` (cells/phase_buf.sch). Nine instances and three dummies sit in
`phases` (spice/phases.spice). Budget: the phase buffers with their averaging 7.5 mW at tt
(architecture, Noise and matching). History: docs/failures/phases-spacing-under-mismatch.md.

## What it does in the loop

A mirror-loaded NMOS pair (M1 on inn, diode side; M2 on inp; tail M3 on en) swings o1 low when
inp > inn. An inverter (M12, M13) makes y; a NAND2 of y and en (M6..M9) and an inverter (M10, M11)
drive the load, so out is high when inp > inn. The phase's rising edge follows o1's fall, which M2
pulls directly. en low: no tail current, out held low.

Averaged phases: o1 is a port, and RA joins it to port nx. In `phases`, phase k's nx is phase k+1's o1,
and ph7's nx is ph0's. So the eight o1 nodes form one closed resistor ring, and each phase's edge comes
from its neighbours' pair and mirror currents as well as its own. o1 is a current node (tens of kOhm),
so the ring costs little power. Buffer #9 (the divider's clock, on p0/n0) and the dummies on pairs 1..3
tie nx to their own o1: each o1 carries two RA ends, and each ring node carries one M1 and two M2 gates
(p nodes) or two M1 and one M2 (n nodes), as before (DR-5; tests/test_top_deck.py).

## Sizes and their reasons (each also beside its device in the schematic)

| device | size | reason |
|---|---|---|
| M1, M2 | nfet W=3 L=0.3 | 0.9 um2 for offset; a larger pair loads the ring (band_high at ss_hot) |
| M3 tail | nfet W=0.8 L=0.5, gate en | about 90 uA; 0.6 spread the edge more, 1.0 no less (16 samples, with the ring) |
| M4, M5 mirror | pfet W=2 L=0.15 | Lmin for a fast mirror pole (duty cycle); L=0.5 lost o1's swing |
| M13, M12 o1 to y | pfet W=4, nfet W=2 | small gates keep o1's fall fast; 6 / 3, with the others grown, took 7.58 mW |
| M8, M9 NAND PMOS | W=2.5 | unchanged from the second attempt |
| M6, M7 NAND NMOS | W=2.5 in series | with M10..M13 grown: 4.86 ps rms against 5.30 (16 samples) |
| M11, M10 output | pfet W=8 nf=2, nfet W=4 | 180 fF (4 lanes, route, wire); M11's kit sigma 5.35 mV against 6.17 at W=6 |
| RA | res_high_po W=1 L=40, about 12 kOhm | 37 kOhm, 2.8 kOhm and 19 kOhm at W=0.35 spread the phases more (16 samples, tt) |

## Measured (2026-12-22, drawn ring_core and ring_bias extracted)

| figure | value | run |
|---|---|---|
| largest spacing error of 30 samples, tt / ss_hot / ff_cold / sf_cold / fs_hot | 15.20 / 14.96 / 18.87 / 21.05 / 14.44 ps (limit 8) | `signoff sim signoff/plarx.toml phases --corner C -j 2 --out build/run/ph3/final_C` |
| the same, mean + 3 sigma | 16.91 / 16.49 / 21.40 / 22.13 / 17.00 ps | same runs |
| samples over 8 ps | 14 / 16 / 19 / 20 / 12 of 30 | same runs |
| mismatch in phase_buf only, tt / sf_cold: largest, rms | 12.26, 4.39 / 15.98, 5.70 ps | `python3 benches/blocks/phases_split.py --keep phase_buf --corner C` (build/run/ph3/avg_C/phase_buf) |
| mismatch in ring_core only, tt / sf_cold | 6.36, 2.10 / 9.10, 3.55 ps | `--keep ring_core` (build/run/ph3/avg_C/ring_core) |
| no mismatch, tt / sf_cold | 1.48, 0.88 / 2.88, 1.64 ps | `--keep none --seeds 1` (build/run/ph3/power_tt/none, build/run/ph3/avg_sf_cold/none) |
| phase buffers and averaging (vi_buf) in the loop bench, tt | 7.106 mW (limit 7.5; 6.584 before); power row 11.374 mW of 14, lock 1.426 us, step agreement 10.88 % | `signoff sim signoff/plarx.toml loop --corner tt -j 2 --out build/run/ph3/loop_tt` |
| one loaded phase buffer / buffer #9 / a dummy with its output open, sine drive, o1 tied to nx | 0.722 / 0.359 / 0.275 mW | `RUN_TAG=ph3 benches/blocks/ring_run.sh phase_buf_tt.sp` (build/run/ph3/phase_buf_tt) |
| duty cycle, delay, sine drive | 0.464, 422 ps | same run |
| input capacitance, inp (M2, Miller) / inn (M1) | 10.99 / 6.07 fF (12.22 / 5.31 before) | same run |
| one buffer's edge spread, the cell alone | 4.61 ps sigma_t (pair 1.84, 2.54; mirror 1.84, 2.22; M13 1.10; M11 0.98; M3 0.69; M6 0.57) | `python3 benches/blocks/phase_buf_offset.py --out build/run/ph3/offset` |

The ring's band rows with this cell (`signoff sim signoff/plarx.toml ring --corner C -j 2 --out build/run/ph3/ring_C`): band_high 1079.61 MHz at ss_hot (1088.67 before), band_low 390.60 MHz at ff_cold (385.94 before; limit 600), band_overlap 201.04 % at ss_hot and 160.76 % at ff_cold, divider_every_band 0 at both.

## What a reader must not change without re-running

- Any size, RA or the ring's order in spice/phases.spice: the phases bench at the five corners, the
  split at tt and sf_cold, phase_buf_tt.sp (power, input capacitance) and the ring bench at ss_hot and
  ff_cold (the ring's frequency depends on the buffers' input load).
- The orientation of buffer #9 and the dummies, and their nx tied to their own o1 (DR-5).

## What is weak

- The row is not met: the spacing error is still about twice the limit at every corner, 2.6 times at
  sf_cold. The failure note's Attempt 3 gives the analysis: a nearest-neighbour ring divides at most
  to about 0.42 what arises before it, and the stages after o1 are not averaged.
- The ring leaves about 0.7 of the spread (the linear model: 0.5). The inverter on o1, the NAND and the
  output stage come after o1 and are not averaged: 1.61 ps of the cell's 4.61 ps sigma_t.
- Duty cycle 0.46 at tt on a sine drive, not measured at the corners with this cell (the first cell gave
  0.38..0.40 at sf_cold, where the ring's common mode near 0.98 V starves the slow NMOS pair).
