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
