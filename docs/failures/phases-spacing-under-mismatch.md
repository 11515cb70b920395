# Phase spacing: every mismatch sample is over 8 ps

Symptom: the phases bench (30 fixed-seed mismatch samples a corner, ph0..ph7 at about 800 MHz with their
lane and route loads) gives a largest spacing error of 9.1..41.7 ps at tt, 14.1..39.0 at ss_hot,
11.4..33.1 at ff_cold, 19.0..53.2 at sf_cold and 11.1..38.8 at fs_hot, against the specification's
8 ps with no phase trim (`signoff sim signoff/plarx.toml phases --corner C`, 2026-12-21, wire-loaded
schematic, ring_bias of that day). Without mismatch the same bench gives 1.90 ps at tt.

Cause: device mismatch in the ring and the phase buffers. The ring's input pairs are lvt at minimum
length (W=4 L=0.15, chosen for speed: docs/failures/ring-input-pair-2lmin-too-slow.md), and each
phase_buf converts a 0.47 V differential swing to CMOS through small devices; an offset of a few mV at a
slope of about 1 V/ns at the buffer's input moves its edge by several ps. The bench does not yet separate
the ring's share from the buffers'.

Fix: not made yet; this is the first recorded attempt at the row (the bench itself). Next: a run with
mismatch in the buffers alone and in the ring alone to split the share, then larger input devices in
phase_buf (area scales the offset down by its square root) and a longer ring input pair where speed
allows. The row stands in signoff/pending with these figures.

## Attempt 2

Split (tt, drawn ring's extraction, 2026-12-21). `python3 benches/blocks/phases_split.py --keep BLOCKS`
runs the phases bench's own deck with the kit's mismatch switched off (mismatch_factor=0 on their
subcircuits) in the blocks not kept; the kept blocks keep the very draws of signoff's samples (seeds 1..30
are signoff's samples 1..30: with --keep all, seeds 1..4 gave signoff's 24.903, 17.358, 34.893 and
21.287 ps to the last digit). Run folders build/run/ph/split_tt/KEEP; rms over the 30 samples and 8
spacings:

| mismatch in | largest of 30, ps | rms, ps | command |
|---|---|---|---|
| everything (signoff) | 34.893 | 11.892 | `signoff sim signoff/plarx.toml phases --corner tt -j 2` (build/run/ph/base_tt) |
| phase_buf only | 27.737 | 10.186 | `--keep phase_buf` |
| ring_core only | 15.257 | 5.494 | `--keep ring_core` |
| ring_core's input pair only | 11.023 | 4.353 | `--keep ring_core --ring-off pfet_01v8_lvt,nfet_01v8` |
| ring_core's loads only | 9.768 | 3.379 | `--keep ring_core --ring-off nfet_01v8_lvt,nfet_01v8` |
| bias_gen, ring_bias, div only | 3.521 | 1.696 | `--keep bias_gen,ring_bias,div` |
| nothing | 3.500 | 1.70 | `--keep none` (seeds 1..4, equal) |

Less the systematic 1.7 ps rms, the buffers' random share is 10.0 ps rms and the ring's 5.2 (pair 4.0,
loads 2.9): the buffers' is the larger, and the ring's alone already reaches 15.3 ps.

