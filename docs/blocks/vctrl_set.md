# vctrl_set: the search's vctrl driver

Ports `vdd vss en sel2 sel1 sel0 vctrl` (cells/vctrl_set.sch). With en high it forces vctrl to a
level chosen by sel. With en low, vctrl is left open and the block draws no static current. It is
self-biased (it has no bias input). It is off whenever the loop runs free, so its power counts only
during the search. Levels, drive and leakage were run at all five corners after the move to the guard
levels.

## Levels

| sel | level | at vdd = 1.8 V | 1.71 V | 1.89 V |
|---|---|---|---|---|
| 0 | 18/72 vdd (guard) | 0.450 V | 0.4275 V | 0.4725 V |
| 1 | 22/72 vdd (gain) | 0.550 V | 0.5225 V | 0.5775 V |
| 2 | 34/72 vdd (mid) | 0.850 V | 0.8075 V | 0.8925 V |
| 3 | 46/72 vdd (gain) | 1.150 V | 1.0925 V | 1.2075 V |
| 4 | 50/72 vdd (guard) | 1.250 V | 1.1875 V | 1.3125 V |
| 5, 6, 7 | as sel 4 | 1.250 V | | |

The guard levels (sel 0 and 4) replaced the compliance ends 0.35 and 1.35 V (DR-12): the in-band
decision takes its counts there, 0.1 V inside the pump's range. The levels are fractions of vdd and
move with it, 5 % for 5 %. That suits the trim: the logic takes K_vco as the count difference over a
nominal 0.6 V, so it reads K_vco x vdd/1.8, while the pump gives I_cp R2 = code k vdd (DR-2). The two
vdd factors cancel in I_cp R2 K_vco. With sel2 high the top tap is chosen whatever sel1 and sel0 are,
so sel 5..7 force 1.25 V, as sel 4 does.

## What is inside

- A ladder of six high-po poly resistors (W=0.69; 47/2/6/6/2/9 units of 1.25 kOhm, 90 kOhm in all,
  20 uA) from vdd to vss, through a PMOS switch (MPL, W=20 L=0.35), gives taps at 25, 23, 17, 11
  and 9 /72 of vdd. A unit is 2.65 um of length and the heads count 1.1 um; the first lengths from
  that rule met every level within 0.16 mV at tt, so no trim was needed.
- A tree of NMOS pass gates (8 of W=0.42 L=0.15; every tap is under 0.7 V) and three minimum
  inverters pick the tap (vref).
