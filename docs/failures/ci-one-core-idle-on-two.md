# CI on two cores: one core idle through every one-process bench

- Symptom: `taskset -c 0,1 .ci/run` on a clean clone of commit 59b100e with an empty HOME (nproc 2) had not
  finished after 120 minutes: it stood in the model bench's first corner with the rest of the model bench,
  the loop bench and the flow still to run. The ring bench took 51 minutes (9.6..12.5 a corner), the phases
  bench 43, the spur bench 12, each with the load at 1.0 (known-here.md, CI on a small machine). The same
  tree on eight cores had used 187.5 core-minutes in 48:48 (CI b1977e3), also over the budget of 180.
- Cause: the Makefile gave signoff half the cores (JOBS = nproc / 2) because the loop and model benches run
  two ngspice side by side; on two cores that is one bench at a time, and the ring, phases and spur benches
  and the flow run one process each, so the second core idled through most of the run. The model bench, too,
  runs its calibration and drift simulations one after another. CPU alone (187.5 core-minutes) was also over
  the budget: the ring and phases benches measured more than their rows need (every band at both guard levels
  and the divider at both ratios at every visited band; a five-probe band search in each of the 150 phase
  samples), and every deck but the loop's kept every vector of a circuit of some thousand nodes.
- Fix: signoff runs one bench a core (JOBS = nproc), and every ngspice run (and the flow and the logic bench)
  first takes one of nproc machine-wide slots (benches/cores.py: lock files held with flock, let go by the
  kernel however the holder ends; the Makefile exports the slot folder so signoff's copies for its planted
  faults share it). A bench may keep as many runs going as it likes and the machine still holds at most one
  simulation a core. pytest runs one test a core (pytest-xdist). The benches were cut where they measured
  more than their rows need (the README, Time, lists each cut with the figures before and after), and their
  decks keep only the vectors they read (`save`: a phases sample's analysis 5.53 -> 4.64 s at tt, same
  measures). Each bench prints its CPU minutes as it exits (bench_cpu_min) and benches/time_table.py adds
  them up by bench and corner for the README.
- Shown: the README's Time section, from the two runs it names (eight cores, and `taskset -c 0,1`).
