# vctrl_set: the search's vctrl driver

Ports `vdd vss en sel2 sel1 sel0 vctrl` (cells/vctrl_set.sch). With en high it forces vctrl to a
level chosen by sel. With en low, vctrl is left open and the block draws no static current. It is
self-biased (it has no bias input). It is off whenever the loop runs free, so its power counts only
during the search. First cut, tt; corners had a quick look only.

## Levels

| sel | level | at vdd = 1.8 V | 1.71 V | 1.89 V |
|---|---|---|---|---|
| 0 | 14/72 vdd | 0.350 V | 0.3325 V | 0.3675 V |
| 1 | 22/72 vdd | 0.550 V | 0.5225 V | 0.5775 V |
| 2 | 34/72 vdd | 0.850 V | 0.8075 V | 0.8925 V |
| 3 | 46/72 vdd | 1.150 V | 1.0925 V | 1.2075 V |
| 4 | 54/72 vdd | 1.350 V | 1.2825 V | 1.4175 V |
| 5, 6, 7 | as sel 4 | 1.350 V | | |

The levels are fractions of vdd and move with it, 5 % for 5 %. That suits the trim: the logic takes
K_vco as the count difference over a nominal 0.6 V, so it reads K_vco x vdd/1.8, while the pump
gives I_cp R2 = code k vdd (DR-2). The two vdd factors cancel in I_cp R2 K_vco. With sel2 high the
top tap is chosen whatever sel1 and sel0 are, so sel 5..7 force 1.35 V, as sel 4 does.

## What is inside

- A ladder of six high-po poly resistors (W=0.69; 45/4/6/6/4/7 units of 1.25 kOhm, 90 kOhm in all,
  20 uA) from vdd to vss, through a PMOS switch (MPL, W=20 L=0.35), gives taps at 27, 23, 17, 11
  and 7 /72 of vdd. The lengths were trimmed at tt, switch included.
- A tree of NMOS pass gates (8 of W=0.42 L=0.15; every tap is under 0.7 V) and three minimum
  inverters pick the tap (vref).
