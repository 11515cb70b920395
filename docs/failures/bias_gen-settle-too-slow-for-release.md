# bias_gen: settled in 1.34..2.59 us, too slow for the loop's release wait

Symptom: after a 1 ns supply ramp, ib_ring came within 1 % of its final value 1.56 us after the ramp
at tt and 1.34..2.59 us over the five corners (sf_cold worst); the loop deck's own power-up (50 ns
ramp, en with vdd) took 1.33..2.58 us (benches/blocks/bias_start.sp, `corners.sh bias_start.sp`, on
the cell before this fix). The loop's power-up sequence must wait for the bias before it releases the
loop: that wait had to be 2 us, cost the whole-loop transistor run most of its time, and was still
short at sf_cold.

Cause: three things, found by looking at the core's own nodes, not only the outputs (the figures in
this paragraph come from exploratory decks in build/run/bias_fast, not committed).
(1) The output filter Rf (190 kOhm) with the output gates (1.1 pF) has a tau of 0.26 us, and while
vbpf is still far off it also drags vbp through Rf, so the core itself took 1.25 us to come within 1 %.
(2) Bypassing Rf alone does not help enough: with the output gates on vbp the core's slow mode
(positive-feedback loop gain about 0.7) has a tau of 0.1..0.13 us, and settling took 0.65 us at tt.
(3) At sf_cold the start-up diode MS1 stops conducting while the core is still at tens of nA (there
vbn sits above vbp in steady state), so the core crawled up by its own feedback for half a
microsecond.

Fix: a start-up sequencer timed by the core's own current (two MIM timers charged by 1/16 copies of
it, reset by en low). First, for tens of ns, an lvt switch shorts vbp to vbn (the core becomes a
self-biased inverter node and lands near its operating point at every corner) and another bypasses
Rf so the output gates are slewed with it. Then a replica of the MP2/MN2/R1 branch holds vbpf at the
core's value through a T-switch while the core settles alone, so the output gates no longer load it.
Then the replica is switched off (a dummy cancels most of the switch charge on vbpf) and Rf filters
as before. Devices and reasons: docs/blocks/bias_gen.md. Two traps on the way: an lvt en switch in the
short drew 3.5 uA with en low at fs_hot (now regular Vt), and a single lvt switch from the floating
replica node leaked 150 nA into vbpf at fs_hot (now a T-switch with its middle held at vss).

Shown fixed by benches/blocks/bias_start.sp (`corners.sh bias_start.sp`): ib_ring and ib_cp within 1 %
0.29..0.46 us after a 50 ns ramp, 0.31..0.46 us after a 1 ns ramp, 0.31..0.48 us after en on a steady
supply (sf_cold worst in all three), and still within 1 % 19..49 us before the end of a 1 ms ramp. In
steady state (`corners.sh bias_dc.sp`) the currents moved by at most 0.006 %, power by at most +0.5 %
(fs_hot), the start-up device still carries 1.2 pA at tt, the switches on vbpf carry 9 pA at most
(fs_hot); `corners.sh bias_noise.sp` gives 2.99 pA/rtHz at 1 MHz at tt (3.04 before). The loop's wait
can now be 0.5 us; at sf_cold the replica is released at 0.56 us, with a step that stays inside 1 %.

## The fixed cell in detail (moved from the block note)

The sequencer took the cell from 14 MOSFETs to 35 (3 resistors, 2 MIM capacitors). Two timers, tmra (CA, about
40 fF with the gates on it) and tmr (CB, 0.36 pF), are charged by 1/16 copies of the core current (MTA, MTB); en
low resets both (MTRA, MTRB). While tmra is low, MSS shorts vbp to vbn (through MSE) and MSB bypasses Rf. Once
tmra is up, the replica (MR, MNR with its gate from vbn through MGP/MGN, RR) holds vbpf at the core's value through
the T-switch MSW1/MSW2, so the 0.26 us Rf tau is out of the path. When tmr trips MI1 (MFB snaps it to vdd),
MSW1/MSW2 open (MDM, switched on the opposite edge, cancels most of MSW2's charge on vbpf), MNR's gate is cut from
vbn and pulled down (MGD), and MNM holds the T-switch's middle node at vss. Opening MGP/MGN first keeps MNR's
turn-off (tens of fC of gate charge) off vbn. After start nothing draws static current but leakage; the timers
charge only while the core conducts, which the short forces, so the release always comes (MFB latches the
released state only; en low resets it).

Sizes chosen in exploratory decks (build/run/bias_fast, not committed: the same sources and loads as
bias_start.sp and bias_dc.sp, run on candidate netlists while sizing; the committed decks ran on the final cell
only): MSE at W=8, not 4 (1 ns ramp settle at sf_cold 0.459 us against 0.474 us); MR at W=16 like MP2 (W=4 and
W=8 copies sat 1..5 mV off, about 1..3 % of current); the T form of MSW1/MSW2 (x floats up after release, and a
single lvt switch then leaked 150 nA into vbpf at fs_hot). From bias_dc.sp and bias_start.sp on the first drawn
version: an lvt MSE drew 3.5 uA with en low at fs_hot; MDM at W=2 left -1.2 % at ss_hot and a 0.51..0.60 us
settle there.

Figures before -> after the sequencer, tt (`benches/blocks/corners.sh DECK`, the same decks on the cell before
and after, run folders build/run/DECK/, 2026-12-20, commit 38d9996): ib_ring 10.0663 -> 10.0663 uA, core
current 20.04 -> 20.04 uA, power with three outputs loaded 90.44 -> 90.44 uW (72 uW with ib_buf open, before,
not re-run), output 0.4..1.2 V 1.80 -> 1.80 %, vdd +-5 % 1.98 -> 1.98 %, MS1 once running 1.2 -> 1.2 pA, en low
supply 45 -> 88 pA and ib_ring 11 -> 11 pA, en input 2.0 -> 2.0 fF; within 1 % after a 50 ns ramp 1.55 -> 0.36
us, a 1 ns ramp 1.56 -> 0.39 us, en on a steady supply 1.56 -> 0.37 us; a 1 ms ramp within 1 % 49 us before its
end (at vdd = 1.71 V), unchanged; ib_ring noise at 100 kHz / 1 MHz / 10 MHz 8.75 / 3.04 / 0.97 -> 8.74 / 2.99 /
0.97 pA/rtHz, at 1 MHz relative to 10 uA 3.02e-7 -> 2.97e-7 /rtHz. ib_cp equals ib_ring in every settling case
(the deck prints both). The 1 MHz noise is 1.6 % lower: the sequencer adds some tens of fF of junction and
dummy-gate capacitance on vbpf (MSB, MSW2, MDM), which moves the filter pole down by about as much; the pole was
not measured directly.

Noise by source (bias_noise.sp with `noise ... lin 1 f f 1`, by hand, before the sequencer, not re-run): at
100 kHz MN1's flicker dominates (6.8 of 8.7 pA/rtHz); at 1 MHz the core (MN1 1.75, MP2 1.45, MN2 1.05, MP1 1.0,
R1 0.97) and the output device MO1 (0.95) share it; at 10 MHz the output device's own thermal noise is all (0.95
of 0.97). Without Rf the 1 MHz figure was 5.6 pA/rtHz.

