# ring_bias: the ring's band path (filtered) and control path, apart

Ports `vdd vss en vctrl b4 b3 b2 b1 b0 ib_in byp vtb vtc slp` (cells/ring_bias.sch). 54 devices (MOSFETs and
resistors), 8 of them the units of R35. Drawn: layout/ring_bias.tcl (the script's head gives the floor plan).

In the loop it sets the ring's two tail currents:

    band tail (each stage)    = 7.6 I_bank,             I_bank = (1 + code) I_u, I_u the bank unit
    control tail (each stage) = 0.94 x 8 x I_vi,        I_vi = Gm(code) (vctrl - V_GS,nat) + I_u
                                                        Gm(code) = 2 (1 + b2/4 + b3/2 + b4) / 85 kOhm

Band path: the bank's (1 + code) units (I_u about 2 uA by the schematic) into the band diode M43, whose gate
(vtb) reaches the band tails through Rf and M45, a low-pass near 7 kHz on every standing current; M44 bypasses
Rf while byp is high (vctrl_set driving, and from standby entry until lock after the wake: DR-21). Control path:
native followers sink I_vi, M35 senses it, M39 copies 8 x into the control diode M42 (vtc), degenerated in its
ratio (R35 = 8 x R39). Standby: en low raises slp (the ring's headers); everything here keeps running, so vtb and
vtc stay put. History: docs/failures/jitter-bias-path-over-budget.md (Attempt 3), ring-bias-*.md.

## Sizes and their reasons (as beside each device in the schematic)

| device | size | reason |
|---|---|---|
| M1; M28 | nfet W=1 L=2, m=10; m=3 | ib_in diode, the load bias_gen was sized for; 3/10 of it into the mix (PTAT share) |
| M29, M30; M31, M32, RC | pfet lvt W=4 L=1 m=4, m=1; nfet W=4 L=2, W=4 L=1; high-po 0.35 L=68 | mix diode, a quarter of it biases M31; V_GS(M31) (0.65 V at tt) on 68 kOhm: about 9.6 uA, the CTAT share |
| M33, M34; R1 | pfet lvt W=4 L=1 m=8; nfet W=4 L=4 m=14; high-po 0.35 L=18.75 | twice the mix into the bank diode (unit about 2 uA); 18.75 kOhm into the bank gates (about 4.5 pF): near 2 MHz |
| M2; M3..M7; M8..M12 | nfet W=4 L=4 m=1; m=1, 2, 4, 8, 16; nfet W=1 L=0.15 m=1, 1, 1, 2, 4 | base unit; band bits b0..b4; their switches, 8 uA a finger at most, saturated under sum |
| M18, M19 | pfet lvt W=4 L=0.5 m=4 | bank summing diode; 1 x into the band diode |
| M13, M16 / M14 / M25; R2, R4 / R3 / R5 | native W=16 / 8 / 4 L=0.9; high-po 0.35, 42.5 / 85 / 170 kOhm | followers at V_GS near 0 V, so the V-to-I is linear from 0.35 V at every corner; each branch's Gm |
| M15, M17, M26 | nfet W=2 L=0.15 | switches at the resistor feet: full gate drive at any vctrl |
| M35; M37; M38 | pfet W=4 L=0.5 m=16; pfet lvt W=4 L=0.5; nfet W=4 L=4 | V-to-I sense; lvt diode nv to gp keeps M35 saturated; one unit biases M37 |
| M39 | pfet W=4 L=0.5 m=128 | 8 x M35 into the control diode, whose channel noise falls with its current |
| R39; R35a..h | high-po 2.85 L=0.6 (0.21 kOhm); 8 x R39 in series | 44 mV at the lock point: gm R39 near 1, so M35's, M38's and M39's channel noise reach vtc halved; R35 holds the copy's ratio at every corner; L=0.6 keeps the body over 0.35 um |
| M42; M43 | nfet W=68 L=1 nf=8; nfet W=8.4 L=1 | control diode (8.5 um fingers like the tails' 8 um), mirrored by 0.94; band diode, mirrored by 7.6 |
| Rf; M45 | xhigh-po 0.35 L=136 (about 1 MOhm); nfet W=10 L=10 m=24 (about 20 pF) | with the tails' gates (about 22 pF) a low-pass near 7 kHz; above it Rf's own 4kTR falls as 1 / (R C^2) |
| M44; M23, M24 | nfet W=1 L=0.15; pfet W=1, nfet W=0.5 | the bypass, minimum for little charge on opening; slp = not en |

## Measured (the present cell, commit 32666db's schematic and drawing)

Runs of 2026-12-22, folders under build/run/docs/: (a) `RUN_TAG=docs/rb benches/blocks/ring_run.sh
ring_bias_tt.sp`; (b) `RUN_TAG=docs/ring python3 benches/blocks/ring_tt.py --bands 0,9,31 --vc 0.35,0.85,1.35`;
(c) the same with `--corner sf_cold --bands 8 --vc 0.45,1.15,1.35`; (d) `RUN_TAG=docs/rb benches/blocks/ring_run.sh
ring_wake_tt.sp tt ss_hot` (band 8, 0.85 V). (e) The signoff run at commit 32666db (README, Results) and
`signoff run signoff/ring.toml` on it. (f) Commit 8ee1f07's drawing (before M28 and RC changed): `signoff run
signoff/ring.toml -j 3 --out build/run/bias3/final` and `benches/drawn/ring_bias_dc.py` at five corners
(build/run/ring_bias_dc).

| figure | value | run |
|---|---|---|
| band / control diode current at 0.85 V, bands 0 / 9 / 31 | 3.51 / 24.44 / 68.50 uA and 151.0 / 215.7 / 373.5 uA | (a) |
| supply current at vctrl 0.35 / 0.85 / 1.35 V, band 9 | 208.7 / 328.7 / 450.3 uA | (a) |
| vctrl input capacitance, 1 MHz, bands 0 / 9 / 31; en (with the twelve phase_buf on en_ring) | 33.9 / 33.9 / 34.3 fF; 92.7 fF | (a) |
| the ring at band 9, 0.85 V (ideal 10 uA into ib_in): frequency; ring_core, ring_bias, phases power | 836.5 MHz; 2.793, 0.592, 6.798 mW | (b) |
| local gain at sf_cold, band 8, over 1.15..1.35 V against the chord over 0.45..1.35 V | 0.84 (782.1, 1065.0, 1129.8 MHz) | (c) |
| standby (en low), tt / ss_hot: ring supply (the headers' leakage); ring_bias (everything keeps running) | 15.0 / 367.5 nA; 324.5 / 288.9 uA | (d) |
| wake, bypass closed, tt / ss_hot: vtb's step as the headers turn on; vtc within 1 % | 8.1 / 9.0 mV; 3.6 / 4.6 ns | (d) |
| the bypass opening (byp falls, all else still): vtb's step, tt / ss_hot | -0.11 / -0.13 mV | (d) |
| power in the loop at tt, N = 16, 800 MHz (plan 0.5 mW) | 0.647 mW | (e) |
| jitter at N = 12 over the five corners (estimate), band path / control path | 0.16..0.24 / 7.31..10.71 ps | (e) |
| drawn: size; DRC (Magic, KLayout); LVS | 96.64 x 256.3 um, 24,768 um^2; 0 and 0; 54 devices match | (e) |
| drawn: extracted wiring; one stage's tails against the schematic at DC (limit 1 %) | 2,076 fF; 1.38 %, missed (sf_cold, control tail, band 0, 0.85 V) | (f) |

This cut's earlier cells' figures (commits 5003d3b, ff3ec2d) and earlier cuts' corner sweeps: the failure notes.

## Drawn

layout/ring_bias.tcl (its head gives the rows); vtb never enters the routing channel and no logic line reaches the
quiet rows. The drawing's record (rows, the units' wiring and resistance, couplings by node, extracted lengths,
the DC bench): docs/failures/ring-bias-layout-m42-one-finger.md and the notes it names.

## Before changing a size

Reference, bank, V-to-I, mirror ratios, diodes: the ring and model benches at five corners, benches/noise.py at tt
and sf_cold. Rf, M45, M44: ring_wake_tt.sp at tt and ss_hot, the model bench. R35, R39, M35, M39: ring_tt.py at
sf_cold and ss_hot over 1.15..1.35 V. The drawing: make layout, signoff/ring.toml, make extract, ring_bias_dc.py.

## Weak

The control path gives 7.3..10.7 ps of jitter against its 3 ps line (the control diode's own channel noise at the
current the band overlap and drift need); ring_bias is over its 0.5 mW line (the 8 x copy); the drawn control
tail differs from the schematic's by 1.38 % at DC (ring-bias-layout-m42-one-finger.md: the kit's model, open).
