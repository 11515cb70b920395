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

The drawing at commit 8ee1f07 (moved from the ring_bias block note; the block note now gives the present
figures and points here). How the nine units are drawn and wired:

The degeneration units. R39 and the eight units of R35 are one cell (high-po 2.85 um, one straight segment of
0.6 um), one orientation, side by side at a 3.33 um pitch in the order dummy, R39, R35a .. R35h, dummy; the
dummies are the same cell with both heads on vss. R39's and R35a's bottom heads are joined in metal1 and meet
vdd there, so that both legs start from one node; from there a metal3 strap 1 um wide runs over the vdd track to
vdd's column. R35a..h are in series by metal1 bars across neighbouring heads, at the top (r35_1, r35_3, r35_5,
r35_7) and at the bottom (r35_2, r35_4, r35_6) in turn, so that every unit has a unit or a dummy on each side
and no wire over its body. With an even count the last unit's far end, s35, is R35h's bottom head: a via1 array
and a metal2 jog take it to the right dummy's head, over which the s35 strap rises. R39's top head carries stacked
via arrays to the s39 strap. Both straps (metal3, 2 um) rise straight through the four p05 rows and meet each
row's source track through a via row; s35 and s39 never enter the channel.

R39 no longer lies under the array's centre (30.87 um from the ring's left side): R39, the eight units, a dummy
and M42 to its right take 48.9 um, so R39 at the centre would take the filter row about 8 um past the bank rows'
width, which sets the block's. R39 sits at 22.76 um and the s35 strap at 52.72 um, over each row's last M35.
The wire in series with R39 is about 1.6 ohm by hand (via arrays near 0.3 ohm, the strap near 0.5, each row's via
row 0.2, the four 0.3 um s39 tracks 0.63 ohm fed 8.1 um off their centre, 0.51 centre-fed; metal1 and metal2
0.125, metal3 0.047 ohm/sq; not extracted: signoff extracts capacitance only). R35's leg has about 3 ohm (the
seven joints near 0.15 ohm each, the jog 0.2, the strap and via rows 0.7, the four s35 tracks fed at their right
end 1.35), 0.2 % of its 1.69 kOhm against 0.8 % of R39's 0.21 kOhm. The schematic with 1.6 ohm in R39's leg and
3 ohm in R35's gives a control tail 0.13 to 0.46 % lower at bands 0, 9 and 31 (benches/drawn/ring_bias_dc.py,
copied to /tmp to read an edited copy of build/netlist/ring_bias.spice, five corners, 2026-12-22, commit 8ee1f07,
build/run/bias3/wire). M42's sources, up to 0.64 mA (ff_cold, band 31, vctrl 1.35 V: the control tail's 606 uA
over 0.94), reach the row's vss track through a via at each source contact's stub, and that track runs to the
channel's four vss columns at a few um.
