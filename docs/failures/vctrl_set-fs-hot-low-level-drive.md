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
