# bias_gen: beta-multiplier reference with start-up

Ports `vdd vss en ib_ring ib_cp ib_buf` (cells/bias_gen.sch). Each `ib_*` is a PMOS mirror output that sources
10 uA at tt into a diode-connected NMOS in the receiving block: `ib_ring` into ring_bias, `ib_cp` into the pump's
V/R amplifier; `ib_buf` is a spare, left open. Budget 0.2 mW at tt. 35 MOSFETs, 3 resistors, 2 MIM capacitors.

In the loop it is the one current reference. A constant-gm core (MN1, MN2 = 4 x MN1, R1 under MN2, a 1:1 lvt
PMOS mirror) sets I = 2 (1 - 1/sqrt K)^2 / (mu_n Cox (W/L) R1^2), so the current follows 1/mu and 1/R1^2 over
the corners (DR-2 keeps I_cp R2 off it). The outputs copy MP2 through Rf, a 600 kHz low-pass on the core's noise.
MS1 starts the core. A sequencer timed by the core's own current (timers tmra, tmr) first shorts vbp to vbn and
bypasses Rf, then holds vbpf from a replica of the MP2/MN2/R1 branch while the core settles, then lets Rf filter
again: the outputs are within 1 % in under 0.5 us. en low: vbp and vbpf to vdd, vbn to vss, the start-up cut,
the timers reset. History: docs/failures/bias_gen-slow-start-up.md, bias_gen-mirror-headroom-and-leakage.md,
bias_gen-settle-too-slow-for-release.md.

## Sizes and their reasons (as beside each device in the schematic)

| device | size | reason |
|---|---|---|
| MN1, MN2 | nfet W=2 L=4, m=1 and m=4 | K = 4; W/L = 0.5 keeps the pair in moderate-strong inversion, so R1's drop (0.175 V) is not a few mV of offset; L=4 for flicker and matching |
| R1 | high-po W=0.35 L=16.85 | about 17.7 kOhm: 10.07 uA at tt |
| MP1, MP2, MO1..3 | pfet lvt W=16 L=4 | Vov about 0.3 V; lvt keeps vbp near 1 V so MN2 stays saturated at 1.71 V; L=4 holds the outputs to 2 % over 0.4..1.2 V |
| Rf | xhigh-po W=0.35 L=26 | about 190 kOhm; with the output gates a 600 kHz pole on the core's noise, settling tau 0.26 us |
| MS1 | pfet lvt W=2 L=0.5 | start-up diode vbp to vbn: uA while the core is off, pA once running (vbp - vbn 0.04 V, 0.18 V at ff_cold) |
| MS3, MPI, MNI, MNE | W=0.42 L=0.15 | en switch of the start-up path; the enb inverter; vbn held at vss with en low |
| MPE1, MPE2 | pfet W=0.5 L=0.15 | en low pulls vbp and vbpf to vdd |
| MSS | pfet lvt W=4 L=0.35, body to its source | shorts vbp to vbn while tmra is low, so the core lands near its operating point in tens of ns |
| MSE | pfet W=8 L=0.35, body to its source | en gate of the short; regular Vt (an lvt one leaked 3.5 uA at fs_hot); wide so the short works at sf_cold |
| MSB | pfet lvt W=4 L=0.35, body vbp | bypasses Rf with the short; Vds = 0 in steady state, so its off state does not leak into the filter |
| MTA, MTB | pfet lvt W=1 L=4 | 1/16 copies of the core current charge tmra and tmr: the timers run only once the core conducts |
| CA, CB | MIM W=L=3; W=L=13 (0.36 pF) | the short lasts tens of ns; tmr trips 0.28..0.57 us after the supply ramp, once the core has settled |
| MTRA, MTRB, MI1P, MI1N, MFB | W=0.42 L=1 | timer resets (low leakage), tmr's inverter (little crossover current), MFB snaps tmr to vdd and latches the release |
| MI2P, MI2N | W=0.42 L=0.15 | swg = not rb |
| MR | pfet lvt W=16 L=4 | replica of MP2, same size so the same model bin |
| MNR, RR | nfet W=2 L=4 m=4; high-po W=0.35 L=16.85 | replica of MN2 and R1 |
| MGP, MGN | pfet lvt W=0.42 L=0.35; nfet W=0.42 L=0.15 | transmission gate vbn to the replica's gate; opens at release, so the replica's turn-off does not kick vbn |
| MGD, MNM | nfet W=0.42 L=4 | weak pull-downs after release: the replica off, the T-switch's middle node low |
| MSW1, MSW2 | pfet lvt W=2 L=0.35, body x | T-switch replica to vbpf; body x: no body effect at sf_cold, gate-body charge to x |
| MDM | pfet lvt W=3 L=0.35, drain = source = vbpf | dummy on the opposite edge: cancels most of MSW2's charge on vbpf at release |

