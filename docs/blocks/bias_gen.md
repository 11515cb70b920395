# bias_gen: beta-multiplier reference with start-up

Ports `vdd vss en ib_ring ib_cp ib_buf` (cells/bias_gen.sch). Each `ib_*` is a PMOS mirror output
that sources 10 uA at tt into a diode-connected NMOS in the receiving block: `ib_ring` into
ring_bias, `ib_cp` into the pump's V/R amplifier; `ib_buf` is a spare, left open in the first cut's
top deck. Budget 0.2 mW at tt. First cut, tt; corners had a quick look only.

## What it does in the loop

A constant-gm (beta-multiplier) core: MN1 (W=2 L=4) and MN2 (4 x MN1) with R1 (high-po poly,
17.7 kOhm) under MN2, and a 1:1 lvt PMOS mirror (MP2 diode, MP1). The current is set by
I = 2 (1 - 1/sqrt K)^2 / (mu_n Cox (W/L) R1^2), so it follows 1/mu and 1/R1^2 over corners (by
design of a constant-gm reference; DR-2 keeps I_cp R2 off this current). The three outputs copy
MP2 through Rf (xhigh-po, about 190 kOhm), which with the output gates (about 1.4 pF) is a 600 kHz
low-pass on the core's noise. The start-up is one lvt PMOS diode (MS1) from vbp to vbn, in series
with an en switch (MS3): while the core is off vbp - vbn is near vdd and MS1 drives microamps into
MN1; running, vbp - vbn is 0.04 V (0.18 V at ff_cold) and MS1 carries pA. en low: MPE1/MPE2 pull
vbp and vbpf to vdd, MNE holds vbn at vss (through a minimum inverter), MS3 cuts the start-up path.

