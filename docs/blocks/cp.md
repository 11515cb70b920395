# cp: current-steering charge pump with V/R unit current and 5-bit trim

Ports `vdd vss en ib_in up upb dn dnb t4 t3 t2 t1 t0 out` (cells/cp.sch). I_cp = code x I_unit, code = t4..t0
(0..31), I_unit = k vdd / R_twin, 7.82 uA at tt. up high sources I_cp into out (vctrl), dn high sinks it. Budget
0.5 mW at tt, code 15. 87 MOSFETs, 19 high-po resistors, two MIMs.

In the loop it turns the detector's pulses into charge on the filter. up/upb and dn/dnb steer each bank into out
or into a dump that a follower pair holds at out's voltage, so a switch moves no tail node. The V/R stage (DR-2)
forces k vdd (k = 1/2) across R_twin, twelve segments of lpf's own R2, so

    I_cp R2 = code x vdd / 24 = code x 75.0 mV at 1.8 V

follows vdd only, and the trim (plarx_ctrl) sets the bandwidth from the measured ring gain. A cold-start boost
(fast replica MSP into RF, comparator, boosts MSX and MSB, DN preset) brings vgp from vdd in about 0.3 us and is
off in lock. en low opens both banks (out open) while the V/R reference keeps running on ib_in; in standby en stays
high and pfd_rst steers both banks into the dump (DR-16). History, the 15-segment pump's figures among it:
docs/failures/cp-*.md.

## Sizes and their reasons (as beside each device in the schematic; L in um)

| device | size | reason |
|---|---|---|
| MVR, MPU (UP unit), MPR, MPC, MSP | pfet W=16 L=4 (MPR m=4) | Vov about 0.2 V, L=4 for output resistance; MVR is one unit, so I_unit = k vdd / R_twin; MPR four units: the vgn line settles in about 18 ns |
| MND (DN unit), MNR | nfet W=8 L=4 (MNR m=4) | Vdsat about 0.15 V at out = 0.35 V |
| MNE; MNRC; MCB | nfet W=64 L=0.5; W=17.08 L=0.5; W=1 L=4 | DN cascode and en switch (pd about 0.29 V: I_dn flat over 0.4..1.5 V); its replica, 4 x 64/15; vcn = 1.06 V |
| MPT, MNT | W=3 / W=2 a unit, L=0.15 | trim switches, about 5 / 3 mV at unit current |
| MPE; MPSO, MPSD; MNSO, MNSD | pfet W=24; pfet W=16; nfet W=6; L=0.15 | en switch (10 mV at 201.5 uA); steering (MPSO a cascode near 0.35 V); DN no wider: its turn-off charge |
| RT[11:0]; RD[1:0] | 12 x high-po 2.85 L=82.90; 2 x high-po 0.69 L=1060 | R_twin = 12 of lpf's R2 segment, 115.0 kOhm, 0.9 V across it; k = 1/2, a pure ratio |
| MIB; MM1/2; ML1/2; MTA | nfet W=4 L=2; nfet W=4 L=1; pfet W=2 L=2; nfet W=2 L=2 | bias diode; V/R OTA at 5 uA: offset under 1 %, crossover about 2 MHz on the 17 pF gate line |
| MN1/2; MP1/2; MLN1/2; MLP1/2 | nfet W=16 L=2; pfet lvt W=32 L=2; pfet lvt W=8 L=4; nfet W=4 L=4 | dump followers (L=2: at L=0.5 DIBL gave 40 mV of offset); lvt loads keep MN1 saturated to 1.4 V |
| MTN, MTP; MBN, MBP; CD | W=8 L=2; W=4 L=2; MIM 15 x 15 um | 20 uA tails: dump within about 2 mV of out; 0.46 pF holds the dump through skew |
| MPUL; MDS | pfet W=0.42 L=16; nfet W=20 L=0.15 | gates on ib_in: with no bias, vgp to vdd and the divider open |
| RF[1:0]; MSE | 2 x high-po 0.35 L=69.6; nfet W=1 L=0.15 | cold start: vf = 1.2 vk at the unit current, RC about 1 % of R_twin's; no replica current with en low |
| MSX; MSLX | pfet lvt W=8 L=0.5 (gate vf); nfet W=16 L=1 | far boost, about 100 uA, off by itself as vf rises (0.4..0.5 V off in lock) |
| MSB; MSL | nfet W=1 L=0.15; W=8 L=1 | near boost, about 40 uA while vf < vk |
| MCT, MCE; MC1/2; MCL1/2; MCN | W=2 L=2, W=1 L=0.15; W=1 L=1; pfet W=1 L=0.5; W=2 L=2 | 5 uA comparator on vk and vf; c at vss in lock |
| MIC1/2; MSBN, MSLN; MSND, MNRB | W=0.42 L=1; pfet W=4 L=0.5, W=8 L=2; nfet W=1 L=0.15, W=8 L=4 m=4 | c to cb (Lmin leaked 36 nA at 125 C); DN preset, 20 uA into four units on vgn |
| CK | MIM 14 x 14 um, 0.4 pF, en to vgp | cancels the charge drawn from vgp when en rises |
| inverters, MPCS, MCP, MENN, MENB | minimum | enb, tb4..0; en switches of the cascode bias and the followers |

