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

The ladder as the block note described it after the move to the guard levels (DR-12): six segments of 47/2/6/6/2/9
units of 1.25 kOhm; "a unit is 2.65 um of length and the heads count 1.1 um; the first lengths from that rule met
every level within 0.16 mV at tt, so no trim was needed". The schematic says the lengths were trimmed at tt, and
its top segment (RL5, 122.6 um) is shorter than that rule's 123.45 um (MPL's 0.5 kOhm is counted in it); the
schematic stands. Levels at tt on the present cell: -0.13 / +0.02 / -0.12 / -0.16 / +0.02 mV for sel 0..4
(`benches/blocks/corners.sh vset_tt.sp tt`, build/run/vset_tt/, 2026-12-22).
