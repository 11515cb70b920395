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
