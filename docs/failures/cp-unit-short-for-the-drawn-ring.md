# cp: the 15-segment pump's top code gave 1.77 MHz of bandwidth on the drawn ring at ss_hot

Symptom. On the extraction of the first drawn ring (the run of commit 24d7000, 2026-12-21) the ring's gain at
ss_hot, N = 16, fell to 104 MHz/V near the top of its range, and the pump's top code 31 then gave 1.77 MHz of
bandwidth, under the bandwidth row's 1.875 MHz.

Cause. R_twin was 15 segments of lpf's R2 segment: I_cp R2 = code x vdd / 30 (60.0 mV a code at 1.8 V), I_unit
6.26 uA at tt. The trim's 31 codes could not make up a gain that low.

Fix (commit 63fe421, 2026-12-21). R_twin is 12 segments: I_cp R2 = code x vdd / 24 (75.0 mV a code), every code
1.25 times the current, the logic's trim constant from 3376 to 2701 (docs/blocks/plarx_ctrl.md), and the top code
reaches 1.25 times further. RF shrank in the same ratio (L 87 to 69.6 um), so that vf stays 1.2 vk at the unit
current. tests/test_blocks_tt.py (the unit, the top code) and tests/test_pump_vr.py (DR-2 at sf_cold and fs_hot)
run on the 12-segment pump in every CI run.

Shown fixed. The bandwidth rows are met at the five corners, 2.451..2.490 MHz low and 2.601..2.769 MHz high, with
trims of 10..13 at tt (`signoff run -j 8 signoff/plarx.toml` at commit 32666db, 2026-12-22; README, Results).
The 12-segment cell at tt (`benches/blocks/cp_corners.sh DECK tt` with CP_RUN=build/run/docs/cp_tt for cp_tt.sp
and build/run/docs/cp for the rest, 2026-12-22): the block note's table. Against the 15-segment figures below,
the same decks at tt give: unit 7.820 against 6.258 uA; mismatch 1.45 / 1.08 / 1.01 / 1.22 % against 1.52 / 1.04 /
0.89 / 0.75 % at codes 1 / 8 / 15 / 31; power at code 15 411.7 against 350 uW (budget 500); static phase offset
+11.9 / -15.7 / -24.7 ps against +3.1 / -13.9 / -18.3 ps at vctrl 0.35 / 0.85 / 1.35 V; en low, bias on, 13.96
against 12.40 uA; V/R loop phase margin 75 / 71 deg against 68 / 63 deg at codes 1 / 31; wake after en (bias on)
94 / 163 ns against 111 / 188 ns.

Not run on the 12-segment cell: cp_tt.sp, cp_tran_tt.sp, cp_wake_tt.sp and cp_vrloop_tt.sp at the four other
corners; cp_standby.sp and cp_standby_wake.sp; cp_bias_tt.sp; the planted fault of DR-2 by hand (tests/test_pump_vr.py
runs it in CI). The figures of those runs below are the 15-segment pump's.

## The 15-segment pump's record (moved from the block note)

Everything below was measured with R_twin of 15 segments (the cell before commit 63fe421) unless a line says
otherwise; "before the boost" is the cell before the cold-start fix (docs/failures/cp-cold-start-slew.md). It is
the block note as it stood, sections kept whole.

### Head of the note