Within the buffer, `python3 benches/blocks/phase_buf_offset.py` (each gate shifted 5 mV in turn, times the
kit's sigma; one buffer on a sine pair, phase_buf's block note, section Mismatch) predicts 10.64 ps rms for
a spacing against the 10.19 measured: the PMOS mirror M4/M5 gave 6.4 ps of one buffer's 7.5, since the
phase's rising edge followed o1's rise through the mirror. Tried (phase_buf_offset.py and phase_buf_tt.sp,
candidate netlists in build/run/ph/cand, tt; one buffer's sigma_t):

| change | sigma_t, ps | duty | cost |
|---|---|---|---|
| first cell | 7.52 | 0.492 | |
| mirror L=0.5 | 38.6 | 0.12 | o1's swing lost |
| tail W 0.6..2, mirror W 1..4, NAND NMOS W 1.5..3 (18 points) | 5.86 best | 0.46 | +0.21 mW a buffer |
| resistive (triode PMOS) first stage before the mirror stage | 5.91..11.90 | 0.44..0.48 | +0.11..0.19 mW; inputs 8.6..9.5 / 9.7..10.0 fF against 4.9 / 12.1 |
| inverter on o1 (W 0.42..2 / 0.84..4), M1 and M2 swapped, tail W 0.6..2 | 4.51..5.72 | 0.42..0.48 | +0.01..0.21 mW |
| same with a cascode on M2 and a larger pair | 4.07..4.81 | 0.44 | 17 / 10 fF inputs against 12 / 5 |

Kept in cells/phase_buf.sch: the inverter on o1 (M12, M13: W=1.5 / W=3), M1 on inn and M2 on inp, tail
W=0.8 (sigma_t 4.69 ps, 0.679 mW a loaded buffer against 0.623, input load 12.22 + 5.31 fF against
12.06 + 4.93). The phase's rising edge now follows o1's fall, which M2 pulls directly. With the kept cell
(`signoff sim signoff/plarx.toml phases --corner C -j 2`, build/run/ph/v1p_C; ring bench
build/run/ph/v1p_ring_ss_hot; 2026-12-21):

| figure | before (CI 6a76420) | kept |
|---|---|---|
| phase_spacing, tt | 34.89 (11.89 rms) | 27.74 (8.26 rms; 3 sigma 29.21) |
| phase_spacing, sf_cold | 57.75 | 39.86 (11.56 rms; 3 sigma 41.46) |
| phase_spacing, ss_hot | 41.12 | 26.91 (8.34 rms; 3 sigma 29.20) |
| phase_spacing, ff_cold | 33.92 | 29.79 (3 sigma 31.61) |
| phase_spacing, fs_hot | 35.97 | 27.55 (3 sigma 30.33) |
| phases without mismatch, tt (`--samples 0`) | 3.50 | 2.655 (band 16, 0.698 V, 791.25 MHz) |
| phase_buf's share alone, tt (`phases_split.py --keep phase_buf`) | 27.74, 10.19 rms | 22.59, 6.39 rms |
| power, lock, step agreement, tt (`signoff sim ... loop --corner tt -j 1`, build/run/ph/v1p_loop_tt) | 8.635 mW, 1.446 us, 3.23 % | 9.31 mW, 1.626 us, 5.18 % |
| model bench, ss_hot (`signoff sim ... model --corner ss_hot -j 1`, build/run/ph/v1p_model_ss_hot): drift_margin, phase margin, jitter, relock | -360.0 mV, 60.44 deg, 32.09 ps, 1.140 us | -360 mV, 60.48 deg, 32.16 ps, 1.14 us |
| band_high / band_low / band_overlap / div_errors, ss_hot (`signoff sim ... ring --corner ss_hot -j 1`) | 861.82 / 296.48 / 201.85 / 0 | 851.5 / 292.3 / 201.27 / 0 |

A first stage with resistive loads before the kept cell (nfet pair W=3 L=0.3 on inp and inn, tail W=1
L=0.5 on en, res_high_po W=0.69 L=11 or L=18 to vdd, its outputs into M1 and M2; candidate netlists
build/run/ph/cand/r1.spice and r4.spice, `phases_split.py --keep phase_buf --cell phase_buf=PATH`, tt,
build/run/ph/split_tt/phase_buf_r1 and _r4) gave 17.54 and 17.13 ps largest, 6.04 and 5.91 ps rms with
mismatch in the buffers alone (kept cell: 22.59, 6.39), at 0.929 and 0.893 mW a loaded buffer (0.679) and
7.2 + 7.0 and 8.1 + 7.6 fF of input load (12.2 + 5.3): not kept, about 3 mW more on the chip for 0.4 ps
rms; the first stage's own pair alone would hold about 4 ps rms of a spacing (an estimate: 6.7 mV of
differential sigma at 0.42 ps/mV, times sqrt(2)).

At sf_cold, the worst corner, with the kept cell (`phases_split.py --corner sf_cold`, build/run/ph/split_sf_cold;
with --keep all, seeds 1 and 2 gave signoff's 27.788 and 22.081 ps): mismatch in phase_buf only 30.923 ps
largest, 8.554 rms; in ring_core only 23.103, 7.765 rms; none 3.770, 2.126 rms. There the ring's share
nearly equals the buffers'.

The ring's input pair (not redrawn): `benches/blocks/ring_pair_speed.sh W L` (wire-loaded schematic,
ideal 10 uA, tt, the kept buffer; build/run/ph/ring_pair) gives 1379.8 MHz at band 31, 1.35 V and
846.2 MHz at band 9, 0.85 V with the drawn W=4 L=0.15; 1049.5 and 620.7 MHz (-24 %, -27 %) with W=8
L=0.3, the area that halves the pair's sigma. At ss_hot's 851.5 MHz top that would leave band_high near
650 MHz, against 800.

