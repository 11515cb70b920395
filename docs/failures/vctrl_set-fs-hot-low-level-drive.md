# vctrl_set: at fs_hot the lowest level does not hold 150 uA (open)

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
