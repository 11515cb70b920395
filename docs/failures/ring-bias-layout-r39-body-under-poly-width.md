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
ratio); then set R39_L (and R35_L) and re-run make layout and the checks. Open.