Not met: the row asks about 2.8 ps rms (8 ps as the largest of 240 spacings); the buffers' random share
is still about 6 ps rms and the ring's 5.2 at tt (8.3 and 7.5 at sf_cold). Next: a buffer whose first
stage gains before any mirror, with kit poly resistors as loads (the kit's res_high_po mismatch is
2.06 % over the square root of its area in um2, where a small-overdrive mirror turns 10 mV of threshold
into several per cent of current), so that about the input pair's offset alone remains; and a ring with a
larger input pair whose speed comes back from the bank's current (power row: 9.31 of 14 mW). Until both
shares fall about threefold the row stays pending.

The cell as the second attempt left it (its block note until the third attempt; `RUN_TAG=ph
benches/blocks/ring_run.sh phase_buf_tt.sp`, build/run/ph/phase_buf_tt, 2026-12-21): 0.679 mW a loaded
buffer, 0.330 mW buffer #9, 0.245 mW a dummy with its output open; duty 0.433 on a sine drive; 423 ps
delay; inputs 12.22 fF (inp, M2 with its Miller swing) and 5.31 fF (inn); 2.655 ps largest spacing error
without mismatch on the extraction (`signoff sim signoff/plarx.toml phases --corner tt --samples 0`,
build/run/ph/v1p_tt_nomm). The first cell (until 2026-12-21): 0.623 / 0.270 / 0.188 mW, duty 0.492, 389 ps,
inputs 4.93 / 12.06 fF, 5.772 mW for the block in the ring at 801 MHz (ring_tt.py --all, band 9, 0.85 V).

## Attempt 3: averaged phases (DR-19)

### The split of the third cut

