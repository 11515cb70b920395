# Loop bench: "timestep too small" at a reference corner when the largest step was 33.3 ps

- Symptom: with trap's largest step set to 50 steps a ring cycle at each N (33.3 ps at N = 12), the
  N = 12 loop run at tt stopped 25 ns after power-up: `doAnalyses: TRAN: Timestep too small; time =
  2.505e-08, timestep = 4.16625e-23` (make loop, run folder build/signoff/plarx.sim.loop/spec/loop/tt,
  2026-12-20), and the run by hand with the older cells stopped at the same time. ngspice's smallest step
  is 1.25e-12 of the largest, so the step had been cut to its floor.
- Cause: not the circuit. Short decks of the same loop (150..300 ns, /tmp runs, not committed) failed
  every time at a corner of the reference's PWL (25.05, 55.05 or 65.05 ns: the end of a 50 ps edge) with
  33.3 ps, with gear, with rshunt = 1e12 and with abstol = 1e-10, also with the reference's first edge
  moved after the supply ramp; they ran with 25 ps and 30 ps. The reference's corners lie on a 50 ps
  grid (edges of 50 ps every 10 ns); a step that does not divide it leaves a sliver before a corner.
- Fix: the largest step is 25 ps at every N (50 a cycle at 800 MHz, 67 at 600 MHz), a divisor of the
  reference's grid (benches/loop.py, T_MAX).
- Shown fixed: the 300 ns deck with 25 ps ran (rc 0); the loop itself in `make loop` (README).
