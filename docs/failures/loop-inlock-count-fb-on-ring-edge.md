# Loop bench: the run in lock miscounted ring cycles where fb rose on a ph0 edge

- Symptom: in the CI run of commit 3461803 (.ci/run on a clean clone, 2026-12-21) the loop bench at ss_hot
  exited 1 after printing its figures: inlock_n16 gave ten fb edges, the correction had the right sign
  (-491.9, -359.5, -216.1, -100.0 ps ...), but the ring cycles between fb edges read
  [16, 16, 16, 16, 16, 15, 16, 17, 16], so tran_count_ok was 0 and the rows lock and step_agreement had no
  value at ss_hot.
- Cause: the measure, not the divider. inlock_figures counted ph0's rising edges inside each fb period
  (a, b]. At ss_hot on that design fb rose 0.2..0.8 ps after a ph0 edge (the divider's delay from its clock,
  buffer #9, 145 ps, is about the spacing of ph0 behind it), and in one period 0.7 ps before it: that edge
  fell into the next period, 15 then 17. A real miscount moves fb by a ring period (1.25 ns there); the
  errors moved smoothly (-15.6, 41.5, 76.8 ps), and fb's place in ph0's edge train, interpolated, gives
  16.000, 15.999, 16.001.
- Fix: benches/loop.py counts the cycles as the difference of fb's fractional place in ph0's edge train,
  rounded (fb may lie at most half a ring cycle beyond ph0's first or last edge, or the count fails).
  tests/test_loop_bench.py: fb within 0.5 ps of a ph0 edge, before it in some periods and after it in
  others, counts 16 each; ph0 stopping before the last fb edge fails the count; the cases of a missing fb
  edge and of 15 cycles a period still fail.
- Shown fixed: the new count on the ss_hot, ff_cold, sf_cold and fs_hot inlock_n16 data of that run (by
  hand): 16 in every period, count and sign right at all four; the loop bench in the next CI run (README).