The third cut's ring (input pair W=40 L=0.15 lvt) with the second attempt's buffer,
`python3 benches/blocks/phases_split.py --keep K --corner C --jobs 2 --out build/run/ph3/split_C/K`
(signoff's seeds 1..30; --keep none with seed 1 only, as it draws nothing; 2026-12-22, commit d8ea947):

| mismatch in | tt: largest, rms (ps) | sf_cold: largest, rms (ps) |
|---|---|---|
| phase_buf only | 22.203, 6.191 | 33.130, 8.332 |
| ring_core only | 7.872, 2.605 | 13.158, 4.504 |
| none (systematic) | 1.777, 1.026 | 2.336, 1.432 |

The ring's share fell with its tenfold pair (15.3 to 7.9 ps at tt); the buffers' did not move. The
systematic part is 1.03 ps rms at tt on this cut, not the 1.7 of the second attempt's.

### What each corner needs

Each share is the random part (rms less the systematic in quadrature): at tt the ring's 2.39 ps and the
buffers' 6.11, 6.56 together; at sf_cold 4.27 and 8.21, 9.25 together. The largest of 30 samples x 8
spacings was 2.8..4.0 times the rms in these runs (signoff's 19.78 and 26.40 ps over 6.64 and 9.36; the
splits' 22.20 / 6.19 = 3.59 and 33.13 / 8.33 = 3.98). Taking 3.6, 8 ps asks for 2.22 ps rms in all, so
a random part of 1.97 ps at tt and 1.70 at sf_cold beside the systematic.

| corner | random now | allowed | factor | area by scaling alone | with a perfect nearest-neighbour ring (x 0.42) on everything |
|---|---|---|---|---|---|
| tt | 6.56 ps | 1.97 ps | 3.3 | x 11: the ring (3.16 mW) and the buffers' own current (about 2.8 mW of their 6.58) to about 35 and 31 mW | factor 1.4 left: area and current x 2 |
| sf_cold | 9.25 ps | 1.70 ps | 5.4 | x 30: about 94 and 83 mW | factor 2.3 left: x 5.2 |

Scaling keeps the speed only if the current grows with the area, so power goes as area; the 180 fF
loads' 3.7 mW does not scale. Averaging: `python3 benches/blocks/averaging_ring.py` (a linear model of
eight nodes joined in a ring by R_A, each loaded by R_L; fixed-seed draws) gives the signal 0.63 and the
spacing errors 0.55 (a ring stage's) and 0.51 (a stage offset's) of their value at R_A = R_L, and at most
0.44 / 0.42 at R_A -> 0 (signal 0.02). A reciprocal network passes an error pattern of spatial order -1 as
it passes the signal (order 1), and a random pattern has such a part, so no resistor ring divides by
more than about 2.4. Averaging then has to be perfect and cover everything, the output stages included,
and still needs twice the area at tt and five times at sf_cold. Within 7.5 mW the row is out of reach.

### Candidates (tt, phases bench with mismatch, 2026-12-22)

A gain stage before the buffers, averaged at its outputs (not kept). A new cell on each ring pair: an
NMOS pair with res_high_po loads to vdd and averaging resistors from each output to the next pair's
(a3 to b0 and b3 to a0 close the ring of eight). The nine buffers and three dummies sit on its outputs.
- NMOS pair W=5 L=0.5, tail W=1 L=0.5 on en, loads and averaging W=1 L=22 (about 7 kOhm, R_A = R_L), 30
  samples: largest 19.66, rms 6.08 ps. Mismatch in the buffers only 18.15 / 5.65, in the new stage only
  5.10 / 1.75. vi_buf 7.65 mW at 800 MHz. The slope of a0 - b0 at its crossing was 2.75 V/ns against the
  ring pair's 2.95: no gain in slope (the pair limits on the ring's 0.62 V swing, and its loads and the
  buffers' inputs set the edge).
- Pair W=10 L=0.3, tail W=1.5, loads 14 um (about 4.9 kOhm), R_A = R_L or 2 R_L, the buffer's NAND, output
  and o1 inverter grown: 16 samples, rms 5.76 and 5.75 ps, slope gain 1.44 and 1.59, 8.30 mW. With the
  buffer's pair at W=1.5: 7.24 ps, 8.82 mW. With the buffer's mirror at W=4: 6.59 ps.
- Behind any of these the buffer stayed the largest share: `phase_buf_offset.py` on that buffer at the
  averaged nodes' swing (0.375 V amplitude) still gave 3.63 ps sigma_t, its mirror (1.67, 1.88) first, and
  at 0.8 V amplitude the first cell gave 2.86 ps sigma_t: its mirror and output stages hold it there at
  any input slope. A gain stage with averaging divides only what comes before the buffer, and costs
  1.1..2.3 mW that the 7.5 mW line does not have.

Averaging at o1 (kept). The eight buffers' o1 nodes joined in a ring by one res_high_po each (the
cell's RA, port nx to the next phase's o1). o1 is the node where the pair's and mirror's currents meet,
so the ring averages the ring's, the pair's and the mirror's errors. The ring costs about 0.02 mW
(6.72 against 6.71 mW with each RA from o1 to itself, below). These
runs wrote the sizes as parameters, and the kit then draws other values for signoff's seeds. So only
runs of the same netlist form compare, and all below come from one form (16 samples, tt,
build/run/ph3/cand/NAME, each a copy of the project with its candidate netlists, run by `python3
benches/blocks/phases_split.py --keep all --seeds 1-16 --jobs 2`; ring off = each RA from o1 to itself;
vi_buf from the phases bench's deck at seed 1's band and vctrl run 14 ns, its mean over 6..14 ns):

| variant | largest, rms (ps) | vi_buf, mW |
|---|---|---|
| RA W=1 L=40, ring off | 22.42, 7.41 | 6.71 |
| RA W=1 L=40, ring on | 13.98, 5.30 | 6.72 |
| RA W=0.35 L=20 (19 kOhm), off / on | 22.24, 7.29 / 16.48, 6.01 | 6.60 / 6.62 |
| RA W=1 L=8 (2.8 kOhm) / L=120 (37 kOhm), on | 17.50, 6.30 / 17.11, 6.21 | 6.82 / 6.86 |
| RA W=0.35 L=20, tail M3 W=1.0 instead of 0.8 | 16.98, 5.96 | 6.95 |
| L=40, M6/M7 W=3, M11 W=8, M10 W=4 | 12.83, 5.01 | 7.19 |
| L=40, M6/M7 W=2.5, M11 W=8, M10 W=4, M13 W=4, M12 W=2 (kept) | 12.75, 4.86 | 7.21 |
| W=0.35 L=20, M6/M7 W=3, M11 W=10, M10 W=5, M13 W=6, M12 W=3 | 13.60, 5.23 | 7.58 |

The ring leaves about 0.7 of the spread, not the linear model's 0.5. What arises after o1 is not averaged:
the inverter on o1, the NAND and the output stage hold 1.61 ps of the cell's 4.61 ps sigma_t in the offset
deck (the block's note, section Measured). o1 also swings 0.28..1.67 V, far beyond a linear range, though its edges overlap its
neighbours' (80-20 % fall 210 ps against the 156 ps spacing; the phases deck at tt without mismatch,
build/run/ph3/cand/o40/wave).