- A two-stage amplifier holds vfb = vref, where vfb = vctrl/2 from two equal high-po resistors (RD1 and
  RD2, 56 kOhm each, 11 uA at 1.25 V). Halving vctrl brings the input range to 0.21..0.66 V, which an
  lvt PMOS pair (W=16 L=2) takes with its tail saturated at 1.71 V. The mirror load (lvt NMOS W=16
  L=1) and the output sink MNO (26 x the same unit) share one current density, so the stage has no
  systematic offset. The mirror is wide so that its diode (da) sits low: 0.48 V at fs_hot (0.58 V at
  W=4), which keeps the vfb-side input device out of triode at the 0.45 V level
  (docs/failures/vctrl_set-fs-hot-low-level-drive.md). The output is class A: MOP (13 x the bias
  PMOS, 210 uA) sources and MNO sinks. The Miller capacitor is 1 pF MIM
  with 1.9 kOhm in series, split in two 0.5 pF halves: one to MNO's drain and one to MOP's drain, each
  behind its series en switch, so that with en low vctrl does not carry it (it was on vctrl at first and
  added 1 pF to the loop filter's 1.3 pF C1; docs/failures/vctrl_set-miller-cap-on-vctrl.md). The two
  switches act as a transmission gate, so one half couples well at every level (loop figures below).
- Self-bias: an xhigh-po resistor (about 50 kOhm) feeds an NMOS diode, and that current goes to the PMOS
  diode (18 uA). The tail is 1 x that current and MOP is 13 x.
- Off state: en low cuts the ladder, the bias resistor and the divider (each has a switch), pulls
  vbp to vdd and o1 to vss, and opens the series switches MPS and MNS. Those switches sit between the
  output devices and vctrl, so only their small shared drains (nf=2) touch vctrl.
- 33 MOSFETs, 10 resistors and 2 MIM capacitors. They cost simulation time in the loop deck even when off.

## Measured at tt (1.8 V, 27 C)

Decks in benches/blocks/. vset_tt.sp and vset_off.sp run at any corner with their two includes
pointed at build/kit/CORNER.spice and build/netlist/ (`benches/blocks/corners.sh DECK [CORNERS]` does
that in build/run/DECK/). The loop gain comes from `benches/blocks/vset_loop.sh [CORNER]` (VSET_RUN
and VSET_NETLIST name another run folder or netlist). The filter is built of ideal parts at the
nominal values: C1 1.163 pF, and R2 9.552 kOhm in series with C2 37.71 pF. Runs of 2026-12-21 on the
cell as it stands: vset_tt.sp and vset_off.sp in build/run/vsetcp/vset_tt_CORNER/ and
vset_off_CORNER/, vset_loop.sh with VSET_RUN=build/run/vsetcp/loop_final.

| figure | value | deck |
|---|---|---|
| level error, sel 0..4 | -0.13 / +0.02 / -0.12 / -0.16 / +0.02 mV | vset_tt.sp |
| sel 5..7 | 1.25002 V, as sel 4 | vset_tt.sp |
| vctrl within 5 mV after 0.45 -> 1.25 V / 1.25 -> 0.45 V | 0.139 us / 0.064 us | vset_tt.sp |
| vctrl within 5 mV of 0.45 V after en rises (filter at 0 V) | 0.128 us | vset_tt.sp |
| C2 (the node behind R2) within 5 mV after the 0.8 V steps | 1.84 / 1.83 us | vset_tt.sp |
| C2 error 1.8 us after the steps | -5.5 mV / +5.5 mV | vset_tt.sp |
| overshoot / undershoot on the steps | 20.9 mV / 2.2 mV | vset_tt.sp |
| vctrl shift with 150 uA drawn (block sources), sel 0..4 | -3.3 .. -3.7 mV | vset_tt.sp |
| vctrl shift with 150 uA pushed in (block sinks), sel 0..4 | +1.7 mV | vset_tt.sp |
| power while on, sel 0..4 | 529 .. 515 uW | vset_tt.sp |
| input capacitance en / sel2 / sel1 / sel0 | 22 / 1.8 / 1.8 / 2.5 fF | vset_tt.sp |
| loop gain, unity-gain frequency, phase margin (sel 0 / sel 1 / sel 5) | 61.7 / 62.3 / 65.0 dB, 8.6 / 8.6 / 11.0 MHz, 83 / 82 / 76 deg | vset_loop.sh |
| en low, 27 C: vctrl leakage at 0.45 / 0.85 / 1.25 V | -0.5 / +3.0 / +7.2 pA | vset_off.sp |
| en low, 27 C: supply current | 0.66 nA | vset_off.sp |
| en low, tt models at 125 C: vctrl leakage at 0.45 / 0.85 / 1.25 V | -0.02 / +0.25 / +0.59 nA | vset_off.sp |
| en low: capacitance on vctrl at 0.85 V (1 MHz) | 69.08 fF (69.08 fF before the mirror change, build/run/vsetcp/vset_off_tt_before/) | vset_off.sp |

Leakage sign: + means the block pulls vctrl down. vset_off.sp at ss_hot and fs_hot, 125 C: at most
0.26 nA and 0.22 nA. Against the W=4 mirror (the same deck and levels on the earlier netlist,
build/run/vsetcp/vset_off5/old_CORNER/ beside new_CORNER/): 0.23 and 0.23 nA, so the high level's leak
at ss_hot grew by 0.02 nA (the wider MNO lets the node between it and MNS sit lower); with tt models at
125 C, 0.59 against 0.52 nA. The capacitance on vctrl with en low is unchanged at all five corners
(64.9..73.6 fF, within 0.01 fF of the earlier netlist). A longer MNS (L=0.2) cut the high-level leak
but raised the low-level one at fs_hot to 0.27 nA; not taken.

About "5 mV within 1.8 us": vctrl, the node the ring sees, is within 5 mV in 0.14 us. C2 cannot
follow that fast when vctrl is forced. From a 0.8 V step it needs ln(0.8 V / 5 mV) R2 C2 = 1.83 us,
and it takes 1.83 us here. A gain window that should also find C2 settled therefore opens 1.9 us
after a full-range level change. While vctrl_set drives, C2's residual does not reach the ring. It
matters only at release, when C1 and C2 share charge.

## The corners (vset_tt.sp, vset_loop.sh)

| corner | level errors sel 0..4 | vctrl settle up / down | 150 uA: worst shift (sel) | overshoot up | power on | loop gain / PM (sel 0, 1, 5) |
|---|---|---|---|---|---|---|
| tt | -0.16 .. +0.02 mV | 0.14 / 0.06 us | -3.7 mV (4) | 20.9 mV | 515..529 uW | 61.7..65.0 dB / 76..83 deg |
| ss_hot | -0.5 .. -3.2 mV | 0.21 / 0.09 us | -7.2 mV (4) | 9.5 mV | 401..412 uW | 61.1..63.3 dB / 78..83 deg |
| ff_cold | +0.2 .. +3.0 mV | 0.18 / 0.04 us | -2.4 mV (4) | 39.0 mV | 678..697 uW | 61.5..65.1 dB / 74..82 deg |
| sf_cold | -0.2 .. +0.8 mV | 0.16 / 0.06 us | -4.3 mV (4) | 77.0 mV | 430..439 uW | 61.8..67.7 dB / 66..83 deg |
| fs_hot | -0.5 .. -3.0 mV | 0.15 / 0.09 us | -9.3 mV (0) | 8.0 mV | 451..467 uW | 52.6..61.8 dB / 77..82 deg |

Before the mirror change (W=4), fs_hot moved 31 / 35 mV at sel 0 and 18 / 21 mV at sel 1 under
150 uA (source / sink), with a 40 dB loop gain at sel 0.

## Weak, and why

- fs_hot at the lowest level is still the tightest: 150 uA moves vctrl by -9.3 / +6.8 mV at sel 0
  (the input pair's vfb-side device near triode). tests/test_blocks_tt.py keeps that case
  (10 mV limit).
- The wide mirror slows MNO's turn-on after a large upward step: the 0.45 -> 1.25 V step overshoots
  by up to 77 mV (sf_cold; 67 mV with the W=4 mirror) and settles within 5 mV in 0.14..0.21 us.
- Level accuracy at corners is +-3.2 mV, mostly a ratio error. The resistor heads and bodies move
  differently with temperature and corner.
- The self-bias follows (vdd - Vgs)/R: power while on spans 401..697 uW over the corners.
- Class A: 0.52 mW at tt while on. The search is short, and this power is spent only then.

## Do not change without re-running

The ladder lengths and MPL (level errors: vset_tt.sp), RD1, RD2 and MND (the divider ratio:
vset_tt.sp), the pair, the mirror and MNO's ratio (offset, and fs_hot headroom: vset_tt.sp at five
corners, vset_loop.sh; the mirror width also sets the overshoot), CC and RZ (vset_loop.sh, and the overshoot in vset_tt.sp), and MPS, MNS and
the Vt kind of the output devices (leakage: vset_off.sp at tt, ss_hot, fs_hot).
