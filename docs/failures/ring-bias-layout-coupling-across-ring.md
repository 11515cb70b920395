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

The drawing at commit 8ee1f07 (moved from the ring_bias block note; the block note now gives the present
figures and points here). Wiring and quiet nodes:

Wiring is as before. Each net has one metal2 track a row and one metal3 column in the channel at the right;
two nets share a column where their spans lie apart, and the script stops if they come within 1 um. Each row's
rail track runs across the whole row, so a supply line lies between two rows' lines across every ring side.
Ports: the analog ones (vdd vss vctrl ib_in vtc vtb) are on the bottom edge, the logic ones (en slp b0..b4) on
the top edge, and byp is on the left edge at the filter row.

Quiet nodes. vtb never enters the channel. The capacitor rows' gate lines and the filter row's line (M44's
source, Rf's end) meet one metal3 strap inside the rings at the left, which runs straight down to the port
and crosses only vss lines. byp comes in from the left edge to M44's gate, above the filter row, with a vss dummy
snake between its stub and Rf. vtc's column runs from the p05 rows down to M42 and the port, between two vss
columns, as vctrl's does. No logic track reaches the rows that vtc, vbd, vctrl, gp or nv span. The couplings
below are from the extraction (build/extracted/ring_bias.spice, `make extract`, 2026-12-22, commit 8ee1f07):

| node | wiring, all | to a logic line (en slp byp b0..b4) |
|---|---|---|
| vtb | 148.0 fF (146.6 to vss) | byp 28 aF, beside M44; none to the rest |
| vtc | 227.0 fF (121.8 to s39: M39's drain and source tracks side by side) | none |
| vctrl, gp, nv | 46.8, 158.1, 111.3 fF | none |
| s39, s35 | 201.3, 67.3 fF | none |
| vbd | 48.3 fF | byp 26 aF |
| vg, mix (the bank's gates) | 123.1, 164.5 fF | slp 8 and 4 aF |
| sum (the bank's summing node, before the filter) | 83.4 fF | b0..b4 26 to 104 aF, slp 98 aF, en 20 aF |

vtb to vdd is 0.72 fF (0.65 at ac4f3c8), vtb to vbd 0.69 fF (across Rf), vtb to vtc 30 aF, vtc to vbd 3.0 fF
(the filter row's lines of M43 and M42; 5.2 fF at ac4f3c8; vbd is filtered by Rf and M45 on its way to vtb).
