# vctrl_set: the search's vctrl driver

Ports `vdd vss en sel2 sel1 sel0 vctrl` (cells/vctrl_set.sch). With en high it forces vctrl to the level sel
picks; with en low vctrl is left open and the block draws no static current. Self-biased (no bias input). 33
MOSFETs, 10 resistors, 2 MIM capacitors.

In the loop it holds vctrl while the logic counts: the band search at mid, the in-band decision at the guard
levels (0.1 V inside the pump's range, DR-12), the gain counts; it is off whenever the loop runs, so its power
counts only during calibration. The levels are fractions of vdd: the logic reads K_vco x vdd/1.8 over its nominal
0.6 V while the pump gives I_cp R2 = code k vdd (DR-2), so the two vdd factors cancel in I_cp R2 K_vco.

| sel | 0 (guard) | 1 (gain) | 2 (mid) | 3 (gain) | 4 (guard); 5..7 as 4 |
|---|---|---|---|---|---|
| fraction of vdd | 18/72 | 22/72 | 34/72 | 46/72 | 50/72 |
| at 1.8 V (1.71 / 1.89 V) | 0.450 (0.4275 / 0.4725) | 0.550 (0.5225 / 0.5775) | 0.850 (0.8075 / 0.8925) | 1.150 (1.0925 / 1.2075) | 1.250 (1.1875 / 1.3125) V |

An NMOS tree picks a ladder tap (vref); a two-stage amplifier holds vctrl/2 at vref. History:
docs/failures/vctrl_set-*.md.

## Sizes and their reasons (as beside each device in the schematic)

| device | size | reason |
|---|---|---|
| RL5..RL0 | high-po W=0.69, L = 122.6 / 4.2 / 14.8 / 14.8 / 4.2 / 22.75 | 47/2/6/6/2/9 units of 1.25 kOhm: 90 kOhm, 20 uA; lengths trimmed at tt so the taps sit at 25..9/72 vdd |
| MPL | pfet W=20 L=0.35 | ladder switch; its 0.5 kOhm counted in the top segment; L=0.35 cuts its hot leakage |
| MA*, MB*, MC* | 8 x nfet W=0.42 L=0.15 | pass tree: every tap is under 0.7 V; no DC current; sel2 takes the top tap |
| MPI0..3 / MNI0..3 | 0.84 / 0.42, L=0.15 | enb, s0b, s1b, s2b |
| RB | xhigh-po W=0.69 L=15 | about 50 kOhm: (vdd - Vgs(MNB)) / RB = 18 uA self-bias |
| MNB, MNM | nfet W=2 L=1 | bias diode (Vgs about 0.86 V) and its copy into MPB |
| MPB, MPT | pfet W=4 L=0.5 | PMOS bias diode; the tail, 1 x = 18 uA; regular Vt so the output copy leaks little when off |
| MPA, MPR | pfet lvt W=16 L=2 | input pair at 8 uA each: inputs of 0.21..0.66 V leave the tail saturated at 1.71 V; W/L = 8, L=2 for gain (62 dB) and offset |
| MN3, MN4 | nfet lvt W=16 L=1 | mirror load, wide and lvt: da 0.48 V at fs_hot (0.58 at W=4), so the pair holds the 0.45 V level against 150 uA; MNO's unit |
| MOP | pfet W=4 L=0.5 m=13 | class-A source, 13 x MPB, 210 uA at 1.25 V: 150 uA into R2 besides the divider's 12 uA |
| MNO | nfet lvt W=16 L=1 m=26 | output sink, 26 x MN3: no systematic offset |
| MPS, MNS | pfet / nfet W=10 L=0.15 nf=2 | series en switches, about 40 mV at 210 uA; only their small shared drains touch vctrl |
| CC, CCP; RZ | MIM 16 x 16 um (about 0.5 pF each); high-po W=0.69 L=3 (about 1.9 kOhm) | Miller capacitor in two halves, to MNO's and MOP's drains behind MNS, MPS: off vctrl with en low, one half couples at every level; RZ above 1/gm(MNO): the zero in the left half-plane |
| RD1, RD2; MND | high-po W=0.35 L=60 (about 56 kOhm each); nfet W=10 L=0.15 | vfb = vctrl / 2, 11 uA at 1.25 V; divider switch about 1 mV |
| MPBS, MPBU, MNP | pfet W=1; pfet W=0.42; nfet W=0.42 | en: bias switch; vbp to vdd; o1 to vss |

## Measured (the present cell)

tt: `benches/blocks/corners.sh vset_tt.sp tt` and `corners.sh vset_off.sp tt` (build/run/vset_tt/, vset_off/,
2026-12-22; the same figures as the runs of 2026-12-21). The five corners: vset_tt.sp and vset_off.sp in
build/run/vsetcp/vset_tt_CORNER/ and vset_off_CORNER/, and `VSET_RUN=build/run/vsetcp/loop_final
benches/blocks/vset_loop.sh CORNER` (2026-12-21). The loop's filter is ideal parts: C1 1.163 pF, R2 9.552 kOhm
with C2 37.71 pF. Leakage sign: + means the block pulls vctrl down.

| figure | tt | five corners |
|---|---|---|
| level error, sel 0..4 | -0.13 / +0.02 / -0.12 / -0.16 / +0.02 mV (sel 5..7 1.25002 V) | -3.2 (ss_hot) .. +3.0 mV (ff_cold) |
| vctrl within 5 mV after 0.45 -> 1.25 V / 1.25 -> 0.45 V | 0.139 / 0.064 us | up to 0.21 / 0.09 us (ss_hot) |
| vctrl within 5 mV of 0.45 V after en rises (filter at 0 V) | 0.128 us | |
| C2 within 5 mV after the 0.8 V steps; its error 1.8 us after | 1.84 / 1.83 us; -5.5 / +5.5 mV | |
| overshoot / undershoot on the steps | 20.9 / 2.2 mV | overshoot up to 77.0 mV (sf_cold) |
| vctrl shift with 150 uA drawn / pushed in, sel 0..4 | -3.3 .. -3.7 / +1.7 mV | worst -9.3 mV (fs_hot, sel 0) |
| power while on, sel 0..4 | 529 .. 515 uW | 401 (ss_hot) .. 697 uW (ff_cold) |
| input capacitance en / sel2 / sel1 / sel0 | 22 / 1.8 / 1.8 / 2.5 fF | |
| loop gain, unity-gain frequency, phase margin (sel 0 / 1 / 5; vset_loop.sh, 2026-12-21 only) | 61.7 / 62.3 / 65.0 dB, 8.6 / 8.6 / 11.0 MHz, 83 / 82 / 76 deg | 52.6 (fs_hot) .. 67.7 dB; 66 (sf_cold) .. 83 deg |
| en low, 27 C: vctrl leakage at 0.45 / 0.85 / 1.25 V; supply | -0.5 / +3.0 / +7.2 pA; 0.66 nA | |
| en low, 125 C: vctrl leakage at 0.45 / 0.85 / 1.25 V | -0.02 / +0.25 / +0.59 nA (tt models) | at most 0.26 nA (ss_hot), 0.22 nA (fs_hot) |
| en low: capacitance on vctrl at 0.85 V (1 MHz) | 69.08 fF | 64.9 .. 73.6 fF |

C2 behind R2 needs ln(0.8 V / 5 mV) R2 C2 = 1.83 us after a full-range step, and matters only at release.

## Before changing a size

Ladder lengths and MPL: vset_tt.sp (levels). RD1, RD2, MND: vset_tt.sp. The pair, the mirror and MNO's ratio:
vset_tt.sp at five corners and vset_loop.sh (the mirror width also sets the overshoot). CC and RZ: vset_loop.sh
and vset_tt.sp. MPS, MNS and the output devices' Vt kind: vset_off.sp at tt, ss_hot, fs_hot.

## Weak

fs_hot at sel 0 (-9.3 / +6.8 mV under 150 uA; tests/test_blocks_tt.py keeps the case at 10 mV); the overshoot after
a large upward step (77 mV at sf_cold); level accuracy +-3.2 mV at the corners (a ratio error); power follows
(vdd - Vgs)/R; class A. Details: docs/failures/vctrl_set-fs-hot-low-level-drive.md.