- A two-stage amplifier holds vfb = vref, where vfb = vctrl/2 from two equal high-po resistors (RD1 and
  RD2, 56 kOhm each, 12 uA at 1.35 V). Halving vctrl brings the input range to 0.17..0.68 V, which an
  lvt PMOS pair (W=16 L=2) takes with its tail saturated at 1.71 V. No single pair covers
  0.35..1.35 V. The mirror load (lvt NMOS W=4 L=1) and the output sink MNO (26 x the same unit)
  share one current density, so the stage has no systematic offset. The output is class A: MOP
  (13 x the bias PMOS, 210 uA at 1.35 V) sources and MNO sinks. The Miller capacitor is 1 pF MIM
  with 1.9 kOhm in series, split in two 0.5 pF halves: one to MNO's drain and one to MOP's drain, each
  behind its series en switch, so that with en low vctrl does not carry it (it was on vctrl at first and
  added 1 pF to the loop filter's 1.3 pF C1; docs/failures/vctrl_set-miller-cap-on-vctrl.md). The two
  switches act as a transmission gate, so one half couples well at every level. vset_loop.sh at tt after
  the split: unity gain 10.0 MHz, margin 84 deg at sel 1; 10.7 MHz, 81 deg at sel 5; vset_tt.sp: overshoot
  on the 1 V step 11.5 mV (it was 2.2 mV), vctrl within 5 mV in 0.134 us.
- Self-bias: an xhigh-po resistor (about 50 kOhm) feeds an NMOS diode, and that current goes to the PMOS
  diode (18 uA). The tail is 1 x that current and MOP is 13 x.
- Off state: en low cuts the ladder, the bias resistor and the divider (each has a switch), pulls
  vbp to vdd and o1 to vss, and opens the series switches MPS and MNS. Those switches sit between the
  output devices and vctrl, so only their small shared drains (nf=2) touch vctrl.
- 33 MOSFETs, 10 resistors and 2 MIM capacitors. They cost simulation time in the loop deck even when off.

## Measured at tt (1.8 V, 27 C)

Decks in benches/blocks/. Run them with `benches/blocks/corners.sh DECK [CORNERS]` (run folder
build/run/DECK/; it fails on any ngspice error, failed measure or empty value). The loop gain comes
from `benches/blocks/vset_loop.sh [CORNER]`. The filter is built of ideal parts: C1 1.28 pF, and
R2 9.1 kOhm in series with C2 39.8 pF.

| figure | value | deck |
|---|---|---|
| level error, sel 0..4 | +0.07 / +0.05 / -0.07 / -0.11 / -0.07 mV | vset_tt.sp |
| sel 5..7 | 1.34993 V, as sel 4 | vset_tt.sp |
| vctrl within 5 mV after 0.35 -> 1.35 V / 1.35 -> 0.35 V | 0.135 us / 0.134 us | vset_tt.sp |
| vctrl within 5 mV of 0.35 V after en rises (filter at 0 V) | 0.117 us | vset_tt.sp |
| C2 (the node behind R2) within 5 mV after the 1 V steps | 1.96 us both ways | vset_tt.sp |
| C2 error 1.8 us after the 1 V steps | -7.7 mV / +7.7 mV | vset_tt.sp |
| overshoot / undershoot on the 1 V steps | 2.2 mV / 0.6 mV | vset_tt.sp |
| vctrl shift with 150 uA drawn (block sources), sel 0..4 | -3.9 .. -3.6 mV | vset_tt.sp |
| vctrl shift with 150 uA pushed in (block sinks), sel 0..4 | +2.6 .. +2.1 mV | vset_tt.sp |
| power while on, sel 0..4 | 530 .. 509 uW (294 .. 283 uA) | vset_tt.sp |
| input capacitance en / sel2 / sel1 / sel0 | 22 / 1.8 / 1.8 / 2.5 fF | vset_tt.sp |
| loop gain, unity-gain frequency, phase margin (sel 1, sel 5) | 62 / 61 dB, 6.2 / 5.8 MHz, 88 / 87 deg | vset_loop.sh |
| en low, 27 C: vctrl leakage at 0.35 / 0.85 / 1.35 V | -1.4 / +2.8 / +7.7 pA | vset_off.sp |
| en low, 27 C: supply current | 0.66 nA | vset_off.sp |
| en low, tt models at 125 C: vctrl leakage at 0.35 / 0.85 / 1.35 V | -0.09 / +0.22 / +0.61 nA | vset_off.sp |
| en low, tt models at 125 C: supply current (leakage of the off switches) | 62 nA | vset_off.sp |

Leakage sign: + means the block pulls vctrl down. vset_off.sp at ss_hot and fs_hot, 125 C: at most
0.29 nA and 0.25 nA.

About "5 mV within 1.8 us": vctrl, the node the ring sees, is within 5 mV in 0.14 us. C2 cannot
follow that fast when vctrl is forced. From a 1 V step it needs ln(1 V / 5 mV) R2 C2 = 1.92 us, and
it takes 1.96 us here. A gain window that should also find C2 settled therefore opens 2.0 us after a
full-range level change. While vctrl_set drives, C2's residual does not reach the ring. It matters
only at release, when C1 and C2 share charge.

## Quick look at the corners (vset_tt.sp, vset_loop.sh)

| corner | level errors sel 0..4 | vctrl settle up / down | drive +-150 uA (worst) | power on | loop gain / PM |
|---|---|---|---|---|---|
| ss_hot | -0.4 .. -3.1 mV | 0.20 / 0.20 us | -7.5 mV | 395..413 uW | 58..61 dB / 87 deg |
| ff_cold | +0.6 .. +2.8 mV | 0.09 / 0.09 us | -2.6 mV | 670..698 uW | 61..62 dB / 86 deg |
| sf_cold | +0.1 .. +0.8 mV | 0.14 / 0.13 us | -4.5 mV | 424..440 uW | |
| fs_hot | +0.9 .. -3.0 mV | 0.17 / 0.83 us | -56 mV at sel 0 | 445..468 uW | 46..56 dB / 86 deg |

## Weak, and why

- fs_hot at the lowest level: the input pair's vfb-side device enters triode. The condition is
  da <= vfb + |Vt(lvt PMOS)|, and at fs_hot the lvt NMOS mirror holds da at 0.58 V, with the pair at Vsd 0.18 V against a Vdsat of 0.26 V. The loop gain
  falls to 46 dB, the 150 uA DC drive moves vctrl by 56 mV at sel 0 (21 mV at sel 1), and the
  downward settling takes 0.83 us. docs/failures/vctrl_set-fs-hot-low-level-drive.md gives the
  options.
- Level accuracy at corners is +-3 mV, mostly a ratio error. The resistor heads and bodies move
  differently with temperature and corner.
- The self-bias follows (vdd - Vgs)/R: power while on spans 395..698 uW over the corners. The
  source current at 1.35 V keeps above 150 uA at ss_hot (7.5 mV droop at 150 uA). That figure is
  a DC load test, not a margin search.
- Class A: 0.51 mW at tt while on. The search is short, and this power is spent only then.

## Do not change without re-running

The ladder lengths and MPL (level errors: vset_tt.sp), RD1, RD2 and MND (the divider ratio:
vset_tt.sp), the pair, the mirror and MNO's ratio (offset, and fs_hot headroom: vset_tt.sp at five
corners, vset_loop.sh), CC and RZ (vset_loop.sh, and the overshoot in vset_tt.sp), and MPS, MNS and
the Vt kind of the output devices (leakage: vset_off.sp at tt, ss_hot, fs_hot).
