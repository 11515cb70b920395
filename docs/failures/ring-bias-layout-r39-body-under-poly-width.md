# ring_bias layout: R39 at L = 0.5 um breaks Magic's P+ poly.1a

Symptom: with the final schematic's R39 (res_high_po_2p85, L = 0.5 um) drawn by the kit's generator, Magic's
full rules give one error, "xhrpoly resistor width < 0.35um (P+ poly.1a)" at R39 (32.535, 59.565); the
kit's KLayout deck gives none (`signoff run signoff/ring.toml --only drc,lvs`, 2026-12-22, layout of commit
ac4f3c8). With L = 0.51 um the DRC is clean, but LVS fails: "XR39 is res_high_po W=2.85 L=0.5 in the schematic
and W=2.85 L=0.51 in the layout" (the same run, R39_L set to 0.51 in a working copy).

Cause: Magic extracts a high-po resistor's L as its body between the two contact heads plus 0.16 um (the kit's
tech file: `l=l+0.16`), so the generator draws a 0.5 um resistor with a 0.34 um body, and Magic checks that body
against the 0.35 um minimum width of its resistor layer in every direction. No drawing gives L = 0.5 um with a
body of 0.35 um or more, and LVS compares sizes within 1 %.

Fix: not in the layout. The script draws the schematic's 0.5 um (LVS matched, one DRC error) and takes R39's
length from one variable, R39_L. The schematic needs R39 of at least 0.51 um (R35 with it, to keep the pair's
ratio); then set R39_L (and R35_L) and re-run make layout and the checks.

Fixed in the schematic (commit ff3ec2d): R39 at L = 0.6 um, and R35 as eight units of that same resistor in
series. The layout draws all nine as one cell with a 0.44 um body (R39_L = 0.6, R35_N = 8 in layout/ring_bias.tcl,
commit 8ee1f07). `signoff run signoff/ring.toml -j 3 --out build/run/bias3/final` (2026-12-22, commit 8ee1f07):
DRC 0 in Magic's full rules and 0 in the kit's KLayout deck for ring_bias and ring_core, LVS matched (ring_bias 54
devices and 14 ports), every unit extracted at l = 0.6; the run's last line is SIGNOFF PASS. Closed.
