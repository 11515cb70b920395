# Crossings: each block's shortest bench off the five sign-off corners

Run once, by hand, outside CI, on 2026-12-21, on the second cut's cells: the pump with R_twin of 15 segments (vdd/30
a code; 12 segments since), ring_bias with one tail node vtail and the ring before its third cut. None of it was run
again on the third cut. Four extra corners (benches/kit.sh, `make build/kit/CORNER.spice`):

| corner | process | vdd | temperature | res / cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | nominal |
| ff_hot_low | ff | 1.71 V | 125 C | nominal |
| ff_rc_high | ff | 1.80 V | 27 C | high / high |
| ss_rc_low | ss | 1.80 V | 27 C | low / low |

Each design deck of benches/blocks/ ran with its includes pointed at build/kit/CORNER.spice and
build/netlist/ (what corners.sh and cp_corners.sh do), one ngspice a run, on 2026-12-21, in
build/run/vsetcp/cross/DECK_CORNER/. The divider ran the deck and check of tests/test_div_band_tops.py
at the corner's kit and supply, in build/run/vsetcp/cross/div_CORNER/. The rows below are the decks'
own figures; "tt" is the same deck's figure at tt from its block note, for scale.

## bias_gen (bias_dc.sp, bias_start.sp)

| figure | tt | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|
| ib_cp (each output) | 10 uA | 7.88 uA | 12.73 uA | 7.11 uA | 15.62 uA |
| start-up: within 1 % after a 50 ns ramp / 1 ns ramp / en | 0.36 / 0.39 / 0.37 us | 0.42 / 0.41 / 0.43 us | 0.28 / 0.31 / 0.30 us | 0.47 / 0.48 / 0.46 us | 0.57 / 0.53 / 0.59 us |