The five corners (bias_dc.sp, bias_start.sp, bias_noise.sp; all re-run on the fixed cell; "was" is before):

| corner | ib_ring | power | 0.4..1.2 V | vdd +-5 % | en low supply | start-up current after |
|---|---|---|---|---|---|---|
| tt | 10.07 uA | 90.4 uW | 1.8 % | 2.0 % | 88 pA (was 45 pA) | 1.2 pA |
| ss_hot | 11.72 uA | 100.1 uW | 2.2 % | 2.7 % | 2.7 nA (was 1.8 nA) | 0.14 nA |
| ff_cold | 9.27 uA | 87.4 uW | 1.9 % | 2.1 % | 46 pA (was 18 pA) | 9 pA |
| sf_cold | 7.12 uA | 60.9 uW | 2.5 % | 2.4 % | 39 pA (was 16 pA) | 0 |
| fs_hot | 14.32 uA | 123.1 uW (was 122.5) | 2.8 % | 4.9 % | 139 nA (was 110 nA) | 1.0 nA |

Settling to within 1 % of final (ib_ring and ib_cp, the later of the two), from the end of the ramp or the en
edge, before -> after, and when the replica is released (bias_start.sp):

| corner | 50 ns ramp | 1 ns ramp | en on steady supply | release (50 ns / 1 ns / en) | 1 ms ramp |
|---|---|---|---|---|---|
| tt | 1.55 -> 0.36 us | 1.56 -> 0.39 us | 1.56 -> 0.37 us | 0.36 / 0.37 / 0.37 us | 49 us before the end |
| ss_hot | 1.77 -> 0.40 us | 1.77 -> 0.40 us | 1.78 -> 0.42 us | 0.40 / 0.41 / 0.43 us | 34 us before the end |
| ff_cold | 1.33 -> 0.38 us | 1.34 -> 0.38 us | 1.34 -> 0.34 us | 0.31 / 0.32 / 0.31 us | 47 us before the end |
| sf_cold | 2.58 -> 0.46 us | 2.59 -> 0.46 us | 2.59 -> 0.48 us | 0.56 / 0.56 / 0.57 us | 41 us before the end |
| fs_hot | 1.60 -> 0.29 us | 1.61 -> 0.31 us | 1.61 -> 0.31 us | 0.28 / 0.29 / 0.30 us | 19 us before the end |

Steady-state currents moved by at most 0.006 % (ss_hot); vbpf - vbp is unchanged (2.28 mV at fs_hot, MPE2's
leakage through Rf). It starts at all five corners from the 50 ns, 1 ns and 1 ms ramps and from en. The ramp
check covers 50 ns, 1 ns and 1 ms, not the ramps in between.

Still open.
- Settling margin: the worst case is en on a steady supply at sf_cold, 0.48 us against 0.5 us. At sf_cold the
  replica is released at 0.56 us, after the currents are within 1 %; the release step there stays inside 1 %,
  but a loop that starts at 0.5 us sees it. Around the release the error moves by up to about 2 % for a few
  tens of ns (the last part of the tmr ramp before MFB snaps, and MSW2's charge that MDM does not fully cancel)
  and leaves up to 0.8 % (sf_cold; 0.6 % at ss_hot) that then decays with Rf's tau. These come from waveforms of
  the same 1 ns ramp in the exploratory deck (build/run/bias_fast, not committed); bias_start.sp does not print
  them, but its 1 % figures include all of it, as they take the last crossing.
- The replica is exact only in simulation: in silicon MR/MP2 and MNR/MN2 mismatch (about 1 % sigma of current at
  these areas, an estimate) leaves a step at release that then decays with Rf's tau (0.26 us). Process corners
  do not show it.
- Power-up state: the timers start from 0 because en low or a cold start discharges them. A supply dip too short
  to discharge CB (with en tied to vdd) would skip the fast start; the core still starts through MS1 at the old
  pace.