Ports `vdd vss en ib_in up upb dn dnb t4 t3 t2 t1 t0 out` (cells/cp.sch), as in the contract.
I_cp = code x I_unit, code = t4..t0 (0..31; code 0 gives none), I_unit = k vdd / R_twin = 7.83 uA
at tt with R_twin of 12 segments (since 2026-12-21; 6.26 uA with the 15 segments of the figures below,
6.59 uA before R2's resize to 9.58 kOhm). up high sources I_cp into out; dn high sinks I_cp from out. Budget 0.5 mW at tt, code 15.
First cut at tt; the corners had a quick look only, then a cold-start fix run at all five corners
(docs/failures/cp-cold-start-slew.md). 87 MOSFETs, 19 high-po resistors, two MIMs.

### What it does in the loop

Both banks run all the time while en is high. up/upb and dn/dnb steer each bank's current either
into out or into a dump node, and a follower holds the dump at out's voltage, so a switch event
moves no tail node and shares no charge. The unit current comes from a V/R stage (DR-2): an OTA
biased from ib_in forces k vdd (k = 1/2, a poly divider) across R_twin, 12 segments of lpf's own
R2 segment (high-po, W = 2.85, L = 82.90, the same width and length), so

    I_cp R2 = code x k x vdd x R2 / R_twin = code x vdd / 24 = code x 75.0 mV at 1.8 V.

R_twin was 15 segments (code x vdd / 30) until the ring was drawn: on its extraction the ring's gain at
ss_hot, N = 16, falls to 104 MHz/V near the top of its range, and the top code 31 then gave 1.77 MHz of
bandwidth (the run of commit 24d7000). Twelve segments give every code 1.25 times the current, the logic's
constant falls from 3376 to 2701 (docs/blocks/plarx_ctrl.md), and the top code reaches 1.25 times further;
RF shrank in the same ratio (L 87 to 69.6 um) so that vf stays 1.2 vk at the unit current. The tables below
were measured with 15 segments unless a line says otherwise; tests/test_blocks_tt.py (the unit, the top
code) and tests/test_pump_vr.py (DR-2 at sf_cold and fs_hot) run on the 12-segment pump in every CI run.

It follows vdd only: mobility, temperature and the poly sheet resistance cancel. The trim
(plarx_ctrl) picks the code from the measured ring gain; this pump makes the bandwidth depend on
the code, N and K_vco only.

Blocks inside (names as in the schematic):
- bias in: MIB, the diode for bias_gen's 10 uA.
- V/R stage: divider RD[1:0] (2 x 500 kOhm), OTA MM1/MM2 (NMOS pair; inputs sit at 0.9 V) with
  loads ML1/ML2 and tail MTA (5 uA), pass device MVR (one UP unit) into R_twin RT[11:0]. The OTA's
  output vgp is the gate line of MVR and of every UP unit; its 17 pF of bank gates is the loop's
  dominant pole.
- UP bank: MPU4..0 (W=16 L=4, m = 16..1), trim switches MPT4..0 (gate tb = not t), en switch MPE,
  steering pair MPSO (to out) / MPSD (to dump).
- DN bank: MND4..0 (W=8 L=4, m = 16..1), trim switches MNT4..0, cascode MNE (also the en switch),
  steering pair MNSO / MNSD. The DN reference is a wide-swing mirror: MPR (four UP units) into MNRC
  (the cascode's replica, four times) over MNR (four DN units); the cascode bias vcn comes from MPC,
  MPCS, MCB. Four units, not one, so that the vgn line (about 6 pF of DN bank gates) settles with
  C/gm of about 18 ns instead of 70.
- Dump follower: an NMOS-input 5T (MN1/MN2, loads MLN1/2, tail MTN) and a PMOS-input 5T (lvt
  MP1/MP2, loads MLP1/2, tail MTP from MBN/MBP), outputs tied at the dump, 20 uA each, plus CD
  (0.46 pF MIM). Together they cover 0.35..1.35 V: the NMOS one from about 0.7 V up, the lvt PMOS
  one up to about 1.0 V.
- en and idle: inverters for enb and tb4..0; MCP pulls vcn low, MPCS opens the bias branch, MENN
  and MENB switch off the follower; MPUL and MDS turn everything off when ib_in carries nothing.
- Cold start (vgp starts at vdd; the OTA alone slews it at 0.3 V/us): a fast replica MSP (one UP
  unit) into RF (short high-po, vf = 1.2 vk in lock, RC about 1 % of R_twin's); far boost MSX (lvt,
  source on vgp, gate vf, about 100 uA through MSLX) that turns itself off as vf rises; near boost
  MSB/MSL (about 40 uA) while a comparator (MCT/MCE, MC1/MC2, MCL1/MCL2, MCN) sees vf below vk;
  while it runs, the DN preset (MIC1/MIC2, MSBN/MSLN 20 uA, MSND, MNRB four DN units) holds vgn near
  its value; CK (0.4 pF, en to vgp) cancels the charge drawn from vgp when en rises. In lock vf sits
  20 % above vk: the comparator output c is at vss, MSX's gate is 0.4..0.5 V above its source, and
  none of it touches vgp or vgn. With en low MSE and MCE open the replica and comparator (standby
  current as before); with no bias every boost source (gate ib_in) is off.

### en

en low opens both banks (MPE off, MNE's gate vcn pulled to vss): no pump current, out open. The V/R
reference keeps running while ib_in flows (12.4 uA), so that the pump is at its current within
0.11 us (I_up) and 0.19 us (I_dn) of en rising at tt (cp_wake_tt.sp case 1). With bias_gen off as
well (ib_in carrying nothing) the pump draws 1.7 nA at 27 C (0.15 uA at 125 C). en low with bias_gen
off is the power-down state; standby keeps en high (below). Stopping all current with en alone would
cost the cold case below: 0.30 us (I_up) and 0.32 us (I_dn) from the bias reaching its current at tt,
0.37 us at worst over the corners (it was about 2 us before the cold-start boost).

### Standby (DR-16)

In standby the logic keeps en high and sets pfd_rst, so up = dn = 0 and both banks run into the
dump; bias_gen stays on. MPSO and MNSO are then off with the dump follower holding their two ends
within a few mV of each other, so their subthreshold current is nearly nil; what reaches vctrl is the
reverse current of MPSO's drain junction (n-well at vdd), about 55 pA at 125 C, the same at every
code and at both hot corners. No change to the cell was needed. The relock model takes the table
below: the droop is 0.14 mV on 38.9 pF over 100 us, and the pump gives its final charge per cycle
from the first or second reference cycle after pfd_rst falls.

Decks: cp_standby.sp (bias_gen, pfd with rst high, cp; vctrl held by a source; + means the pump
sources into vctrl) and cp_standby_wake.sp (bias_gen, pfd, cp; ref and fb at 50 MHz through kit
inverters, fb 0.5 ns late; pfd_rst falls on ref's falling edge; the charge through MPSO and MNSO in
each reference cycle against the mean of cycles 23 and 24; wake = the start of the first cycle from
which every cycle is within 1 %, less the time pfd_rst fell, so 10 ns is the wait for the first ref
edge itself and the resolution is one cycle, 20 ns). Runs of 2026-12-21:
`CP_RUN=build/run/vsetcp/cp_standby benches/blocks/cp_corners.sh cp_standby.sp ss_hot fs_hot` and
`CP_RUN=build/run/vsetcp/cp_wake benches/blocks/cp_corners.sh cp_standby_wake.sp tt ss_hot`.

| corner | code | vctrl | leakage into vctrl | wake | q_up / q_dn a cycle (fb 0.5 ns late) |
|---|---|---|---|---|---|
| ss_hot | 1 | 0.45 / 0.85 / 1.25 V | +56.1 / +55.3 / +54.5 pA | 30 / 10 / 10 ns | 4.40 / 1.20, 4.64 / 2.11, 5.08 / 2.23 fC |
| ss_hot | 15 | 0.45 / 0.85 / 1.25 V | +56.1 / +55.3 / +54.5 pA | 30 / 10 / 10 ns | 67.9 / 36.9, 68.1 / 35.7, 66.0 / 35.4 fC |
| ss_hot | 31 | 0.45 / 0.85 / 1.25 V | +56.1 / +55.3 / +54.5 pA | 50 / 10 / 10 ns | 139.4 / 77.2, 139.7 / 72.7, 134.5 / 72.0 fC |
| fs_hot | 1 | 0.45 / 0.85 / 1.25 V | +56.1 / +55.3 / +54.5 pA | not run | |
| fs_hot | 15 | 0.45 / 0.85 / 1.25 V | +56.1 / +55.3 / +54.7 pA | not run | |
| fs_hot | 31 | 0.45 / 0.85 / 1.25 V | +56.1 / +55.3 / +55.3 pA | not run | |
| tt | 1 | 0.45 / 0.85 / 1.25 V | not run (27 C) | 10 / 10 / 10 ns | 4.95 / 1.79, 4.92 / 2.07, 5.02 / 2.15 fC |
| tt | 15 | 0.45 / 0.85 / 1.25 V | | 30 / 10 / 10 ns | 76.4 / 37.3, 76.3 / 34.9, 75.8 / 33.7 fC |
| tt | 31 | 0.45 / 0.85 / 1.25 V | | 30 / 10 / 10 ns | 156.8 / 79.5, 156.7 / 70.5, 155.5 / 68.5 fC |

The slower cases are all at 0.45 V, where the first DN pulses carry 1..4 % less than the later ones
(code 31 at ss_hot: 74.2 fC in the first cycle against 77.2 fC). tests/test_pump_standby.py runs the
leakage at ss_hot against 1 nA (with a known 2 nA sink to check the reading's scale and sign).

### The planted fault of DR-2

tests/faults/dr2_vr_from_bias.patch cuts RD[1] from vdd and feeds a small copy of the bias current
(MFX, pfet W=0.42 L=1.9, gate vbp) into RD[0], so the V/R stage forces vk = I_bias R, a voltage the
beta-multiplier makes, across R_twin: DR-2's failing case. Its size gives the right I_cp R2 at tt
(898.9 mV at code 15). tests/test_pump_vr.py measures I_up and I_dn at every code through bias_gen
and R2 from lpf in the same deck at sf_cold and fs_hot, takes the logic's trim for 250 MHz/V at
N = 14 (code 16 at 1.71 V), and checks the crossover of the model's open loop against
1.875..3.125 MHz. Clean: 2.514 MHz at both corners (I_cp R2 909.6 / 914.2 mV). With the patch:
2.030 MHz at sf_cold and 3.381 MHz at fs_hot (I_cp R2 1252.7 mV), which fails. Runs of 2026-12-21:
`python3 -m pytest -q tests/test_pump_vr.py` in the tree and in a patched copy
(build/work/vsetcp/tree2, run folders build/run/tests/ of each).

### Sizes and their reasons (each is also beside its device in the schematic)

| device | size | reason |
|---|---|---|
| MPU (UP unit), MVR, MPR, MPC | pfet W=16 L=4 (MPR m=4) | Vov about 0.2 V, so 0.45 V of headroom at out = 1.35 V holds; L=4 for output resistance; MVR is a unit, so I_unit = k vdd / R_twin; MPR four units for the DN reference's speed (below) |
| MND (DN unit), MNR | nfet W=8 L=4 (MNR m=4) | Vdsat about 0.15 V under pd = 0.29 V; MNR four units as MPR: the vgn line (about 6 pF) settles with C/gm of about 18 ns, not 70 |
| MNE | nfet W=64 L=0.5 | DN cascode: I_dn flat to 0.1 % from out = 0.4 to 1.5 V (the units alone rise 3 %); gate 0 when en is low |
| MNRC | nfet W=17.08 L=0.5 | 4 x 64/15: the cascode's replica at code 15's density (four units), so MNR sits at the bank's drain voltage |
| MCB | nfet W=1 L=4, diode | vcn = 1.06 V at one unit: pd = vcn - Vgs(MNE) = 0.29 V at code 15 |
| MPT, MNT | W=3 / W=2 per unit, Lmin, m as the bit | trim switches, a few mV at unit current |
| MPE | pfet W=24 Lmin | en switch, UP side, 10 mV at 201.5 uA |
| MPSO, MPSD | pfet W=16 Lmin | steering; at out = 0.35 V MPSO runs saturated and cascodes the UP units; width keeps the drop small at out = 1.35 V |
| MNSO, MNSD | nfet W=6 Lmin | steering; wider gave more falling-edge injection (docs/failures/cp-dump-follower-offset.md) |
| RT[11:0] | 12 x res_high_po_2p85 L=82.90 | R_twin = 12 R2 segments = 115.0 kOhm (15, 143.7 kOhm, until 2026-12-21); 0.9 V across it (>= 0.4 V: a 4 mV offset is 0.5 %) |
| RD[1:0] | 2 x res_high_po_0p69 L=1060 | k = 1/2 from two equal segments: a pure ratio; 1.8 uA |
| MM1/MM2, ML1/ML2, MTA | W=4 L=1; W=2 L=2; W=2 L=2 | V/R OTA, 5 uA: loop crossover estimated at 2 MHz, under the R_twin node's pole (about 6 MHz) |
| MN1/MN2, MP1/MP2 | W=16 L=2; lvt W=32 L=2 | follower pairs; L=2 because DIBL at L=0.5 gave tens of mV of offset |
| MLN1/2, MLP1/2 | lvt W=8 L=4; W=4 L=4 | loads; lvt on the NMOS follower keeps its pair saturated up to 1.4 V |
| MTN, MTP | W=8 L=2 | 20 uA tails: the dump stays within about 2 mV of out against the bank's own mismatch |
| CD | MIM 15 x 15 um, 0.46 pF | holds the dump through up/dn skew |
| MPUL | pfet W=0.42 L=16, gate ib_in | with no bias, pulls vgp to vdd; with bias, nA |
| MDS | nfet W=20, gate ib_in | opens the divider with no bias; 1 kOhm in 1 MOhm |
| MSP | pfet W=16 L=4 | cold start: a fast replica of one UP unit (gate vgp) into RF; vf follows the unit current within ns, where s lags about 20 ns (R_twin's own RC) |
| RF[1:0] | 2 x res_high_po_0p35 L=69.6 (about 142 kOhm; L=87 with 15 R_twin segments) | vf = 1.2 x vk at the unit current: the comparator stops the near boost at about 80 % of it, leaving the OTA's own late pull (s lags) to close the rest; short, so its RC is about 1 % of R_twin's; the R_twin kind, so the ratio holds over corners |
| MSE | nfet W=1 L=0.15, gate en | opens RF's foot with en low: no replica current in standby, vf at vdd (boost held off) |
| MSX | pfet_lvt W=8 L=0.5, source and well on vgp, gate vf | far boost: strong while vgp is high and the replica dark, off by itself as vf rises; in lock its gate is 0.4..0.5 V above its source at every corner (on RF's mid tap it leaked 1.9 uA at fs_hot and moved I_cp 7 %) |
| MSLX | nfet W=16 L=1, gate ib_in | limits the far boost to about 100 uA; nothing without bias |
| MCT, MCE | nfet W=2 L=2 (gate ib_in); W=1 L=0.15 (gate en) | comparator tail 5 uA, switched by en |
| MC1, MC2 | nfet W=1 L=1 | comparator pair on vk and vf; small gates: little load on vf, little kick on vk |
| MCL1, MCL2 | pfet W=1 L=0.5 (MCL2 m=2) | mirror: 2 x MC1's current into c against MCN; short for a fast node |
| MCN | nfet W=2 L=2, gate ib_in | 5 uA on c: c at vss in lock, with en low and without bias the boost sources are off anyway |
| MSB, MSL | nfet W=1 L=0.15 (gate c); W=8 L=1 (gate ib_in) | near boost, about 40 uA while c is high; small MSB gate: c turns it off within a few ns; 40 uA is fast enough at sf_cold (vgp 0.34 V in lock) and stops within about 10 mV |
| MIC1, MIC2 | pfet / nfet W=0.42 L=1 | inverter c to cb; L=1: at Lmin the PMOS leaked 36 nA at 125 C with no bias (c floats high) |
| MSBN, MSLN | pfet W=4 L=0.5 (gate cb); W=8 L=2 (gate vbp) | DN preset: 20 uA into vgn while the boost runs |
| MSND, MNRB | nfet W=1 L=0.15 (gate c); nfet W=8 L=4 m=4, diode | the preset diode, on vgn while the boost runs: with MSLN and MPR it holds vgn near its final value |
| CK | MIM 14 x 14 um, 0.4 pF, en to vgp | cancels the charge the UP bank, MPR and MSP draw from vgp when en rises (their drains move): wake from standby 111 ns, not 264 |

### Measured at tt (1.8 V, 27 C)

Run a deck from a run folder, e.g. `cd build/run/pump && ngspice -b ../../../benches/blocks/cp_tt.sp`,
or at the corners with `benches/blocks/cp_corners.sh DECK [CORNERS]` (CP_RUN names its run folder). Each deck prints its figures
and exits non-zero when a figure it checks is out of its target.

"Before" is the netlist before the cold-start boost (docs/failures/cp-cold-start-slew.md), run with
the same decks in build/run/cp_dev (the decks' own figures; cp_wake_tt.sp in its new form).

| figure | value (before the boost) | deck |
|---|---|---|
| V across R_twin | 0.8998 V (k vdd = 0.9) | cp_tt.sp (cp_corners.sh cp_tt.sp tt) |
| unit current (MVR) | 6.258 uA | cp_tt.sp |
| I_up / I_dn at out = 0.85 V, code 1 | 6.254 / 6.316 uA (6.254 / 6.319) | cp_tt.sp |
| same, code 8 | 49.98 / 50.25 uA (49.98 / 50.27) | cp_tt.sp |
| same, code 15 | 93.66 / 93.98 uA (93.66 / 94.02) | cp_tt.sp |
| same, code 31 | 193.35 / 193.39 uA (193.35 / 193.49) | cp_tt.sp |
| I_cp R2 (R2 = 9.586 kOhm measured from lpf in the same deck), codes 1 / 8 / 15 / 31 | 60.2 / 480.4 / 899.3 / 1853.6 mV (60.3 / 480.5 / 899.5 / 1854.0) | cp_tt.sp |
| max abs(I_up - I_dn) / I_cp over 0.35..1.35 V, codes 1 / 8 / 15 / 31 | 1.52 / 1.04 / 0.89 / 0.75 % (1.57 / 1.09 / 0.93 / 0.80; target 2 % at codes 8..31) | cp_tt.sp |
| output resistance at 0.85 V, code 15, up / dn | 6.90 / 17.57 MOhm (6.90 / 17.55) | cp_tt.sp |
| dump - out, code 15, idle | -1.20 mV (-1.37) | cp_tt.sp |
| power at code 15, up and dn idle | 350 uW (368 uW counting the 10 uA bias input); budget 500 (296 / 314) | cp_tt.sp |
| power fed by bias_gen | 307.6 uW, before the boost and before R2's resize; not re-run | cp_bias_tt.sp |
| net charge a cycle, 300 ps up and dn together, code 15, vctrl 0.35 / 0.85 / 1.35 V | +0.30 / -1.37 / -1.81 fC (+0.19 / -1.37 / -1.84) | cp_tran_tt.sp (cp_corners.sh cp_tran_tt.sp tt) |
| as a static phase offset (charge / 98.8 uA) | +3.1 / -13.9 / -18.3 ps (+1.9 / -13.9 / -18.7) | cp_tran_tt.sp |
| charge of one 300 ps pulse (50 ps edges), up alone / dn alone | 30.86 / -31.88 fC, effective 312 / 323 ps (30.86 / -31.88) | cp_tran_tt.sp |
| en low, bias on: current at out, up = dn = 0 | 1.2 pA at 0.35 V (1.2 pA) | cp_leak.sp (cp_corners.sh cp_leak.sp tt) |
| en low, bias on: supply current | 12.40 uA, reference kept ready (12.40) | cp_leak.sp |
| en low, bias off: supply current | 1.69 nA (1.65) | cp_leak.sp |
| V/R loop at code 1 / 31: crossover, phase margin | 2.9 MHz, 68 deg / 3.4 MHz, 63 deg (3.2 MHz, 66 deg / 3.9 MHz, 60 deg) | cp_vrloop_tt.sp (loop gain A = H/(1 - H), H = v(s)/v(vk)) |
| same: overshoot of s after a 10 mV step on vk | 3.7 / 6.5 % (4.5 / 7.8 %) | cp_vrloop_tt.sp |
| wake, case 1 (bias on, en rises): I_up / I_dn within 1 % after en | 111 / 188 ns (229 / 606) | cp_wake_tt.sp (cp_corners.sh cp_wake_tt.sp) |
| wake, case 2 (ideal 10 uA step, en 40 ns later): I_up / I_dn within 1 % after the bias reaches 10 uA | 297 / 322 ns (1976 / 2139; I_up 1941 ns after en) | cp_wake_tt.sp |
| wake, case 3 (power-up: vdd, en, bias and the inputs ramp together over 50 ns): same | 272 / 295 ns (1968 / 2425) | cp_wake_tt.sp |
| charge the UP bank stored while off, dumped when en rises | about 0.45 pC in 0.5 ns, before the boost; the new deck steers up and dn to out and does not measure it | cp_wake_tt.sp (old form) |
| fed by bias_gen instead of an ideal source: I_up at code 15 | 98.64 uA, before the boost and before R2's resize; not re-run | cp_bias_tt.sp |
| input capacitance, idle state (up, dn low): up / upb / dn / dnb / en | 9.1 / 10.5 / 5.2 / 7.6 / 400 fF (en was 10.4 fF: CK) | cp_tt.sp (AC at 100 MHz) |

Leakage at 125 C (tt models, cp_leak.sp, re-run after the boost; unchanged): with bias_gen off as
well, 0.11 nA at out (target 1 nA: met) and 0.153 uA from the supply (0.152 before); with bias on
and en low, 5.6 nA at 0.35 V (missed: the UP tail node floats up through MPE's leakage and MPSO
leaks into out). With up = dn held high while en is low (not a state the pfd makes in standby)
4.3 nA (bias off) and 172 nA (bias on).

### The corners (cp_corners.sh cp_tt.sp, cp_wake_tt.sp, cp_vrloop_tt.sp), after the cold-start boost; before it in brackets

| corner | I_unit | I_cp R2, code 15 | mismatch, codes 8 / 15 / 31 | power, code 15 |
|---|---|---|---|---|
| tt | 6.26 uA | 899.3 mV (899.5) | 1.04 / 0.89 / 0.75 % (1.09 / 0.93 / 0.80) | 350 uW (296) |
| ss_hot | 4.94 uA | 855.0 mV (855.1) | 1.50 / 1.47 / 1.81 % (1.54 / 1.51 / 1.85) | 296 uW (251) |
| ff_cold | 7.90 uA | 944.0 mV (944.3) | 0.87 / 0.68 / 0.42 % (0.93 / 0.74 / 0.48) | 417 uW (352) |
| sf_cold | 6.12 uA | 853.3 mV (853.6) | 1.40 / 1.38 / 2.11 % (1.47 / 1.45 / 2.17) | 325 uW (273) |
| fs_hot | 5.60 uA | 856.8 mV (856.9) | 2.57 / 1.44 / 1.86 % (2.54 / 1.40 / 1.90) | 326 uW (277) |

| corner | wake case 1: I_up / I_dn after en | case 2: after the bias | case 3: after the ramp | V/R loop code 1 / 31: phase margin, crossover |
|---|---|---|---|---|
| tt | 111 / 188 ns (229 / 606) | 297 / 322 ns (1976 / 2139) | 272 / 295 ns (1968 / 2425) | 68 deg 2.9 MHz / 63 deg 3.4 MHz (66 / 60) |
| ss_hot | 67 / 256 ns (282 / 809) | 335 / 369 ns (1895 / 2294) | 324 / 343 ns (1908 / 2551) | 67 deg 2.2 MHz / 62 deg 2.6 MHz (65 / 58) |
| ff_cold | 87 / 143 ns (189 / 466) | 274 / 292 ns (2095 / 2213) | 243 / 260 ns (2080 / 2400) | 71 deg 3.6 MHz / 66 deg 4.2 MHz (69 / 62) |
| sf_cold | 112 / 170 ns (230 / 534) | 343 / 366 ns (2237 / 2330) | 322 / 344 ns (2238 / 2667) | 66 deg 3.3 MHz / 61 deg 3.8 MHz (64 / 58) |
| fs_hot | 129 / 227 ns (244 / 745) | 310 / 327 ns (1855 / 2211) | 289 / 284 ns (1854 / 2450) | 72 deg 2.2 MHz / 67 deg 2.6 MHz (70 / 64) |

The wake target (I_up and I_dn within 1 % no later than 0.4 us after the bias reaches its current,
cases 2 and 3) is met at every corner; the worst is ss_hot's I_dn in case 2, 369 ns. The corner
cp_vrloop_tt.sp runs were made before MIC1/MIC2 went from Lmin to L=1 (an inverter that is static in
lock); tt was re-run after it and gave the same figures. The code-1 mismatch at fs_hot is 25.8 %
(I_up 6.75 uA, I_dn 5.66 uA, UP output resistance 0.6 MOhm) before and after: see Weak.

I_cp R2 is vdd / 30 per code at every corner to 0.3 % at code 15 (855 mV at 1.71 V, 945 mV at
1.89 V): DR-2 holds. The unit current itself moves with R_twin (-21..+26 %); the model must take
I_cp from this deck at each corner, not 6.5 uA.

### What a reader must not change without re-running

- RT's length and width: they are lpf's R2 segment. A new R2 length goes on both lines (lpf's R2,
  cp's RT[14:0]); then cp_tt.sp and lpf_tt.sp.
- MVR, MPU, MPR, MPC must stay the same device (W=16 L=4); MND and MNR likewise (W=8 L=4); MNRC
  must stay MNE's width / 15. Re-run cp_tt.sp.
- The steering switch widths and the follower: re-run cp_tran_tt.sp (static offset) and cp_tt.sp
  (dump offset).
- MTA (the V/R OTA's tail): it sets the V/R loop's crossover against the 17 pF gate line; a faster
  OTA needs a stability check: cp_vrloop_tt.sp at the corners (phase margin 61..72 deg now).
- The cold-start boost: RF's length sets where the near boost stops (vf = 1.2 vk in lock); a shorter
  RF stops it later and overshoots vgp, a longer one leaves more to the 5 uA OTA. MSX's gate must stay
  on vf (on a lower tap it conducts in lock at fs_hot). MSL, MSLX and MSLN set the boost currents;
  CK is sized against the charge MPR (four units), MSP and the UP bank draw when en rises. Any of
  these: re-run cp_wake_tt.sp, cp_tt.sp and cp_leak.sp at all five corners (cp_corners.sh).
- MPR, MNR and MNRC are four units: change them together (MNRC = 4 x MNE's width / 15).

### Weak, and why (what the corner issue must look at)

- Mismatch at the corners: 2.1 % at code 31 (sf_cold) and 2.6 % at code 8 (fs_hot), cp_tt.sp after
  the boost (2.2 / 2.5 % before it; the first sizes' table had 2.1..2.6 % at code 31). At 1.71 V the UP side runs out of headroom near out = 1.35 V (units at 0.36 V minus the
  switch drops); at fs_hot the DN side near 0.35 V. Candidates: an active replica loop on vgn, or a
  lower vcn at the slow-NMOS corners.
- Static phase offset -14 ps at 0.85 V and -18 ps at 1.35 V (code 15, cp_tran_tt.sp): switch charge injection and
  the tail nodes' capacitance (the DN cascode's drain). Wider PMOS steering switches (W=24) give
  -12 / -17 ps but load the pfd more; dummy switches were not tried.
- Wake from a cold bias: 0.27..0.37 us after the bias reaches its current (cp_wake_tt.sp, five
  corners), on top of bias_gen's own settling (being reworked elsewhere to 0.5 us). The
  architecture's wake waits 2 reference cycles (40 ns). Keeping bias_gen on in standby gives
  0.07..0.13 us for I_up and 0.14..0.26 us for I_dn (the reference then costs 12.4 uA).
- The en wake was run at code 15 only, with an ideal bias source. Standby no longer toggles en
  (DR-16); the standby wake from pfd_rst, with bias_gen in the deck, was run at codes 1, 15 and 31
  (Standby, above).
- CK puts 0.4 pF on en (was 10 fF) and couples en into vgp: noise on en (the logic's supply) reaches
  vgp at 0.4 / 18 pF, about 2 %, where vdd itself is common to the units' sources. Not simulated
  (.noise not done). A driver with a slow en edge also spreads the cancelling charge.
- Code 1 at fs_hot: I_up 6.75 uA against I_dn 5.66 uA (25.8 % at out = 0.35 V), UP output resistance
  0.6 MOhm at every code at fs_hot; at ff_hot_low (a crossing) 42 % at code 1 and 3.85 % at code 8.
  Cause: the off trim switches MPT leak into the UP tail when fast and hot. A longer MPT fixes it at
  a cost in static phase offset: docs/failures/cp-trim-switch-hot-leakage.md (open).
- Static phase offset at 0.35 V: +3.1 ps after the boost, +1.9 ps before (cp_tran_tt.sp); the same
  at 0.85 V and 1.35 V.
- Leakage with bias on and en low at 125 C: 5.6 nA, over the 1 nA target (see above). Standby no
  longer uses that state (DR-16): with en high and pfd_rst set the leakage is 56 pA (Standby, above).
- Not done: the pump's .noise at the locked point (the architecture's "pump + R2" jitter line), the
  transient across codes 8 and 31, and a wake run with bias_gen itself in the deck.
- The V/R stage's phase margin is from cp_vrloop_tt.sp (A = H/(1 - H) with a signal on vk), with
  the OTA's own common-mode response taken as nil.