It starts at every crossing. ss_rc_low is the slowest and the strongest: the beta multiplier's
current goes as 1/R^2 with the low sheet resistance, and it settles in 0.59 us, past the 0.48 us of the
five corners. The loop's release wait (1 us) still covers it with the pump's 0.37 us only just:
reported, not changed (not this block's note).

## cp (cp_tt.sp: current and mismatch; cp_standby.sp: standby leakage)

| figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| I_cp R2 at code 15 (R2 from lpf, same deck) | 853.4 mV | 858.1 mV | 899.7 mV | 898.8 mV |
| I_up at code 15, 0.85 V | 91.7 uA | 84.4 uA | 82.0 uA | 110.2 uA |
| mismatch over 0.35..1.35 V, codes 8 / 15 / 31 (target 2 %) | 1.32 / 1.31 / 1.99 % | 3.85 / 1.83 / 1.73 % | 1.06 / 0.82 / 0.53 % | 1.07 / 1.02 / 1.31 % |
| standby leakage into vctrl, worst of codes 1, 15, 31 and 0.45..1.25 V | 0.8 pA | 56 pA | 0.9 pA | 0.9 pA |

I_cp R2 holds vdd/30 a code at each crossing, the passive ones included (DR-2). ff_hot_low misses
the mismatch target at code 8 (3.85 % at 0.35 V; code 1: 42 %): the off trim switches leak into
the UP bank when fast and hot. Reported with a tried fix and its cost in
docs/failures/cp-trim-switch-hot-leakage.md; the cell is unchanged.

## vctrl_set (vset_tt.sp: levels and drive; vset_loop.sh: loop gain)

| figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| level errors, sel 0..4 | -0.22 .. +0.92 mV | -0.47 .. -3.02 mV | +0.19 .. +0.35 mV | -0.56 .. -0.07 mV |
| worst shift under 150 uA either way | -4.8 mV | -5.4 mV | -4.4 mV | -3.1 mV |
| vctrl within 5 mV after the 0.8 V steps, up / down | 0.19 / 0.05 us | 0.12 / 0.09 us | 0.23 / 0.09 us | 0.06 / 0.04 us |
| overshoot on the upward step | 85.8 mV | 5.3 mV | 7.8 mV | 58.8 mV |
| loop gain / phase margin, sel 0, 1, 5 | 61.9..67.8 dB / 67..82 deg | 58.2..61.3 dB / 79..83 deg | 61.1..64.5 dB / 81..85 deg | 62.0..64.6 dB / 70..80 deg |

It holds its levels and drive at every crossing. VSET_RUN=build/run/vsetcp/loop_final
benches/blocks/vset_loop.sh CORNER gave the loop figures.

## pfd (pfd_tt.sp: no dead zone, reset pulse)

| figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| up minus dn width at dt = -10 / 0 / +10 ps | -12.1 / -1.7 / +8.6 ps | -12.3 / -1.6 / +9.1 ps | -11.7 / -1.1 / +9.5 ps | -12.2 / -1.7 / +8.6 ps |
| minimum width (the reset pulse), up / dn | 454 / 455 ps | 303 / 305 ps | 281 / 282 ps | 418 / 420 ps |
| deck's verdict | PASS | PASS | PASS | PASS |

No dead zone at any crossing: the width difference follows dt through zero with slope about 1.05.

## div (tests/test_div_band_tops.py's deck)

At each crossing, N = 12 and N = 16, the divider counted right at every band top of
tests/cases/band_tops_tt.csv (up to 1492 MHz). Those are tt's ring tops; the ring's own tops at these
corners were not run here.

## phase_buf (phase_buf_tt.sp: duty at 800 MHz)

| figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| duty cycle, sine drive at 800 MHz | 0.415 | 0.508 | 0.493 | 0.487 |

ss_cold gives 41.5 % (tt 49.2 %). The deck drives the buffer with tt's ring swing and common mode,
so this is the buffer alone; reported for the buffer's note, not changed.

## lpf (lpf_tt.sp: values)

| figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| C1 / C2 / R2 of the cell | 0.831 pF / 37.71 pF / 9.28 kOhm | 0.831 pF / 37.71 pF / 10.21 kOhm | 0.936 pF / 42.32 pF / 10.95 kOhm | 0.732 pF / 33.34 pF / 8.14 kOhm |

The passive corners move R2 by +14.7 / -14.8 % and C2 by +12.2 / -11.6 % from nominal, so the zero
R2 C2 moves by +28.7 / -24.7 %. The pump's I_cp R2 does not move with R2 (cp above), so the bandwidth
holds; the zero's share of the phase margin moves with it. Not run through the model here.

## ring_bias and ring_core

benches/blocks/ring_sweep.py (spice/plarx_ring with bias_gen's own current, every load, vctrl forced,
divider in reset; the period of ph0 over eight cycles after 10 ns) with `--models` pointed at the
crossing's kit header (benches/kit.sh CORNER, its supply and temperature), bands 0 and 31 at 0.45 / 0.85 /
1.25 V, one ngspice a run, 2026-12-21, run folders build/run/ringbias/fin_x_CORNER. Only DR-12's band ends
ran; the drift case (band held across -40..125 C) was not run at the crossings. MHz:

| figure | tt | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|
| band 0 at 0.45 V (below 600) | 401.7 | 379.9 | 511.0 | 402.2 | 435.6 |
| band 0 at 0.85 / 1.25 V | 525.0 / 634.6 | 553.1 / 698.6 | 604.9 / 687.8 | 515.0 / 615.5 | 573.8 / 694.1 |
| band 31 at 1.25 V (above 800) | 1379.0 | 1004.3 | 1419.5 | 1391.2 | 1227.2 |
| band 31 at 0.45 / 0.85 V | 1207.6 / 1298.4 | 1020.6 / 1015.3 | 1273.6 / 1352.6 | 1191.2 / 1293.4 | 1176.5 / 1206.9 |


Both ends hold at every crossing. At ss_cold band 31 no longer rises with vctrl (1020.6, 1015.3, 1004.3
MHz): the ring saturates near 1 GHz with slow NMOS at -40 C, as it does near 1240 MHz at sf_cold; band 31
still clears 800 MHz by 25 %.
