# ring_bias: a constant vctrl gain left the top bands under 16 % span

Symptom: with I_B = I_base + code I_u + Gm vctrl and one Gm, the band at 1300 MHz spanned 10..14 % of its
frequency over vctrl 0.35..1.35 V, while the bands at 600..800 MHz already had K near 250 MHz/V.

Cause: the ring's tuning curve compresses at the top (f ~ I^0.45 there, I^0.7 at 400 MHz): a fixed current
span is a smaller share of the frequency there. A Gm large enough for the top band would have put K over
450 MHz/V at 600 MHz.

Fix: Gm grows with the band: Gm = (1 + b2/2 + b3 + 5 b4) / 140 kOhm (switched V-to-I branches), roughly
in proportion to the band current. The bands holding 600..800 MHz (2..13) keep K 166..262 MHz/V end to end
(chord 0.55..1.15 V: 177 at band 3, 255 at band 9); every band spans 25..43 %.

Run: benches/blocks/ring_tt.py --all (least span 25.2 %, band 15).
