# ring_bias: a regular-Vt summing mirror starved the bank and the V-to-I

Symptom: band 31 at vctrl 1.35 V gave 1042 MHz where the design asked for about 1400, and the V-to-I
current stopped rising with vctrl.

Cause: the summing diode was pfet_01v8 W=16 L=1, whose threshold there is about -1.09 V. The sum node sat
at 0.41 V, so the degenerated V-to-I (source at 0.7 V at vctrl 1.35 V) and the bank switches were out of
saturation.

Fix: pfet_01v8_lvt W=4 L=0.5 m=4 (diode) and m=8 (the 2x mirror): the sum node sits at 1.1..1.2 V.

Run: exploratory op point, then benches/blocks/ring_tt.py --all (band 31 at 1.35 V: 1495.6 MHz).
