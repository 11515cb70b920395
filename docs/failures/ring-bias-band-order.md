# ring_bias: band 16 ran slower than band 15

Symptom: with the native V-to-I's Gm = (1 + b2/2 + b3) / 100 kOhm (the b4 branch dropped to cut the top band's
compression), band 16 gave 909.3 MHz at vctrl 0.85 V and band 15 gave 1051.4 MHz (tt): the frequency fell
when the code rose by one. Run: ring_sweep.py tt --bands 15,16,31, build/run/ringbias/v7_tt, 2026-12-21.

Cause: going from 15 to 16 turns off the b2 and b3 V-to-I branches (1.5 Gm units, about 10 uA at 0.85 V)
while the bank adds one 1 uA unit.

Fix: each bit's V-to-I weight at least the sum of the bits below it: Gm = (1 + b2/4 + b3/2 + b4) / 85 kOhm,
so every code step adds current at every vctrl. Band 31's Gm (2.75 units) stays below the first cut's 7.5, which
also keeps its local gain at 1.35 V near its chord.
