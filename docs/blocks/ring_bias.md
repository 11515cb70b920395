# ring_bias: the ring's band path (filtered) and control path, apart

Ports `vdd vss en vctrl b4 b3 b2 b1 b0 ib_in byp vtb vtc slp` (cells/ring_bias.sch). Third cut (the jitter row's
third attempt, architecture, Noise and matching): the second cut drove every ring tail from one diode node, vtail, so
every device of this block reached the ring unfiltered at about 5 GHz/V (failure note: jitter, bias path over
budget). 54 devices (MOSFETs and resistors), of them 8 units of R35.

## What it does in the loop

    band tail (each stage)    = 7.6 I_bank,                 I_bank = (1 + code) I_u, I_u about 2.4 uA at tt
    control tail (each stage) = 0.94 x 8 x I_vi,            I_vi = Gm(code) (vctrl - V_GS,nat) + I_u
                                                            Gm(code) = 2 (1 + b2/4 + b3/2 + b4) / 85 kOhm

Band path. The reference (bias_gen's PTAT share and V_GS(M31)/RC, mixed in M29 and copied to the bank diode M34,
unchanged from the second cut) sets the bank unit; the bank (M2..M12) sums (1 + code) units into M18, and M19
copies them 1 x into the band diode M43. Its gate reaches the ring stages' band tails (W=64 L=1, 7.6 x M43)
through Rf (extra-high poly, about 1 MOhm) and M45 (20 pF of NMOS gate) with the tails' own gates: a low-pass near
7 kHz on every standing current of the reference and the bank. M44 bypasses Rf while byp is high: the logic
holds it high while vctrl_set drives vctrl (search, guard and gain counts) and from standby entry until lock is
reported after the wake (DR-21, docs/blocks/plarx_ctrl.md), so the band gate follows its diode whenever the band
moves or the ring restarts.

Control path. The native followers and their high-po resistors (the second cut's V-to-I at twice its current:
resistors halved, followers doubled) sink I_vi from nv; M35 senses it, its gate an lvt V_SG (M37, biased by one bank
unit through M38) below nv, so the followers keep their headroom up to vctrl 1.35 V. M39 copies 8 x into the control
diode M42, whose gate vtc the ring's control tails (W=64 L=1) mirror by 0.94. M35 and M39 are degenerated in the
mirror's ratio: R35 is eight units of R39 in series, so the copy holds 8 x at every current and corner, and the
mirror's and M38's channel noise reach vtc divided by about 2. The control tails carry what moves with vctrl and the
V-to-I's own standing current (what it carries at 0.35 V): at band 0, 0.85 V the control diode carries 151 uA and
the band diode 3.5 uA (ring_bias_tt.sp below). Moving that standing share into the band path (the plan's Noise and
matching) would need a filtered current subtracted at nv that tracks Gm(code) (vctrl_0 - V_GS,nat) at every corner;
it was not built: the control path's noise is its diode's channel noise, which falls only as the square root of
the diode's current (failure note, Attempt 3).

Standby. en low raises slp, which opens each ring stage's header: the ring stops while vtb and vtc stay where
they are, since the reference, bank, V-to-I and both diodes keep running (DR-21: the band gate behind its 7 kHz
low-pass must never be pulled and recharged).

## Sizes and their reasons

Each size's reason stands beside its device in cells/ring_bias.sch. The third cut's changes against the second:

| device | size | reason |
|---|---|---|
| M43 | nfet W=8.4 L=1 | band diode; the band tails mirror it by 7.6, the second cut's band share (4 x) at the ring's 1.9 times current |
| Rf | res_xhigh_po_0p35 L=136 (about 1 MOhm) | the low-pass's resistor: above the corner its own 4kTR falls as 1 / (R C^2); at 40 kOhm the band path gave 5.9 ps, at 320 kOhm 2.4 ps |
| M45 | nfet W=10 L=10 m=24 | the low-pass's capacitor, gate in inversion at 0.7 V: about 20 pF |
| M44 | nfet W=1 L=0.15 | the bypass; minimum size, so its charge on opening moves vtb by 0.15..0.18 mV (below) |
| R2, R4 / R3 / R5 | high-po 42.5 / 85 / 170 kOhm | the V-to-I at twice the second cut's current (Gm doubled, the same voltage) |
| M13, M16 / M14 / M25 | native W=16 / 8 / 4, L=0.9 | followers at twice the second cut's W and current: the same V_GS,nat |
| M15, M17, M26 | nfet W=2 L=0.15 | foot switches for twice the current |
| M35 | pfet W=4 L=0.5 m=16 | V-to-I sense at the second cut's current density, source on R35 |
| M39 | pfet W=4 L=0.5 m=128 | 8 x M35 into the control diode, source on R39 |
| R39 | res_high_po_2p85 L=0.6 (0.21 kOhm) | 44 mV at the lock point: gm R39 near 1 (L=0.5 left a body under the 0.35 um implant rule) |
| R35a..h | 8 x R39's unit in series (1.69 kOhm) | the mirror's degeneration in its ratio at every corner (one 12.8 um resistor held 7.78..8.29 of R39 over the corners); R39 alone, undegenerated M35, compressed the copy: 7 MHz over 1.15..1.35 V at sf_cold, band 8 |
| M42 | nfet W=68 L=1 nf=8 | control diode, 8.5 um fingers like the control tails' 8 um; its channel noise is the control path's largest |
| M23, M24 | minimum | slp = not en, to the four headers |

Removed from the second cut: the tail diode stack (M21, M40, M41), the enable switch and its twins (M20, M27, M36)
and vtail's pull-down (M22).

## Figures (schematic, tt unless named; runs by hand on 2026-12-22, commit ff3ec2d's cells)

| figure | value | run |
|---|---|---|
| ring at band 9, 0.85 V: frequency, ring_core, ring_bias, phases | 840.1 MHz, 2.810 mW, 0.594 mW, 6.814 mW (ideal 10 uA into ib_in) | RUN_TAG=jit3/ring12 benches/blocks/ring_tt.py --bands 9 --vc 0.85 |
| band and control diode currents at 0.85 V, bands 0 / 9 / 31 | 3.5 / 24.7 / 69.3 uA and 151.2 / 216.0 / 374.2 uA | RUN_TAG=jit3 benches/blocks/ring_run.sh ring_bias_tt.sp |
| supply current against vctrl 0.35 / 0.85 / 1.35 V, band 9 | 210.0 / 330.0 / 451.7 uA | the same |
| vctrl input capacitance, 1 MHz, bands 0 / 9 / 31 | 33.9 / 33.8 / 34.2 fF (17 fF in the second cut: the followers' W doubled) | the same |
| en input capacitance (with the twelve phase_buf on en_ring) | 92.7 fF | the same |
| local gain at sf_cold, band 8, 1.15..1.35 V against the chord over 0.45..1.35 V | 0.84 (784.9, 1067.1, 1131.7 MHz) | RUN_TAG=jit3/ring12 benches/blocks/ring_tt.py --corner sf_cold --bands 8 --vc 0.45,1.15,1.35 |
| standby (en low), ring supply, tt / ss_hot | 15.0 / 367.5 nA (the headers' leakage); ring_bias 159.5 / 145.1 uA (everything keeps running) | RUN_TAG=jit3 benches/blocks/ring_run.sh ring_wake_tt.sp tt ss_hot (commit 5003d3b's cells) |
| wake, bypass closed: vtb's step as the headers turn on, and back within 1 mV, tt / ss_hot | 11.9 mV, 1.49 ns / 13.2 mV, 1.82 ns | the same |
| wake, vtc within 1 %, tt / ss_hot | 6.2 / 8.1 ns | the same |
| wake, ring frequency within 1 % period by period, tt / ss_hot | 48.6 / 58.0 ns (final 751.6 / 597.9 MHz at band 8, 0.85 V) | the same |
| the bypass opening (byp falls, all else still): vtb's step, tt / ss_hot | -0.15 / -0.18 mV | the same |

The noise screening that chose these sizes, by variant and corner, is the failure note's Attempt 3 (jitter, bias
path over budget). The corner sweep of the second cut (ring_sweep.py, its band tables and drift table) was not run
again on this cut; the ring and model benches' rows at the five corners stand in the README.