### Result

The averaged cell (cells/phase_buf.sch at commit 64bc919; not kept, below), `signoff sim signoff/plarx.toml phases
--corner C -j 2 --out build/run/ph3/final_C` (2026-12-22):

| corner | largest of 30 | mean + 3 sigma | over 8 ps | before (signoff run at commit 32666db) |
|---|---|---|---|---|
| tt | 15.20 | 16.91 | 14 | 19.78 |
| ss_hot | 14.96 | 16.49 | 16 | 23.65 |
| ff_cold | 18.87 | 21.40 | 19 | 20.23 |
| sf_cold | 21.05 | 22.13 | 20 | 26.40 |
| fs_hot | 14.44 | 17.00 | 12 | 22.18 |

The loop bench at tt (`signoff sim signoff/plarx.toml loop --corner tt -j 2 --out build/run/ph3/loop_tt`):
the phase buffers with their averaging 7.106 mW (6.584 before, limit 7.5), power row 11.374 mW, lock
1.426 us, step agreement 10.88 %. The ring bench (`signoff sim signoff/plarx.toml ring --corner C -j 2
--out build/run/ph3/ring_C`): band_high 1079.61 MHz at ss_hot (1088.67 before), band_low 390.60 MHz at
ff_cold (385.94 before).

The bench's cost: the phases bench's own bench_cpu_min summed over the 30 samples, the averaged cell
(build/run/ph3/final_C_2) and the second attempt's (commit d8ea947 in a copy of the tree, its run folders
copied to build/run/ph3/base/phases_C_2), run side by side on two cores each, 2026-12-22: tt 4.51 / 4.08, ff_cold 5.15 / 4.76, sf_cold
5.25 / 5.74, ss_hot 3.10 / 3.42, fs_hot 2.48 / 2.35 core-minutes; 20.49 against 20.36 in all, the same
within the machine's spread. Both runs gave the same figures as the runs above and as signoff's.

The split with the averaged cell (build/run/ph3/avg_C): tt phase_buf only 12.26 / 4.39, ring_core only 6.36 / 2.10,
none 1.48 / 0.88; sf_cold 15.98 / 5.70, 9.10 / 3.55, 2.88 / 1.64. The ring's share fell
by a fifth, the buffers' by about 30 % at both corners (compare loosely: the cell's resistor changes the kit's draws for signoff's seeds).

Not met, after three attempts: the largest error is 1.8..2.6 times the limit. By the analysis above no
nearest-neighbour averaging within the power line reaches it. The row stays in signoff/pending with
these figures. What could still move it, each beyond this attempt: a polyphase network, which tells the
error's order -1 from the signal's order 1; a trim of the spacing, which the specification rules out;
or more power than the plan's table holds.

### Not kept: the averaged cell cost two met rows

The whole sign-off run with the averaged cell (`signoff run -j 6 signoff/plarx.toml` on commit 33964f4, in a
clean clone, six cores, 2026-12-22; its last line `SIGNOFF FAIL plarx`) gave the phases figures above and
moved the ring's frequency by about 1 % (band_low 387.23 against 383.40 MHz at fs_hot, 390.60 against 385.94
at ff_cold): the averaging ring changes o1's swing, and with it the Miller load the buffers put on the ring.
Two rows that were met moved against their limits:

| row | second attempt's cell (CI d8ea947-2core) | averaged cell (commit 33964f4) | limit |
|---|---|---|---|
| jitter, tt / ff_cold / sf_cold | 11.81 / 14.84 / 16.49 ps | 12.19 / 15.95 / 15.99 ps | 12 |
| drift_margin, fs_hot | 66.3 mV | 35.5 mV (N = 12 held from -40 C at band 6 needs 0.386 V at 125 C) | 50 |
| drift_bandwidth_low, sf_cold | 1.563 MHz | 1.672 MHz | 1.875 |
| power | 10.954 mW | 11.374 mW | 14 |

Cause: drift_margin at fs_hot had 16 mV of room, and a 1 % move of the ring's curve against temperature
takes it; the jitter at tt moved over its limit with the new load and buffer sizes (not split by source in
this run). Fix: the second attempt's cell is kept (cells/phase_buf.sch as at commit d8ea947); the averaged
cell stays at commit 64bc919 with its figures here. It was not re-tuned for the drift row in this session:
doing so needs the ring_bias reference mix moved again (a drawn block) or a band choice with room for the
temperature drift. The phase_spacing row stays in signoff/pending with the kept cell's figures, and with
14.44..21.05 ps as the best seen.
