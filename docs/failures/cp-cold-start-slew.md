# cp: 2 us to reach the pump current from a cold bias (V/R stage slew-limited)

Symptom. With the bias input off (bias_gen off, or power-up) and then on, I_up came within 1 % of its
final value only 1.94 us after en at tt (1.82..2.20 us at the five corners; the first
benches/blocks/cp_wake_tt.sp, case 2), and I_dn later still. In the loop the pump is enabled with the
supply and the release waits for it (docs/failures/loop-pump-not-settled-at-release.md): most of the
transistor loop run was spent waiting, and a loop released at 2 us saw almost no pump current for
0.4 us. With the deck's I_dn measured as well (MNE's current, up and dn both steered to out), the
cold start took 1.98 us (I_up) and 2.14 us (I_dn) from the bias reaching 10 uA at tt, and the wake from
standby with the bias on (case 1) took 0.61 us for I_dn, though 0.23 us for I_up.

Cause. With no bias MPUL pulls vgp, the gate line of MVR and of every UP unit (about 17.5 pF), to vdd,
and in a power-up the line follows vdd through its own gate capacitance. In lock vgp sits 1.25 V below
vdd at tt (the regular PMOS |Vt| is about 1 V). The V/R OTA has a 5 uA tail, so it slews the line at
about 0.3 V/us while the units conduct (less capacitance while they are still off): about 2 us. The DN side then waited on the UP side:
vgn (the DN bank's gate line, about 6 pF) is charged by MPR, one UP unit, at its 6 uA, and settles with
C/gm of one diode-connected DN unit (about 70 ns). A faster OTA is not the cure: the V/R loop crosses
over at 2..5 MHz and R_twin's own distributed RC (the s node) puts its second pole at 5..10 MHz
(benches/blocks/cp_vrloop_tt.sp). A boost that senses s would stop about 20 ns late (an estimate from
that pole, not simulated); at the slew the job needs (about 100 uA, 5 V/us) that is 100 mV past the
lock point. A first trial with a fast replica but a slow comparator (25 ns) did just that: vgp went
100 mV low, the OTA's 5 uA pull-up took 0.3 us to undo it, and I_up needed 0.64 us.

Fix (cells/cp.sch, "cold start" section).
- A fast replica: MSP, one UP unit on vgp, into RF (2 x high-po W=0.35 L=87, short, so its RC is about
  1 % of R_twin's). vf follows the unit current within a few ns and sits 20 % above vk in lock.
- Far boost MSX (lvt PMOS, source and well on vgp, gate vf, limited to about 100 uA by MSLX from ib_in):
  strong while vgp is high and the replica gives no current; it switches itself off as vf rises.
  In lock vgp - vf is -0.4..-0.5 V: off. (With its gate on RF's mid tap it leaked 1.9 uA at fs_hot and
  moved I_cp by 7 %: the gate went back to vf.)
- Near boost MSB and MSL (about 40 uA), switched by a 5 uA comparator (MC1/MC2 on vk and vf, mirror
  MCL1/MCL2 against MCN) while vf < vk, that is until the unit current is within about 20 % of its final
  value. The OTA's own late pull (s lags) closes the rest. c sits at vss in lock.
- DN preset: while the boost runs, MSBN pushes 20 uA (MSLN) into vgn and MSND connects the preset diode
  MNRB (four DN units), so vgn is near its value when the boost ends. MPR and MNR are now four units
  each (MNRC four times as wide), which cuts the vgn line's C/gm to about 18 ns.
- CK, 0.4 pF MIM from en to vgp, cancels the charge the UP bank, MPR and MSP draw from vgp when en
  rises (their drains move). Without it the four-unit MPR made the wake from standby slower (264 ns).
- en switches (MSE at RF's foot, MCE in the comparator tail) keep the standby current with en low as it
  was (12.40 uA); with no bias every boost current source is off (its gate is ib_in), and the c-to-cb
  inverter is long (L=1): at Lmin it leaked 36 nA at 125 C (cp_leak.sp: 1.69 nA / 0.153 uA now,
  1.65 nA / 0.152 uA before).

Shown fixed. benches/blocks/cp_corners.sh cp_wake_tt.sp (the deck now has case 3, power-up: vdd, en and
the bias ramping together over 50 ns). I_up / I_dn within 1 % after the bias reaches 10 uA:
case 2 297 / 322 ns (tt), 335 / 369 (ss_hot), 274 / 292 (ff_cold), 343 / 366 (sf_cold),
310 / 327 (fs_hot); case 3 272 / 295, 324 / 343, 243 / 260, 322 / 344, 289 / 284 ns: within the
0.4 us target at every corner (1.85..2.67 us before, same deck). Case 1 (bias on, en rising) 111 / 188 ns at tt (229 / 606 before).
The V/R loop's phase margin did not fall (benches/blocks/cp_vrloop_tt.sp at the corners: 61..72 deg
after, 58..70 before). Cost: 54 uW at code 15 (350 uW without the bias input, budget 500), 0.4 pF more
on en (CK). See docs/blocks/cp.md.
