# ring_bias: `mult` on a poly resistor did nothing, so the b4 gain branch was 5x too weak

Symptom: making the b4 V-to-I branch 3x, then 5x (MOS and resistor `mult`) left bands 16..31 unchanged:
band 16 spanned 884..1062 MHz either way, and band 31 only 13.7 % (< 16 %).

Cause: xschem writes `mult=N m=N` on the resistor's subcircuit; ngspice multiplied the MOS instances but
not the resistor inside the kit's subcircuit, so the branch kept one 160 kOhm and passed a fifth of its
designed current (operating point: 4.9 uA where 24.5 uA was meant).

Fix: one resistor of the needed value (R4: L=32, 32 kOhm) instead of `mult`; never use `mult` on a
res_high_po in this project.

Run: benches/blocks/ring_tt.py --bands 0,8,15,16,24,31: band 31 spans 1164..1469 MHz (22.9 %).
