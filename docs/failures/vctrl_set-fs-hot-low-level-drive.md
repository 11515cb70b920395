# vctrl_set: at fs_hot the lowest level does not hold 150 uA (fixed)

Symptom: at fs_hot, sel 0 (0.3325 V), a 150 uA DC load moved vctrl by 120 mV with the mirror
and MNO at W=4 L=2. At L=1 it still moves 56 mV, and 21 mV at sel 1. The downward step settled in
0.83 us instead of 0.13 us. tt, ss_hot, ff_cold and sf_cold move 1.6..7.5 mV.

Cause: at the lowest level vfb is 0.17 V. The lvt PMOS pair is saturated only while
da <= vfb + |Vt(lvt PMOS)|. At fs_hot (slow PMOS, hot) the mirror holds da at 0.58 V, and the pair
runs at Vsd 0.18 V against a Vdsat of 0.26 V. The loop gain falls to 46 dB (62 dB at tt). The
first-stage output o1 cannot swing far above da, which caps MNO's sink current.

Partial fix: the mirror and MNO went from W=4 L=2 to W=4 L=1 (same current density, so no
systematic offset). That lowered da and MNO's Vov and halved the error (120 -> 56 mV).

Open (corners issue): lower da further (a wider mirror with a matching MNO, which costs o1
capacitance), raise the divider fraction for the lowest tap, or add a level shift. Run:
benches/blocks/corners.sh vset_tt.sp fs_hot and benches/blocks/vset_loop.sh fs_hot.

Fix (with the move to the guard levels, DR-12): the lowest level is now 0.45 V, so vfb is 0.21 V
at fs_hot; with the old mirror that still left 31 / 35 mV (source / sink) at 150 uA and 18 / 21 mV
at sel 1. The mirror and MNO went from W=4 to W=16 at L=1 (MNO stays 26 units, same density): da
falls from 0.58 to 0.48 V at fs_hot, the loop gain at sel 0 rises from 40 to 53 dB, and 150 uA moves
vctrl by -9.3 / +6.8 mV at sel 0 (-7.3 / +4.6 at sel 1); every other corner stays under 7.2 mV.
Cost: the wider o1 node slows MNO's turn-on after a large upward step, so the overshoot on the
0.45 -> 1.25 V step grows (tt 11.8 -> 20.9 mV, sf_cold 67 -> 77 mV) and vctrl settles within 5 mV in
0.14..0.21 us instead of 0.05..0.08 us. Runs (2026-12-21): benches/blocks/vset_tt.sp with its includes
pointed at build/kit/CORNER.spice and build/netlist/, as corners.sh does, in build/run/vsetcp/vset_tt_CORNER/;
VSET_RUN=build/run/vsetcp/loop_w16 benches/blocks/vset_loop.sh fs_hot.

The cell after the fix at the five corners (moved from the block note; vset_tt.sp and vset_off.sp in
build/run/vsetcp/vset_tt_CORNER/ and vset_off_CORNER/, `VSET_RUN=build/run/vsetcp/loop_final
benches/blocks/vset_loop.sh CORNER`, 2026-12-21):

| corner | level errors sel 0..4 | vctrl settle up / down | 150 uA: worst shift (sel) | overshoot up | power on | loop gain / PM (sel 0, 1, 5) |
|---|---|---|---|---|---|---|
| tt | -0.16 .. +0.02 mV | 0.14 / 0.06 us | -3.7 mV (4) | 20.9 mV | 515..529 uW | 61.7..65.0 dB / 76..83 deg |
| ss_hot | -0.5 .. -3.2 mV | 0.21 / 0.09 us | -7.2 mV (4) | 9.5 mV | 401..412 uW | 61.1..63.3 dB / 78..83 deg |
| ff_cold | +0.2 .. +3.0 mV | 0.18 / 0.04 us | -2.4 mV (4) | 39.0 mV | 678..697 uW | 61.5..65.1 dB / 74..82 deg |
| sf_cold | -0.2 .. +0.8 mV | 0.16 / 0.06 us | -4.3 mV (4) | 77.0 mV | 430..439 uW | 61.8..67.7 dB / 66..83 deg |
| fs_hot | -0.5 .. -3.0 mV | 0.15 / 0.09 us | -9.3 mV (0) | 8.0 mV | 451..467 uW | 52.6..61.8 dB / 77..82 deg |

Leakage with en low against the W=4 mirror (vset_off.sp on the earlier netlist, build/run/vsetcp/vset_off5/old_CORNER/
beside new_CORNER/): at ss_hot and fs_hot, 125 C, at most 0.26 nA and 0.22 nA now, 0.23 and 0.23 nA before, so the
high level's leak at ss_hot grew by 0.02 nA (the wider MNO lets the node between it and MNS sit lower); with tt
models at 125 C, 0.59 against 0.52 nA. The capacitance on vctrl with en low is unchanged at all five corners
(64.9..73.6 fF, within 0.01 fF of the earlier netlist; 69.08 fF at tt before the change,
build/run/vsetcp/vset_off_tt_before/). A longer MNS (L=0.2) cut the high-level leak but raised the low-level one
at fs_hot to 0.27 nA; not taken.

Still open (the block note's Weak, as it stood).
- fs_hot at the lowest level is still the tightest: 150 uA moves vctrl by -9.3 / +6.8 mV at sel 0 (the input
  pair's vfb-side device near triode). tests/test_blocks_tt.py keeps that case (10 mV limit).
- The wide mirror slows MNO's turn-on after a large upward step: the 0.45 -> 1.25 V step overshoots by up to 77 mV
  (sf_cold; 67 mV with the W=4 mirror) and settles within 5 mV in 0.14..0.21 us.
- Level accuracy at corners is +-3.2 mV, mostly a ratio error. The resistor heads and bodies move differently with
  temperature and corner.
- The self-bias follows (vdd - Vgs)/R: power while on spans 401..697 uW over the corners.
- Class A: 0.52 mW at tt while on. The search is short, and this power is spent only then.
- About "5 mV within 1.8 us": vctrl, the node the ring sees, is within 5 mV in 0.14 us. C2 cannot follow that fast
  when vctrl is forced. From a 0.8 V step it needs ln(0.8 V / 5 mV) R2 C2 = 1.83 us, and it takes 1.83 us here. A
  gain window that should also find C2 settled therefore opens 1.9 us after a full-range level change. While
  vctrl_set drives, C2's residual does not reach the ring. It matters only at release, when C1 and C2 share
  charge.
- Its 33 MOSFETs, 10 resistors and 2 MIM capacitors cost simulation time in the loop deck even when off.
