# cp: dump node 28 mV above out at 0.3 V and 40 mV below at 1.3 V (follower offset)

Symptom. With up and dn pulsing together (300 ps, as when locked) the pump put -2.2 fC a cycle into
out at vctrl = 0.85 V: a static phase offset of -22 ps at code 15 (benches/blocks/cp_tran_tt.sp).
Most of it came at the pulse edges, when the UP and DN tail nodes (xu, xd) moved from the dump to
out. A DC sweep of the dump follower showed dump - out = +28 mV at 0.3 V, -8 mV at 0.85 V and
-40 mV at 1.3 V, even at code 0.

Cause. The two 5-transistor followers (NMOS- and PMOS-input, outputs tied) had L = 0.5 pairs and
L = 1 loads. In a 5T follower the output-side pair device sits at Vds = out - tail while its twin
sits at the diode's level, so DIBL alone gave tens of mV of systematic offset; the regular-Vt PMOS
loads (|Vt| about 1 V) also put the NMOS pair's drain so low that it left saturation above 1.1 V.
Every mV of offset moves xu and xd (about 150 fF together) by that much at each switching: about
0.15 fC per mV, i.e. 1.5 ps per mV at 100 uA.

Fix. Pairs at L = 2 (NMOS W=16, lvt PMOS W=32), loads at L = 4 with lvt PMOS loads on the NMOS
follower, tails 20 uA each (gm for the bank's own mismatch current); the DN steering switches back
to W = 6 (their turn-off channel charge was the falling edge's share). dump - out is now -1.45 mV at
0.85 V and within +-10 mV over 0.35..1.35 V at code 15.

Shown fixed. benches/blocks/cp_tt.sp (dump_minus_out_mv) and cp_tran_tt.sp at tt: +0.5 / -1.4 /
-2.4 fC a cycle at vctrl 0.35 / 0.85 / 1.35 V, i.e. +5 / -15 / -24 ps. Still not small at the top
of the range; see docs/blocks/cp.md.