Fast settling (added for the loop's power-up wait, docs/failures/bias_gen-settle-too-slow-for-release.md).
Two timers, tmra (CA, about 40 fF with the gates on it) and tmr (CB, 0.36 pF), are charged by 1/16
copies of the core current (MTA, MTB, gates on vbp); en low resets both (MTRA, MTRB). While tmra is low,
MSS shorts vbp to vbn (through MSE, the en gate of that path) and MSB bypasses Rf: the core becomes a
self-biased inverter node that lands near its operating point in tens of ns, and vbpf (1.1 pF of output
gates) is slewed down with it. Once tmra is up, the core settles alone while a replica of the MP2/MN2/R1
branch (MR, MNR with its gate taken from vbn through MGP/MGN, RR) holds vbpf at the core's value through
the T-switch MSW1/MSW2; the replica has its own gm, so vbpf no longer loads the core and the 0.26 us
Rf tau is out of the path. When tmr trips MI1 (MFB snaps it to vdd), MSW1/MSW2 open (MDM, switched on
the opposite edge, cancels most of MSW2's charge on vbpf), the gate of MNR is cut from vbn and pulled
down (MGD), and MNM holds the T-switch's middle node at vss: from then on Rf and the output gates filter
exactly as before. After start nothing draws static current but leakage, and the timers charge only
while the core conducts, which the short forces; so the release always comes and nothing can stay on
(MFB latches the released state only; en low resets it). 35 MOSFETs (14 before), 3 resistors, 2 MIM
capacitors.

## Sizes and their reasons (the schematic carries each beside the device)

| device | size | reason |
|---|---|---|
| MN1, MN2 | W=2 L=4, m=1 and m=4 | K=4; W/L=0.5 keeps the pair out of weak inversion so R1's drop (0.175 V) is not a few mV; L=4 for flicker and matching |
| R1 | high-po W=0.35 L=16.85 | 17.7 kOhm: 10.07 uA at tt |
| MP1, MP2, MO1..3 | lvt W=16 L=4 | Vov about 0.3 V; lvt keeps vbp near 1 V so MN2 stays saturated at 1.71 V (a regular-Vt mirror failed there: docs/failures/bias_gen-mirror-headroom-and-leakage.md); L=4 for output resistance |
| Rf | xhigh-po W=0.35 L=26 | noise pole about 600 kHz against a settling tau of 0.26 us |
| MS1 | lvt W=2 L=0.5 | start-up strong enough to start the core in about 0.4 us (docs/failures/bias_gen-slow-start-up.md) |
| MPE1, MPE2, MS3, MNE, MPI, MNI | minimum switches | en; no static current |
| MSS | lvt W=4 L=0.35, body to its source (vbp) | shorts vbp to vbn while tmra is low; body tied so it still conducts at sf_cold, where both nodes sit near 0.8 V and an lvt device with its body at vdd barely turns on |
| MSE | regular Vt W=8 L=0.35, body to its source | en gate of the short; regular Vt because an lvt one (Vgs = 0 with en low, vdd across) drew 3.5 uA en-low supply at fs_hot (bias_dc.sp on the first drawn version); wide so the short still works at sf_cold (1 ns ramp settle 0.474 us with W=4, 0.459 us with W=8, (x)) |
| MSB | lvt W=4 L=0.35, body vbp | bypasses Rf with the short so vbpf is slewed by the core's NMOS, not by 10 uA; Vds = 0 in steady state, so its off state cannot leak into the filter |
| MTA, MTB | lvt W=1 L=4, gate vbp | 1/16 copies of the core current: the timers run at the core's own pace and only once it conducts; no current once the timer node is at vdd |
| CA | MIM W=L=3 | short phase of tens of ns: long enough for the core to land, short enough to leave time to settle |
| CB | MIM W=L=13 (0.36 pF) | release 0.28..0.57 us after the supply ramp, once the core has settled (bias_start.sp) |
| MTRA, MTRB | W=0.42 L=1 | en low resets the timers; long for low leakage; MTRB beats MFB |
| MI1P, MI1N | W=0.42 L=1 | inverter on the slow tmr ramp; long to limit crossover current |
| MFB | W=0.42 L=1 | positive feedback, snaps tmr to vdd once MI1 trips, so the release is an edge, not a 50 ns drift |
| MI2P, MI2N | W=0.42 L=0.15 | swg = not rb |
| MR | lvt W=16 L=4 | replica of MP2; same size so the same model bin (W=4 and W=8 copies sat 1..5 mV off, about 1..3 % of current (x)) |
| MNR, RR | W=2 L=4 m=4; high-po W=0.35 L=16.85 | replica of MN2 and R1, so the replica branch carries the core's current at the core's vbp |
| MGP, MGN | lvt W=0.42 L=0.35; W=0.42 L=0.15 | transmission gate vbn -> gate of MNR; opening it first keeps MNR's turn-off (tens of fC of gate charge) off vbn |
| MGD, MNM | W=0.42 L=4 | weak pull-downs after release: turn the replica off, hold the T-switch middle node low |
| MSW1, MSW2 | lvt W=2 L=0.35, body x | T-switch replica -> vbpf; body x so no body effect at sf_cold and the gate-body charge lands on x, not vbpf; the T form because x floats up after release and a single lvt switch then leaked 150 nA into vbpf at fs_hot (x) |
| MDM | lvt W=3 L=0.35, drain = source = vbpf, body x | dummy on the opposite edge: cancels most of MSW2's charge on vbpf at release (W=2 left -1.2 % at ss_hot and a 0.51..0.60 us settle there in bias_start.sp on the first drawn version) |

(x): from exploratory decks in build/run/bias_fast (not committed: the same sources and loads as
bias_start.sp and bias_dc.sp, run on candidate netlists while sizing); the committed decks were run on the
final cell only.

## Measured at tt (1.8 V, 27 C)

Decks in benches/blocks/, run by `benches/blocks/corners.sh DECK [CORNERS]` (it writes the
run folder build/run/DECK/ with a `.spiceinit` of `set ngbehavior=hsa`, which the kit needs, and
fails on any ngspice error, failed measure or empty value). All three decks were re-run at the five
corners after the fast-settling change (`corners.sh bias_dc.sp`, `corners.sh bias_start.sp`,
`corners.sh bias_noise.sp`); "before" is the same deck on the cell as it was before that change.

| figure | value (before -> now) | deck |
|---|---|---|
| ib_ring = ib_cp = ib_buf, into NMOS diode W=2 L=1 (0.785 V) | 10.0663 -> 10.0663 uA | bias_dc.sp |
| core current (two branches) | 20.04 -> 20.04 uA | bias_dc.sp |
| power, three outputs loaded (the outputs' 30 uA included) | 90.44 -> 90.44 uW (72 uW with ib_buf open, not re-run) | bias_dc.sp |
| output current over output 0.4..1.2 V | 1.80 % -> 1.80 % (about 4.4 MOhm) | bias_dc.sp |
| output current over vdd +-5 % | 1.98 % -> 1.98 % | bias_dc.sp |
| start-up device (MS1) current once running | 1.2 pA -> 1.2 pA | bias_dc.sp, bias_start.sp |
| filter-node switches off once running (MSB + MSW2), short (MSS), replica (MR) | 8e-20 A, 7e-19 A, 0.3 nA | bias_dc.sp |
| timer nodes tmr, tmra once running | 1.8 V, 1.8 V | bias_dc.sp |
| ib_buf left open: extra supply current | none (-54 pA) | bias_dc.sp |
| en low: supply current, ib_ring | 45 -> 88 pA, 11 -> 11 pA | bias_dc.sp |
| en input capacitance | 2.0 fF -> 2.0 fF | bias_dc.sp |
| 50 ns supply ramp, en with vdd (the loop deck's power-up): ib_ring and ib_cp to within 1 % | 1.55 -> 0.36 us after the ramp | bias_start.sp |
| 1 ns supply ramp (en with vdd): to within 1 % | 1.56 -> 0.39 us after the ramp | bias_start.sp |
| en rising on a steady supply: to within 1 % | 1.56 -> 0.37 us | bias_start.sp |
| replica released (tmr at 0.9 V), 50 ns / 1 ns / en | 0.36 / 0.37 / 0.37 us | bias_start.sp |
| 1 ms supply ramp (en with vdd) | within 1 % 49 us before the ramp ends (at vdd = 1.71 V), unchanged | bias_start.sp |
| ib_ring current noise (short-circuit, into its diode), 100 kHz / 1 MHz / 10 MHz | 8.75 / 3.04 / 0.97 -> 8.74 / 2.99 / 0.97 pA/rtHz | bias_noise.sp |
| same, relative to 10 uA at 1 MHz | 3.02e-7 -> 2.97e-7 /rtHz | bias_noise.sp |

ib_cp equals ib_ring in every settling case (the deck prints both). The 1 MHz noise is 1.6 % lower
than before: the sequencer adds some tens of fF of junction and dummy-gate capacitance on vbpf (MSB,
MSW2, MDM), which moves the filter pole down by about as much; the 100 kHz and 10 MHz figures are
unchanged. The pole was not measured directly.

Noise by source (the same deck with `noise ... lin 1 f f 1`, run by hand, before the fast-settling
change, not re-run): at 100 kHz MN1's flicker dominates (6.8 of 8.7 pA/rtHz); at 1 MHz the core (MN1
1.75, MP2 1.45, MN2 1.05, MP1 1.0, R1 0.97) and the output device MO1 (0.95) share it; at 10 MHz the
output device's own thermal noise is all (0.95 of 0.97). Without Rf the 1 MHz figure was 5.6 pA/rtHz.

## Quick look at the corners (bias_dc.sp, bias_start.sp, bias_noise.sp; all re-run)

| corner | ib_ring | power | 0.4..1.2 V | vdd +-5 % | en low supply | start-up current after |
|---|---|---|---|---|---|---|
| tt | 10.07 uA | 90.4 uW | 1.8 % | 2.0 % | 88 pA (was 45 pA) | 1.2 pA |
| ss_hot | 11.72 uA | 100.1 uW | 2.2 % | 2.7 % | 2.7 nA (was 1.8 nA) | 0.14 nA |
| ff_cold | 9.27 uA | 87.4 uW | 1.9 % | 2.1 % | 46 pA (was 18 pA) | 9 pA |
| sf_cold | 7.12 uA | 60.9 uW | 2.5 % | 2.4 % | 39 pA (was 16 pA) | 0 |
| fs_hot | 14.32 uA | 123.1 uW (was 122.5) | 2.8 % | 4.9 % | 139 nA (was 110 nA) | 1.0 nA |

Settling to within 1 % of final (ib_ring and ib_cp, the later of the two), from the end of the ramp or
the en edge, before -> now, and when the replica is released (bias_start.sp):

| corner | 50 ns ramp | 1 ns ramp | en on steady supply | release (50 ns / 1 ns / en) | 1 ms ramp |
|---|---|---|---|---|---|
| tt | 1.55 -> 0.36 us | 1.56 -> 0.39 us | 1.56 -> 0.37 us | 0.36 / 0.37 / 0.37 us | 49 us before the end |
| ss_hot | 1.77 -> 0.40 us | 1.77 -> 0.40 us | 1.78 -> 0.42 us | 0.40 / 0.41 / 0.43 us | 34 us before the end |
| ff_cold | 1.33 -> 0.38 us | 1.34 -> 0.38 us | 1.34 -> 0.34 us | 0.31 / 0.32 / 0.31 us | 47 us before the end |
| sf_cold | 2.58 -> 0.46 us | 2.59 -> 0.46 us | 2.59 -> 0.48 us | 0.56 / 0.56 / 0.57 us | 41 us before the end |
| fs_hot | 1.60 -> 0.29 us | 1.61 -> 0.31 us | 1.61 -> 0.31 us | 0.28 / 0.29 / 0.30 us | 19 us before the end |

Steady-state currents moved by at most 0.006 % (ss_hot); vbpf - vbp is unchanged (2.28 mV at fs_hot,
MPE2's leakage through Rf, as before). It starts at all five corners from the 50 ns, 1 ns and 1 ms
ramps and from en. The ramp check covers 50 ns, 1 ns and 1 ms, not the ramps in between.

## Weak, and why

- Bias noise and the ring. The output's own thermal noise (about 1 pA/rtHz, 1e-7 of 10 uA per
  rtHz) is a floor that no filter in bias_gen removes. A rough estimate, not a run: if the ring's
  frequency moves one-for-one with ib_ring (K = df/f / di/i = 1), 1e-7/rtHz at 800 MHz gives about
  -85 dBc/Hz at 1 MHz offset, above the ring's whole -94 dBc/Hz budget, and bias noise above the
  2.5 MHz loop bandwidth is not suppressed by the loop. So ring_bias should low-pass what it
  mirrors from ib_in (an RC on its mirror gate), or make the ring's sensitivity to ib_in small.
  A lower Rf pole here helps only the core part (below about 2 MHz).
- The current follows 1/mu: 7.1 uA at sf_cold to 14.3 uA at fs_hot (x2). Receiving blocks must
  take that range.
- No cascode: 4.9 % over vdd +-5 % at fs_hot, 2.8 % over 0.4..1.2 V.
- en-low leakage at hot: the lvt outputs leak 36 nA each into their loads at fs_hot; 139 nA in all
  (110 nA before the sequencer; the rest is the replica's lvt devices).
- Settling margin: the worst case is en on a steady supply at sf_cold, 0.48 us against 0.5 us. At
  sf_cold the replica is released at 0.56 us, after the currents are within 1 %; the release step
  there stays inside 1 %, but a loop that starts at 0.5 us sees it. Around the release the error
  moves by up to about 2 % for a few tens of ns (the last part of the tmr ramp before MFB snaps,
  and MSW2's charge that MDM does not fully cancel) and leaves up to 0.8 % (sf_cold; 0.6 % at
  ss_hot) that then decays with Rf's tau. These come from waveforms of the same 1 ns ramp in an
  exploratory deck (build/run/bias_fast, not committed); bias_start.sp does not print them, but its 1 %
  figures include all of it, as they take the last crossing.
- The replica is exact only in simulation: in silicon MR/MP2 and MNR/MN2 mismatch (about 1 % sigma
  of current at these areas, an estimate) leaves a step at release that then decays with Rf's tau
  (0.26 us). Process corners do not show it.
- Power-up state: the timers start from 0 because en low or a cold start discharges them. A supply
  dip too short to discharge CB (with en tied to vdd) would skip the fast start; the core still
  starts through MS1 at the old pace.
- fs_hot: MPE2 (regular Vt, L=0.15) leaks 12 nA into vbpf, 2.3 mV through Rf, so ib_* read 1.2 %
  low at fs_hot (before and now). Not changed here: a longer MPE2 would move the fs_hot currents by
  more than the 1 % this change was allowed.

## Do not change without re-running

R1 (current: bias_dc.sp at five corners), Rf (settling against noise: bias_start.sp and
bias_noise.sp), MS1 and MS3 (start-up: bias_start.sp at five corners, and the start-up current
after start in bias_dc.sp), the mirror's Vt kind or L (headroom at ss_hot and leakage at fs_hot:
bias_dc.sp at five corners). The sequencer: CA, CB, MTA, MTB (release times and settling:
bias_start.sp at five corners, all cases), MSW2 and MDM together (the release step), MSS, MSE and MSB
(short and en-low leakage: bias_start.sp and bias_dc.sp), MR/MNR/RR only together with MP2/MN2/R1
(the replica must stay a copy of that branch, same sizes, same model bin).

Bench note: bias_start.sp uses gear, not trap. Trap rang by +-0.3 % on the capacitive part of the
ammeter currents at each time-step change, which upsets a 1 % settling figure. There is no oscillator in
that deck.
