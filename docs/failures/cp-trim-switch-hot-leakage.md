# cp: the off trim switches leak into the UP bank when hot (open)

Symptom: at ff_hot_low (ff, 1.71 V, 125 C) cp_tt.sp gives I_up 7.37 uA against I_dn 5.65 uA at
code 1 and vctrl 0.85 V, 42 % apart at 0.35 V, and 3.8 % at code 8 (target 2 % at codes 8..31);
the UP output resistance is 0.3 MOhm at code 1. fs_hot shows the same, smaller (25.8 % at code 1,
2.6 % at code 8).

Cause: each UP unit sits behind its trim switch MPT (pfet W=3 L=0.15 per unit). With a bit off, the
unit's drain floats up to near vdd and the off switch, at minimum length, fast and hot, passes its
subthreshold current into the UP tail: about 1.8 uA for the 30 disabled units at code 1.

Candidate fix (tried, not applied): a longer switch. MPT at W=6 L=0.35 per unit cuts the leak, and
cp_tt.sp gives 2.0 / 1.6 / 1.5 / 1.9 % at codes 1 / 8 / 15 / 31 at fs_hot and 2.2 / 1.7 / 1.6 / 1.8 %
at ff_hot_low. Its cost is the larger tail-node junction: the static phase offset at tt
(cp_tran_tt.sp) goes from -13.9 / -18.3 ps to -16.3 / -25.6 ps at vctrl 0.85 / 1.35 V; W=12 L=0.5
gave -21.3 / -30.7 ps. sf_cold's code 31 at 1.35 V stays near the limit (2.11 % now, 2.19 % with
the candidate). A fix that keeps the tail node small is to switch the disabled units' gates to vdd
instead of their drains. Runs of 2026-12-21: benches/blocks/cp_tt.sp and cp_tran_tt.sp with their
includes pointed at build/kit/CORNER.spice and a working copy of the netlist, run folders
build/run/vsetcp/cpfix/DECK_CORNER/; the ff_hot_low case of the cell as it stands in
build/run/vsetcp/cross/cp_tt_ff_hot_low/.