## Measured (the present cell)

Runs: `benches/blocks/corners.sh DECK` (run folder build/run/DECK/, five corners) for bias_dc.sp, bias_start.sp
and bias_noise.sp on the cell of commit 38d9996 (2026-12-20); bias_dc.sp at tt again on 2026-12-22
(build/run/bias_dc/, the same figures). Range: over tt, ss_hot, ff_cold, sf_cold, fs_hot.

| figure | tt | range (worst corner) | deck |
|---|---|---|---|
| ib_ring = ib_cp = ib_buf into an NMOS diode W=2 L=1 | 10.0663 uA (0.785 V) | 7.12 (sf_cold) .. 14.32 uA (fs_hot) | bias_dc.sp |
| core current (two branches) | 20.04 uA | | bias_dc.sp |
| power, three outputs loaded (their 30 uA included) | 90.44 uW | 60.9 .. 123.1 uW (fs_hot) | bias_dc.sp |
| output current over output 0.4..1.2 V / over vdd +-5 % | 1.80 % / 1.98 % | 2.8 % / 4.9 % (fs_hot) | bias_dc.sp |
| MS1 current once running | 1.2 pA | up to 1.0 nA (fs_hot) | bias_dc.sp |
| off once running: MSB + MSW2, MSS, MR; ib_buf left open: extra supply | 8e-20 A, 7e-19 A, 0.3 nA; none (-54 pA) | | bias_dc.sp |
| en low: supply current, ib_ring | 88 pA, 11 pA | up to 139 nA (fs_hot) | bias_dc.sp |
| en input capacitance | 2.0 fF | | bias_dc.sp |
| within 1 % after a 50 ns / 1 ns supply ramp, after en on a steady supply | 0.36 / 0.39 / 0.37 us | up to 0.46 / 0.46 / 0.48 us (sf_cold) | bias_start.sp |
| replica released (tmr at 0.9 V), 50 ns / 1 ns / en | 0.36 / 0.37 / 0.37 us | 0.28 .. 0.57 us | bias_start.sp |
| 1 ms supply ramp: within 1 % before the ramp ends | 49 us | 19 .. 49 us | bias_start.sp |
| ib_ring noise into its diode, 100 kHz / 1 MHz / 10 MHz | 8.74 / 2.99 / 0.97 pA/rtHz (2.97e-7 of 10 uA at 1 MHz) | | bias_noise.sp |

Every corner's row, the settling before the sequencer and the noise by source: the failure note on settling.

## Before changing a size

R1, the mirror's Vt kind or L: bias_dc.sp at five corners. Rf: bias_start.sp, bias_noise.sp. MS1, MS3, CA, CB,
MTA, MTB, MSW2 with MDM, MSS, MSE, MSB: bias_start.sp at five corners and bias_dc.sp. MR/MNR/RR only with
MP2/MN2/R1 (same sizes, same model bin). bias_start.sp uses gear: trap rang by +-0.3 % at each step change.

## Weak

The current follows 1/mu (x2 over the corners); no cascode (4.9 % over vdd at fs_hot); the lvt outputs leak
when off and hot; sf_cold settles with 0.02 us to spare against 0.5 us. Details and figures:
docs/failures/bias_gen-mirror-headroom-and-leakage.md and bias_gen-settle-too-slow-for-release.md.
