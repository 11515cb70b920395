# cp: 8.8 uA drawn with en low and no bias input

Symptom. With en low and bias_gen off (ib_in carrying nothing), the pump still drew 8.8 uA from vdd
(benches/blocks/cp_leak.sp, first version): the brief asks for no current in full standby.

Cause. With no tail current the V/R amplifier's output (vgp, the gate line of MVR and both UP
banks) floated low, so MVR conducted into R_twin; the k vdd divider (3.6 uA) was always on.

Fix. MPUL (PMOS W=0.42 L=16, gate on ib_in) pulls vgp to vdd when ib_in falls to near 0 and leaks
only nA into the amplifier when ib_in sits at 0.75 V (the V/R voltage moves 0.3 mV); MDS (NMOS
W=20, gate on ib_in) opens the divider, now 2 x 500 kOhm (its 1 kOhm on-resistance moves k by
0.1 %).

Shown fixed. benches/blocks/cp_leak.sp: 0.0017 uA at 27 C and 0.15 uA at 125 C with en low and no
bias input; 12.7 uA with en low and the bias input on (the reference kept ready, by design).