## Measured (the present cell, 12 segments; tt, 1.8 V, 27 C)

Runs of 2026-12-22: `CP_RUN=build/run/docs/cp_tt benches/blocks/cp_corners.sh cp_tt.sp tt` and
`CP_RUN=build/run/docs/cp benches/blocks/cp_corners.sh DECK tt` for the other decks.

| figure | value | deck |
|---|---|---|
| V across R_twin; unit current (MVR) | 0.8995 V; 7.820 uA | cp_tt.sp |
| I_up / I_dn at out = 0.85 V, codes 1 / 8 / 15 / 31 | 7.813 / 7.883, 62.44 / 62.76, 116.99 / 117.41, 241.43 / 241.76 uA | cp_tt.sp |
| I_cp R2 (R2 9.586 kOhm from lpf in the deck), codes 1 / 8 / 15 / 31 | 75.2 / 600.0 / 1123.5 / 2315.9 mV | cp_tt.sp |
| max abs(I_up - I_dn) / I_cp over 0.35..1.35 V, codes 1 / 8 / 15 / 31 (target 2 % at 8..31) | 1.45 / 1.08 / 1.01 / 1.22 % | cp_tt.sp |
| output resistance at 0.85 V, code 15, up / dn | 5.01 / 15.85 MOhm | cp_tt.sp |
| dump - out, code 15, idle | -1.60 mV | cp_tt.sp |
| power at code 15, idle (budget 500) | 411.7 uW (429.7 with the 10 uA bias input) | cp_tt.sp |
| input capacitance up / upb / dn / dnb / en | 9.07 / 10.52 / 5.18 / 7.40 / 400.4 fF | cp_tt.sp |
| net charge a cycle, 300 ps up and dn together, code 15, vctrl 0.35 / 0.85 / 1.35 V | +1.18 / -1.56 / -2.44 fC (+11.9 / -15.7 / -24.7 ps) | cp_tran_tt.sp |
| one 300 ps pulse, up alone / dn alone | 38.68 / -39.83 fC (effective 392 / 403 ps) | cp_tran_tt.sp |
| en low, bias on: current at out (0.35 V); supply | 1.2 pA; 13.96 uA (reference kept ready) | cp_leak.sp |
| en low, bias off: supply, 27 / 125 C; current at out at 125 C | 1.69 nA / 0.153 uA; 0.107 nA | cp_leak.sp |
| en low, bias on, 125 C: current at out at 0.35 V (target 1 nA) | 5.65 nA: missed | cp_leak.sp |
| V/R loop, code 1 / 31: crossover, phase margin; overshoot on a 10 mV step | 2.74 MHz, 75 deg / 3.27 MHz, 71 deg; 0.35 / 1.51 % | cp_vrloop_tt.sp |
| within 1 % at code 15, I_up / I_dn: after en (bias on); after an ideal bias step; after a 50 ns power-up ramp | 94 / 163 ns; 284 / 301 ns; 260 / 272 ns | cp_wake_tt.sp |
| in the loop at tt, N = 16 | 0.384 mW | signoff run at commit 32666db (README, Results) |

Not run on the 12-segment cell: the corners of these decks, cp_standby.sp and cp_standby_wake.sp, cp_bias_tt.sp;
tests/test_blocks_tt.py and tests/test_pump_vr.py (DR-2 at sf_cold and fs_hot) run on it in every CI run.

## Before changing a size

RT (a new R2 length goes on both lines): cp_tt.sp, lpf_tt.sp. The unit devices (MVR, MPU, MPR, MPC, MSP alike;
MND, MNR alike; MPR, MNR, MNRC four units together), the switches, the follower: cp_tt.sp, cp_tran_tt.sp. MTA:
cp_vrloop_tt.sp at the corners. The boost (RF, MSX's gate on vf, MSL, MSLX, MSLN, CK): cp_wake_tt.sp, cp_tt.sp,
cp_leak.sp at five corners.

## Weak

Mismatch over 2 % at the corners (the 15-segment pump: 2.1 % at code 31 at sf_cold, 2.6 % at code 8 at fs_hot;
25.8 % at code 1 at fs_hot, cp-trim-switch-hot-leakage.md); static phase offset -16 / -25 ps at 0.85 / 1.35 V;
leakage with en low and bias on at 125 C (standby does not use that state); no .noise of the pump. Details:
docs/failures/cp-*.md, the 15-segment record in cp-unit-short-for-the-drawn-ring.md.
