# ring_bias layout: slivers from off-grid coordinates

Symptom: Magic DRC via2.1a (width < 0.28 um), via.5a (metal1 over via1) and P+ poly.1a (xhrpoly width) on
5 nm high slivers.

Cause: track heights (sums of 0.7 um pitches and device widths) and the calibrated snake segment lengths
(22.1925 um and the like) fell between the 5 nm grid points, so a pad's two edges rounded apart and a snake's
halves landed on different grid points.

Fix: via centres and track heights are snapped to 5 nm before the pads are drawn; snake segments are chosen on
10 nm. Their lengths are set so that Magic's extracted L equals the schematic's (the contacts and bends take
2.2 to 4 um of the drawn length): extracted 84.99, 170.03, 340.03, 74.99 and 150.03 um.

The drawing at commit 8ee1f07 (moved from the ring_bias block note; the block note now gives the present
figures and points here). The resistors' extracted lengths:

Every resistor extracts at the schematic's length: Rf 135.97 um (of 136; the extra-high po snake's length
formula was fitted on Magic's extraction of four snakes, n = 2 to 12, all met exactly), R39 and each R35 unit
0.6 um, the V-to-I set 42.51 to 169.95 um, RC 74.99 um, R1 18.75 um (build/extracted/ring_bias.spice of `make
extract`, 2026-12-22, commit 8ee1f07).
