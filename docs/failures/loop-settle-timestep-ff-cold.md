# Loop bench: the settling run stopped with "timestep too small" at ff_cold, N = 12

- Symptom: in the CI run of commit 63fe421 (.ci/run on a clean clone, 2026-12-21) the loop bench at ff_cold
  failed: its settling run settle_n12 (behavioural ring and divider, detector, pump, filter and vctrl_set as
  transistors; the drawn ring's extraction fitted) stopped at 886 ns with `doAnalyses: TRAN: Timestep too
  small; time = 8.86e-07, timestep = 6.25e-23: cause unrecorded`. The same deck failed at the same time
  when run by hand.
- Cause: numerical, not the circuit: the deck ran to its end by hand with a largest step of 40 ps (285 s),
  25 ps (365 s), and with gear at 50 ps (285 s); only trap at 50 ps stopped. The largest step was 50 ps,
  a multiple but not the reference's own grid of 25 ps (docs/failures/loop-timestep-off-reference-grid.md
  saw the same stop at 33.3 ps in the whole transistor runs).
- Fix: the settling runs' largest step is 25 ps, as the whole transistor runs' (benches/bench.py,
  T_MAX_SETTLE); the behavioural fb's edge stays four steps long (100 ps).
- Shown fixed: the failing deck by hand with 25 ps (rc 0, no error line); the loop bench at every corner in the
  CI run named in the README.