## What a reader must not change without re-running

- The reference mix, the bank, any V-to-I branch, the mirror ratios or the diodes: the ring and model benches at
  the five corners (bands, overlap, drift) and benches/noise.py at tt and sf_cold.
- Rf, M45, M44: ring_run.sh ring_wake_tt.sp tt ss_hot (the wake and the bypass's kick) and the model bench
  (band path's jitter).
- R35, R39, M35, M39: ring_tt.py at sf_cold and ss_hot over 1.15..1.35 V (the copy's compression).

## What is weak

- The control path gives 7.8..12.1 ps of the jitter estimate at N = 12 (schematic, five corners) against its
  3 ps line: the control diode's own channel noise, at the current the band overlap and drift need.
- ring_bias draws 0.59 mW at band 9, 0.85 V, over the plan's 0.5 mW line (the 8 x copy: 0.40 mW with a 4 x copy,
  whose control path gave 10.75 ps at tt against 9.27).
- The standby ring leaks 0.37 uA through the headers at ss_hot.

## Drawn: layout/ring_bias.tcl

ring_bias is drawn in Magic by one Tcl script, 108.3 x 197.2 um (signoff: 21,361 um^2; 19,206 before the
second attempt on jitter), and checked by signoff/ring.toml: zero DRC errors (Magic's full rules and the
kit's KLayout deck), LVS matched against xschem's netlist (netgen: 58 devices, 37 nets, 11 ports;
`signoff run signoff/ring.toml -j 1 --out build/run/jit/ring_toml_a3`, 2026-12-21). Thirteen rows, each in its own guard ring (p+ taps at vss around
nmos and resistors, n+ taps in the n-well at vdd around pmos, a 3.3 V tap ring around the native
devices): the native V-to-I followers; the high-po resistors as snakes at one pitch (the ratioed V-to-I set
side by side, then RC and R1, dummies at both ends), drawn so that Magic extracts the schematic's lengths
(84.99, 170.03, 340.03, 74.99, 18.75 um); the ib_in mirror interdigitated (AAB repeated, dummies); the
V_GS reference with the tail diode's three series devices interleaved (M21 M40 M41, four times); the band
bank in four rows of 12 unit devices (W=4 L=4), the two halves of one order and then each half reversed,
point-symmetric, so that every group's centroid is the array's centre but M38's (one unit, its mirrored
place a dummy); the switches; the pmos mirrors common-centroid (33 29 33 33 29 33 30 33 29 33 33 29 33;
19 18 18 19 twice; 39 35 39 repeated) with dummies. Each net has one met2 track a row and one met3 column
in the channel on the right: vctrl runs between two vss columns, the bias lines (ib_in, vtail, vg, mix)
stay left of the inner nets, and a vss column separates them from the logic columns (en, b0..b4).

By hand at tt (2026-12-21, on the first cut; not run again after the second attempt on jitter), the tail
current into a diode-connected nfet standing for the four ring tails:
extracted 0.4..1.8 % above the schematic over codes 0..31 and vctrl 0.35..1.35 V; the whole difference is
the schematic's contact resistance term (nrd = nrs = 0.29/W from xschem) on M20, M27 and M36, which
Magic's extraction does not write.

What is weak: the block is large; a third of it is channel and empty space beside the narrow rows, and
the resistors beside the native and ib_in rows would shrink it a good deal. No dummy rows above and below
the bank (each row has end dummies only). Antenna rules are not run (signoff does not).
