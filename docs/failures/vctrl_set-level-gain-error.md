# vctrl_set: levels off by up to -13.7 mV

Symptom: the first cut put sel 4 at 1.3363 V (-13.7 mV) and sel 0 at 0.3509 V (+0.9 mV). The error
was almost proportional to the level (-1 %), plus 2 mV at the bottom.

Cause: (1) the ladder's top segment was 0.9 % long once the PMOS ladder switch (about 1 kOhm,
W=4 L=0.15) was counted; (2) the divider's NMOS switch (W=1) dropped 12 mV at 17 uA, and
vctrl = 2 vfb - V(switch); (3) a small lvt pair (W=4 L=1, Vov 0.24 V) gave the first stage too
little gain, so the output device's Vds-dependent current showed up as a level-dependent offset of up
to 2 mV at the input.

Fix: the divider became 2 x 56 kOhm with a W=10 switch (1 mV); MPL became W=20 L=0.35 and is counted
in the top segment; the ladder lengths were re-trimmed from the measured segment voltages; the pair
became W=16 L=2, and the mirror and MNO share one unit (lvt W=4 L=1, x26).

Shown fixed by benches/blocks/vset_tt.sp at tt: level errors +0.07 / +0.05 / -0.07 / -0.11 /
-0.07 mV for sel 0..4.
