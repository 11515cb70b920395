# cp: current-steering charge pump with V/R unit current and 5-bit trim

Ports `vdd vss en ib_in up upb dn dnb t4 t3 t2 t1 t0 out` (cells/cp.sch), as in the contract.
I_cp = code x I_unit, code = t4..t0 (0..31; code 0 gives none), I_unit = k vdd / R_twin = 6.26 uA
at tt (6.59 uA before R2's resize to 9.58 kOhm). up high sources I_cp into out; dn high sinks I_cp from out. Budget 0.5 mW at tt, code 15.
First cut at tt; the corners had a quick look only. 68 MOSFETs, 17 high-po resistors, one MIM.

## What it does in the loop

Both banks run all the time while en is high. up/upb and dn/dnb steer each bank's current either
into out or into a dump node, and a follower holds the dump at out's voltage, so a switch event
moves no tail node and shares no charge. The unit current comes from a V/R stage (DR-2): an OTA
biased from ib_in forces k vdd (k = 1/2, a poly divider) across R_twin, 15 segments of lpf's own
R2 segment (high-po, W = 2.85, L = 82.90, the same width and length), so

    I_cp R2 = code x k x vdd x R2 / R_twin = code x vdd / 30 = code x 60.0 mV at 1.8 V.

It follows vdd only: mobility, temperature and the poly sheet resistance cancel. The trim
(plarx_ctrl) picks the code from the measured ring gain; this pump makes the bandwidth depend on
the code, N and K_vco only.

Blocks inside (names as in the schematic):
- bias in: MIB, the diode for bias_gen's 10 uA.
- V/R stage: divider RD[1:0] (2 x 500 kOhm), OTA MM1/MM2 (NMOS pair; inputs sit at 0.9 V) with
  loads ML1/ML2 and tail MTA (5 uA), pass device MVR (one UP unit) into R_twin RT[14:0]. The OTA's
  output vgp is the gate line of MVR and of every UP unit; its 17 pF of bank gates is the loop's
  dominant pole.
- UP bank: MPU4..0 (W=16 L=4, m = 16..1), trim switches MPT4..0 (gate tb = not t), en switch MPE,
  steering pair MPSO (to out) / MPSD (to dump).
- DN bank: MND4..0 (W=8 L=4, m = 16..1), trim switches MNT4..0, cascode MNE (also the en switch),
  steering pair MNSO / MNSD. The DN reference is a wide-swing mirror: MPR (one UP unit) into MNRC
  (the cascode's replica) over MNR (one DN unit); the cascode bias vcn comes from MPC, MPCS, MCB.
- Dump follower: an NMOS-input 5T (MN1/MN2, loads MLN1/2, tail MTN) and a PMOS-input 5T (lvt
  MP1/MP2, loads MLP1/2, tail MTP from MBN/MBP), outputs tied at the dump, 20 uA each, plus CD
  (0.46 pF MIM). Together they cover 0.35..1.35 V: the NMOS one from about 0.7 V up, the lvt PMOS
  one up to about 1.0 V.
- en and idle: inverters for enb and tb4..0; MCP pulls vcn low, MPCS opens the bias branch, MENN
  and MENB switch off the follower; MPUL and MDS turn everything off when ib_in carries nothing.

## en, and a deviation to note

en low opens both banks (MPE off, MNE's gate vcn pulled to vss): no pump current, out open. The V/R
reference keeps running while ib_in flows (12.7 uA), so that the pump is at its current within
0.23 us of en rising. With bias_gen off as well (ib_in carrying nothing) the pump draws 2 nA at
27 C (0.15 uA at 125 C). The brief asked for "no current" with en low; I read that as the
standby state, where bias_gen is off too. If the lead wants en alone to stop all current, the cost
is the wake time of the cold case below (about 2 us), because the V/R stage has to slew 17 pF of
bank gates from vdd.

## Sizes and their reasons (each is also beside its device in the schematic)

| device | size | reason |
|---|---|---|
| MPU (UP unit), MVR, MPR, MPC | pfet W=16 L=4 | Vov about 0.2 V, so 0.45 V of headroom at out = 1.35 V holds; L=4 for output resistance; MVR is a unit, so I_unit = k vdd / R_twin |
| MND (DN unit), MNR | nfet W=8 L=4 | Vdsat about 0.15 V under pd = 0.29 V |
| MNE | nfet W=64 L=0.5 | DN cascode: I_dn flat to 0.1 % from out = 0.4 to 1.5 V (the units alone rise 3 %); gate 0 when en is low |
| MNRC | nfet W=4.27 L=0.5 | 64/15: the cascode's replica at code 15's density, so MNR sits at the bank's drain voltage |
| MCB | nfet W=1 L=4, diode | vcn = 1.06 V at one unit: pd = vcn - Vgs(MNE) = 0.29 V at code 15 |
| MPT, MNT | W=3 / W=2 per unit, Lmin, m as the bit | trim switches, a few mV at unit current |
| MPE | pfet W=24 Lmin | en switch, UP side, 10 mV at 201.5 uA |
| MPSO, MPSD | pfet W=16 Lmin | steering; at out = 0.35 V MPSO runs saturated and cascodes the UP units; width keeps the drop small at out = 1.35 V |
| MNSO, MNSD | nfet W=6 Lmin | steering; wider gave more falling-edge injection (docs/failures/cp-dump-follower-offset.md) |
| RT[14:0] | 15 x res_high_po_2p85 L=82.90 | R_twin = 15 R2 segments = 143.7 kOhm; 0.9 V across it (>= 0.4 V: a 4 mV offset is 0.5 %) |
| RD[1:0] | 2 x res_high_po_0p69 L=1060 | k = 1/2 from two equal segments: a pure ratio; 1.8 uA |
| MM1/MM2, ML1/ML2, MTA | W=4 L=1; W=2 L=2; W=2 L=2 | V/R OTA, 5 uA: loop crossover estimated at 2 MHz, under the R_twin node's pole (about 6 MHz) |
| MN1/MN2, MP1/MP2 | W=16 L=2; lvt W=32 L=2 | follower pairs; L=2 because DIBL at L=0.5 gave tens of mV of offset |
| MLN1/2, MLP1/2 | lvt W=8 L=4; W=4 L=4 | loads; lvt on the NMOS follower keeps its pair saturated up to 1.4 V |
| MTN, MTP | W=8 L=2 | 20 uA tails: the dump stays within about 2 mV of out against the bank's own mismatch |
| CD | MIM 15 x 15 um, 0.46 pF | holds the dump through up/dn skew |
| MPUL | pfet W=0.42 L=16, gate ib_in | with no bias, pulls vgp to vdd; with bias, nA |
| MDS | nfet W=20, gate ib_in | opens the divider with no bias; 1 kOhm in 1 MOhm |

## Measured at tt (1.8 V, 27 C)

Run a deck from a run folder, e.g. `cd build/run/pump && ngspice -b ../../../benches/blocks/cp_tt.sp`,
or at the corners with `benches/blocks/cp_corners.sh DECK [CORNERS]`. Each deck prints its figures
and exits non-zero when a figure it checks is out of its target.

| figure | value | deck |
|---|---|---|
| V across R_twin | 0.8997 V (k vdd = 0.9) | cp_tt.sp |
| unit current (MVR) | 6.258 uA | cp_tt.sp, after R2's resize (cp_corners.sh cp_tt.sp tt) |
| I_up / I_dn at out = 0.85 V, code 1 | 6.254 / 6.319 uA | cp_tt.sp, after the resize |
| same, code 8 | 49.98 / 50.27 uA | cp_tt.sp, after the resize |
| same, code 15 | 93.66 / 94.02 uA | cp_tt.sp, after the resize |
| same, code 31 | 193.3 / 193.5 uA | cp_tt.sp, after the resize |
| I_cp R2 (R2 = 9.586 kOhm measured from lpf in the same deck), codes 1 / 8 / 15 / 31 | 60.3 / 480.5 / 899.5 / 1854.0 mV | cp_tt.sp, after the resize |
| max abs(I_up - I_dn) / I_cp over 0.35..1.35 V, codes 1 / 8 / 15 / 31 | 1.57 / 1.09 / 0.93 / 0.80 % (target 2 % at codes 8..31) | cp_tt.sp, after the resize |
| output resistance at 0.85 V, code 15, up / dn | 6.4 / 17 MOhm | cp_tt.sp |
| dump - out, code 15, idle | -1.45 mV | cp_tt.sp |
| power at code 15, up and dn idle | 296 uW (314 uW counting the 10 uA bias input); budget 500 | cp_tt.sp, after the resize (307 uW before; 307.6 uW fed by bias_gen, cp_bias_tt.sp, before) |
| net charge a cycle, 300 ps up and dn together, code 15, vctrl 0.35 / 0.85 / 1.35 V | +0.50 / -1.44 / -2.38 fC | cp_tran_tt.sp |
| as a static phase offset (charge / 98.8 uA) | +5 / -15 / -24 ps | cp_tran_tt.sp |
| charge of one 300 ps pulse (50 ps edges), up alone / dn alone | 32.6 / -33.8 fC (effective 330 / 342 ps) | cp_tran_tt.sp |
| en low, bias on: current at out, up = dn = 0 | 1 pA at 0.35 V | cp_leak.sp |
| en low, bias on: supply current | 12.7 uA (reference kept ready) | cp_leak.sp |
| en low, bias off: supply current | 1.7 nA | cp_leak.sp |
| en rising, bias on: I_up within 1 % | 234 ns | cp_wake_tt.sp |
| bias (ideal 10 uA step) then en 40 ns later: I_up within 1 % | 1.95 us after en | cp_wake_tt.sp |
| charge the UP bank stored while off, dumped when en rises | about 0.45 pC in 0.5 ns (goes into the dump in the loop: the pfd is still reset then) | cp_wake_tt.sp |
| fed by bias_gen instead of an ideal source: I_up at code 15 | 98.64 uA (unchanged: I_cp does not follow ib_in) | cp_bias_tt.sp |
| input capacitance, idle state (up, dn low): up / upb / dn / dnb / en | 9.1 / 10.5 / 5.2 / 7.5 / 10.4 fF | cp_tt.sp (AC at 100 MHz) |

Leakage at 125 C (tt models, a quick look, cp_leak.sp): with bias_gen off as well, 0.10 nA at out
(target 1 nA: met); with bias on and en low, 5.6 nA at 0.35 V (missed: the UP tail node floats up
through MPE's leakage and MPSO leaks into out). With up = dn held high while en is low (not a state
the pfd makes in standby) 4.2 nA (bias off) and 172 nA (bias on).

## Quick look at the corners (cp_corners.sh cp_tt.sp), on the first sizes (R_twin of 78.64 um segments), before R2's resize; not re-run since

| corner | I_unit | I_cp R2, code 15 | mismatch, codes 8 / 15 / 31 | power, code 15 |
|---|---|---|---|---|
| tt | 6.59 uA | 899 mV | 1.09 / 0.95 / 0.88 % | 307 uW |
| ss_hot | 5.21 uA | 855 mV | 1.57 / 1.58 / 2.10 % | 260 uW |
| ff_cold | 8.32 uA | 944 mV | 0.92 / 0.75 / 0.52 % | 365 uW |
| sf_cold | 6.45 uA | 853 mV | 1.50 / 1.52 / 2.56 % | 283 uW |
| fs_hot | 5.92 uA | 857 mV | 2.51 / 1.46 / 2.17 % | 286 uW |

I_cp R2 is vdd / 30 per code at every corner to 0.3 % (855 mV at 1.71 V, 944 mV at 1.89 V): DR-2
holds. The unit current itself moves with R_twin (-21..+26 %); the model must take I_cp from this
deck at each corner, not 6.5 uA.

## What a reader must not change without re-running

- RT's length and width: they are lpf's R2 segment. A new R2 length goes on both lines (lpf's R2,
  cp's RT[14:0]); then cp_tt.sp and lpf_tt.sp.
- MVR, MPU, MPR, MPC must stay the same device (W=16 L=4); MND and MNR likewise (W=8 L=4); MNRC
  must stay MNE's width / 15. Re-run cp_tt.sp.
- The steering switch widths and the follower: re-run cp_tran_tt.sp (static offset) and cp_tt.sp
  (dump offset).
- MTA (the V/R OTA's tail): it sets the V/R loop's crossover against the 17 pF gate line; a faster
  OTA needs a stability check (cp_wake_tt.sp case 1 is the step: the V/R node is kicked 0.24 V
  when en rises and comes back with a 10 mV (4 %) undershoot, settled to 1 mV by 0.5 us).

## Weak, and why (what the corner issue must look at)

- Mismatch at the corners: 2.1..2.6 % at code 31 (ss_hot, sf_cold, fs_hot) and 2.5 % at code 8
  (fs_hot). At 1.71 V the UP side runs out of headroom near out = 1.35 V (units at 0.36 V minus the
  switch drops); at fs_hot the DN side near 0.35 V. Candidates: an active replica loop on vgn, or a
  lower vcn at the slow-NMOS corners.
- Static phase offset -15 ps at 0.85 V and -24 ps at 1.35 V (code 15): switch charge injection and
  the tail nodes' capacitance (the DN cascode's drain). Wider PMOS steering switches (W=24) give
  -12 / -17 ps but load the pfd more; dummy switches were not tried.
- Wake from a cold bias: 2 us for the V/R stage to slew the 17 pF bank gate line from vdd (its OTA
  has 5 uA), on top of bias_gen's own 1.56 us. The architecture's wake waits 2 reference cycles
  (40 ns). Keeping bias_gen on in standby gives 0.23 us (the reference then costs 12.7 uA).
- Leakage with bias on and en low at 125 C: 5.6 nA, over the 1 nA target (see above).
- Not done: the pump's .noise at the locked point (the architecture's "pump + R2" jitter line), the
  transient across codes 8 and 31, and a wake run with bias_gen itself in the deck.
- The V/R stage's phase margin was judged from a step (cp_wake_tt.sp), not from a loop-gain run.
