# Loop bench: the final phase taken from a tail that was still moving

- Symptom: with a 2 us lock run, ss_hot's N = 12 loop (by hand, 2026-12-20) reported lock at 2.59 us
  although its phase was still falling by about 7 ps every 0.12 us at the run's end (69 ps at 2.95 us).
- Cause: benches/edges.py took the final phase as the mean of the last fifth of the errors; on the loop
  zero's slow tail (tau about 0.4 us at ss_hot) that mean sits above the true final phase, so the
  20 ps band was placed too high and the lock came too early.
- Fix: benches/edges.py judges whether the phase has settled; if not, the final phase is the asymptote
  of one exponential fitted to the last 40 % of the edges, with a residual and time-constant check, and
  the lock must hold for eight edges to the end (tests/test_edges.py: three cases). The lock run after
  release became 2.5 us, so that ss_hot's lock is seen holding (2.945 us in CI 87a09e8).
