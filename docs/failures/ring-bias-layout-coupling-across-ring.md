# ring_bias layout: two rows' lines coupled across a shared ring side

Symptom: the first extraction of the split band and control paths (signoff extract, 2026-12-22) coupled slp to
vg, the bank's gates, by 1.18 fF, and vtc to vtb by 1.08 fF. slp's 1.8 V step at standby entry and exit would
move vg by about 0.5 mV (the schematic puts the bank's gates near 4.5 pF), and with it every unit of the bank
for as long as R1's low-pass takes to settle.

Cause: rows of one kind share a ring side. A row's lowest line other than its rail lies 1.5 um above that side,
and the highest gate line of the row below lies 0.8 um under it: two metal2 lines 2.3 um apart along the row,
with only the ring's metal1 between them. The rail's own metal2 track started at the ring's right side, so it
shielded only the channel.

Fix: each row's rail track (vss or vdd) runs across the whole row, with a via at each side. In the extraction
slp to vg fell to 8 aF and vtc to vtb to 20 aF (signoff extract signoff/ring.toml ring_bias, 2026-12-22).
