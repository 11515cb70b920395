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
14 MOSFETs and 2 resistors.

## Sizes and their reasons (the schematic carries each beside the device)

| device | size | reason |
|---|---|---|
| MN1, MN2 | W=2 L=4, m=1 and m=4 | K=4; W/L=0.5 keeps the pair out of weak inversion so R1's drop (0.175 V) is not a few mV; L=4 for flicker and matching |
| R1 | high-po W=0.35 L=16.85 | 17.7 kOhm: 10.07 uA at tt |
| MP1, MP2, MO1..3 | lvt W=16 L=4 | Vov about 0.3 V; lvt keeps vbp near 1 V so MN2 stays saturated at 1.71 V (a regular-Vt mirror failed there: docs/failures/bias_gen-mirror-headroom-and-leakage.md); L=4 for output resistance |
| Rf | xhigh-po W=0.35 L=26 | noise pole about 600 kHz against a settling tau of 0.26 us |
| MS1 | lvt W=2 L=0.5 | start-up strong enough to start the core in about 0.4 us (docs/failures/bias_gen-slow-start-up.md) |
| MPE1, MPE2, MS3, MNE, MPI, MNI | minimum switches | en; no static current |

## Measured at tt (1.8 V, 27 C)

Decks in benches/blocks/, run by `benches/blocks/corners.sh DECK [CORNERS]` (it writes the
run folder build/run/DECK/ with a `.spiceinit` of `set ngbehavior=hsa`, which the kit needs, and
fails on any ngspice error, failed measure or empty value).

| figure | value | deck |
|---|---|---|
| ib_ring = ib_cp = ib_buf, into NMOS diode W=2 L=1 (0.785 V) | 10.07 uA | bias_dc.sp |
| core current (two branches) | 20.0 uA | bias_dc.sp |
| power, three outputs loaded (the outputs' 30 uA included) | 90.4 uW (72 uW with ib_buf open) | bias_dc.sp |
| output current over output 0.4..1.2 V | 10.14 -> 9.96 uA, 1.80 % (about 4.4 MOhm) | bias_dc.sp |
| output current over vdd +-5 % | 1.98 % | bias_dc.sp |
| start-up device current once running | 1.2 pA | bias_dc.sp, bias_start.sp |
| ib_buf left open: extra supply current | none (-15 pA) | bias_dc.sp |
| en low: supply current, ib_ring | 45 pA, 11 pA | bias_dc.sp |
| en input capacitance | 2.0 fF | bias_dc.sp |
| 1 ns supply ramp (en with vdd): to within 1 % of final | 1.56 us after the ramp | bias_start.sp |
| 1 ms supply ramp (en with vdd) | within 1 % 49 us before the ramp ends (at vdd = 1.71 V) | bias_start.sp |
| en rising on a steady supply: to within 1 % | 1.56 us | bias_start.sp |
| ib_ring current noise (short-circuit, into its diode), 100 kHz / 1 MHz / 10 MHz | 8.75 / 3.04 / 0.97 pA/rtHz | bias_noise.sp |
| same, relative to 10 uA at 1 MHz | 3.0e-7 /rtHz | bias_noise.sp |

Noise by source (the same deck with `noise ... lin 1 f f 1`, run by hand): at 100 kHz MN1's flicker
dominates (6.8 of 8.7 pA/rtHz); at 1 MHz the core (MN1 1.75, MP2 1.45, MN2 1.05, MP1 1.0, R1 0.97)
and the output device MO1 (0.95) share it; at 10 MHz the output device's own thermal noise is all
(0.95 of 0.97). Without Rf the 1 MHz figure was 5.6 pA/rtHz.

## Quick look at the corners (bias_dc.sp, bias_start.sp)

| corner | ib_ring | power | 0.4..1.2 V | vdd +-5 % | en low supply | 1 ns ramp settle | start-up current after |
|---|---|---|---|---|---|---|---|
| tt | 10.07 uA | 90 uW | 1.8 % | 2.0 % | 45 pA | 1.56 us | 1.2 pA |
| ss_hot | 11.72 uA | 100 uW | 2.2 % | 2.7 % | 1.8 nA | 1.77 us | 0.14 nA |
| ff_cold | 9.27 uA | 87 uW | 1.9 % | 2.1 % | 18 pA | 1.34 us | 9 pA |
| sf_cold | 7.12 uA | 61 uW | 2.5 % | 2.4 % | 16 pA | 2.59 us | 0 |
| fs_hot | 14.32 uA | 123 uW | 2.8 % | 4.9 % | 110 nA | 1.61 us | 1.0 nA |

It starts at all five corners from the 1 ns and the 1 ms ramp and from en. The ramp check covers
the ends, 1 ns and 1 ms, not the ramps in between.

## Weak, and why

- Bias noise and the ring. The output's own thermal noise (about 1 pA/rtHz, 1e-7 of 10 uA per
  rtHz) is a floor that no filter in bias_gen removes. A rough estimate, not a run: if the ring's
  frequency moves one-for-one with ib_ring (K = df/f / di/i = 1), 1e-7/rtHz at 800 MHz gives about
  -85 dBc/Hz at 1 MHz offset, above the ring's whole -94 dBc/Hz budget, and bias noise above the
  2.5 MHz loop bandwidth is not suppressed by the loop. So ring_bias should low-pass what it
  mirrors from ib_in (an RC on its mirror gate), or make the ring's sensitivity to ib_in small.
  A lower Rf pole here helps only the core part (below about 2 MHz) and costs settling.
- The current follows 1/mu: 7.1 uA at sf_cold to 14.3 uA at fs_hot (x2). Receiving blocks must
  take that range.
- No cascode: 4.9 % over vdd +-5 % at fs_hot, 2.8 % over 0.4..1.2 V.
- en-low leakage at hot: the lvt outputs leak 36 nA each into their loads at fs_hot (110 nA
  in all). At tt it is pA.
- Settling is set by Rf (tau 0.26 us) and is 2.6 us at sf_cold; the lock row counts from power-up.

## Do not change without re-running

R1 (current: bias_dc.sp at five corners), Rf (settling against noise: bias_start.sp and
bias_noise.sp), MS1 and MS3 (start-up: bias_start.sp at five corners, and the start-up current
after start in bias_dc.sp), the mirror's Vt kind or L (headroom at ss_hot and leakage at fs_hot:
bias_dc.sp at five corners).

Bench note: bias_start.sp uses gear, not trap. Trap rang by +-0.3 % on the capacitive part of the
ammeter currents at each time-step change, which upsets a 1 % settling figure. There is no oscillator in
that deck.
