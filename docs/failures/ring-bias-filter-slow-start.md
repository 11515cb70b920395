# ring_bias: a 1 MHz filter on the bank gate settled too slowly after power-up

Symptom: with R1 = 150 kOhm and a 0.4 pF MIM beside the bank's gates (tau about 140 ns, corner near
1.1 MHz), the ring was still 0.74 % slow 790 ns after ib_in arrived and within 0.12 % only at 990 ns
(benches/blocks/ring_powerup_tt.sp, band 9, vctrl 0.85 V): not "well inside 1 us".

Cause: the frequency follows the bank current, which follows vg with gain gm/I (about 20 /V here), so 1 %
of frequency needs vg within about 0.3 %, 5.8 time constants. A 1 MHz corner (160 ns) needs 0.93 us.

Fix: no added capacitor: R1 into the bank's own gate capacitance (about 0.55 pF), tau about 75 ns,
corner near 2 MHz. It still filters bias_gen's noise above the loop's 2.5 MHz bandwidth, where the loop
no longer suppresses it, by 4 dB at 2.5 MHz and 14 dB at 10 MHz (against 8 and 19 dB for 1 MHz).

Run: benches/blocks/ring_run.sh ring_powerup_tt.sp: vg within 1 % 289 ns after ib_in arrives; ring frequency
-3.3 % at 295 ns, -0.86 % at 395 ns, -0.22 % at 495 ns of its final 800.9 MHz.
