# Loop bench: the settling runs cost a quarter of CI's time

- Symptom: CI 1512c3f (.ci/run on a clean clone) used 196.6 core-minutes against the budget of 180. By
  ngspice's own count (`rusage`, "Transient analysis time" in each log) the loop bench's eight settling runs
  (settle_n16 and settle_n12 at ss_hot, ff_cold, sf_cold, fs_hot) took 47.8 CPU-minutes of it, the whole
  transistor runs at tt 27.5. One settling run at ff_cold, N = 12, took 402 s in CI: 164,062 time points for
  4.04 us, every step at the largest step of 25 ps.
- Cause: the behavioural ring and divider (benches/behavioural/ring_div.spice) were b-sources: a phase
  integrator and a trapezoid fb computed from it. No step control sees a b-source's edge between two time
  points, so the largest step had to put four points on each fb ramp everywhere, although fb moves for
  0.2 ns in each 20 ns reference period and the pump and detector need small steps only near the edges.
- Fix: the same model as XSPICE event models: d_osc (frequency piecewise-linear in vctrl through the same
  eight points, flat beyond), the release taken on a ring rising edge (d_dff), d_fdiv counting n rising
  edges, dac_bridge giving fb the same 100 ps ramp. Each edge is a breakpoint, so the largest step is
  0.5 ns (benches/bench.py, T_MAX_SETTLE). The one difference in behaviour: the ring runs from t = 0, so its
  phase at the release is the one the held vctrl gives, not 0 (an arbitrary, fixed phase either way).
- Shown: the ff_cold, N = 12 deck of CI 1512c3f run by hand (2026-12-21, /tmp, one run at a time): b-source
  model at 25 ps: lock 1.066 us, final phase 34.88 ps, vctrl at the end 0.92734 V, 230 s alone (a 1.04 us
  cut of it, 59 s); event model at 1 ns: lock 1.066 us, final phase 37.57 ps, 0.92736 V, 51.6 s; at 0.5 ns:
  lock 1.046 us (one reference period earlier: an error within 1 ps of the 20 ps band), final phase 37.57 ps,
  52.6 s. tests/test_loop_bench.py checks the model alone: fb's edges within 2 ps of the n-th ring edge after
  the release plus tdiv, and f flat beyond the outer points. Tried on the way and not taken: `bypass=1`
  (12 % faster, 87 ps apart from the plain run during the pull-in), gear at 50 ps (11 % faster under the same
  load, final phase 6.7 ps off), trap at 40 ps (25 % faster, off the reference's 25 ps grid, which once
  stopped a run with "timestep too small": docs/failures/loop-timestep-off-reference-grid.md).
