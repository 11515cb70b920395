# behavioural: the ring never started (B-source `limit` did not clip)

Symptom. First behavioural loop run (benches/behavioural/loop_behav.sp): fb_clk never toggled,
vtail stayed at 0 and vctrl sat at 0.46 V after the preset; bias_gen's outputs read 0.01 V, i.e.
only their 10 MOhm output resistance carried current.

Cause. Every enable and compliance factor was written as `limit(x, 0, 1)`. In ngspice 45's
B-source this does not clip x to 0..1 (a one-line check: `limit(3, 0, 1)` gave 3, and the
compliance term evaluated to 0), so each 10 uA source gave nothing, ring_bias saw no bias and held
the ring off.

Fix. Clip with `min(max(x, 0), 1)`; the later versions use XSPICE `limit`/`climit` or `tanh`
instead (benches/behavioural/*.spice). Never use `limit()` in a B-source here.

Shown fixed. The next run of loop_behav.sp locked (fb at 800 MHz); the deck as committed:
`python3 benches/behavioural/lock_behav.py` prints lock_us = 2.26, f_out_mhz = 800.000.
