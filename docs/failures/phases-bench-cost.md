# Phases bench: probes ran past the edge they read, and the cold corners paid twice

- Symptom: in CI b1977e3 the phases bench used 32.9 CPU-minutes over the five corners against the
  architecture's 20 (tt 5.1, ss_hot 4.6, ff_cold 8.9, sf_cold 8.1, fs_hot 6.2): about 8 s a sample at tt,
  18 s at ff_cold.
- Found (the decks of sample 1 at tt and at ff_cold, made by benches/phases.py of e324218 with signoff's
  header for that sample, run by hand with `rusage` after each transient, 2026-12-22; Newton iterations,
  the operating point included, as CPU time moved by a third from run to run on the shared machine):

  | transient | tt | ff_cold |
  |---|---|---|
  | search probes, each 5.5 ns | 1364, 1160 (bands 16, 8) | 1968, 1906, 1781, 1683, 1721 (bands 16, 8, 4, 2, 3) |
  | 1.05 V probe | 1166 | 1875 |
  | measured run, 11.4 ns | 2294 | 3287 |
  | the deck | 5984 | 14221 |

  Each probe ran to T_SEARCH = 5.5 ns (long enough for 450 MHz), though the edge its f is read from, ph0's
  third rising edge, came at 2.2..3.7 ns; the measured run ran to 11.4 ns, its last edge read at 9.7 ns.
  The cold corners' extra cost has three parts. The band at ff_cold is low (3 in sample 1), so no probe
  falls within ACCEPT and the search runs all five bits: six transients before the measured run, against
  three at tt. Every operating point at ff_cold fails the direct Newton attempt (100 iterations) and is
  found by dynamic gmin stepping, about 410 iterations against 41 at tt (7 of 7 operating points in sample
  1; 1 of 4 at tt). And each time point takes more iterations and more rejected steps (ff_cold band 16:
  6 iterations a point, tt about 4.6).
- Fix: each probe ends at its third rising edge: the deck carries one .meas card on that edge, and
  ngspice's `autostop` (set for the probes, unset for the measured run) ends the transient at the first
  time point past it. The measured run stops first at T_SHORT = 10.26 ns, just past its last measured
  edge at up to 5 % below 800 MHz, and runs again to T_RUN only if a count of ph0's rising edges (in the
  control language, before any meas, rounded: unrounded, a mean times a length, 8 edges read under 8 in 5 of
  30 tt samples) finds that edge missing. ngspice's time points up to a transient's
  end do not depend on where it ends (T_SEARCH and T_RUN unchanged; the measured run's time points at tt
  and ff_cold, sample 1, equal to the last digit with 11.375 and 10.26 ns), so every probe's f, the band,
  vctrl and the figures are those of the full-length runs. The deck ends with `quit`: ngspice -b otherwise
  runs the deck once more after the control section, and the .meas card fails on that run's operating
  point.
- Shown: the same decks, new: tt 802, 736, 717 and 2076 iterations (4331, -28 %), ff_cold 1035, 1169,
  1198, 1279, 1277, 1358 and 3013 (10329, -27 %); instructions of the tt deck under cachegrind 32.42 G
  before, 24.73 G after (-24 %); ngspice's CPU for the deck, fastest of five runs alternating old and new on
  the shared machine, tt 5.57 s before, 4.31 s after, ff_cold (fastest of three) 11.99 s, 8.68 s.
  `signoff sim signoff/plarx.toml phases --corner tt` (2026-12-22, with 5b4aef2): all 30 samples print the
  same spacing_err_ps, f_mhz, band, vctrl_v and err_* as the baseline of 59b100e to the last printed digit,
  each in four transients; user + system CPU of the whole command 259.7 s (HEAD e324218 in the same hour:
  284.6 and 287.7 s; load average 3 to 5 from other work, so these move by a tenth).
- Not cut here: each sample's Python (`import benches.phases`) loads python-control, scipy and matplotlib
  through benches/ring.py's import of benches/calibrate.py (for `count`), which imports model/loop.py:
  about 2 s of CPU a sample with signoff's one OpenBLAS thread, against 0.3 s for what the bench uses. The
  cold corners' gmin stepping is a property of the netlist at -40 C; `option noopiter` gives the same
  operating point there (12 digits, ff_cold, bands 16 and 2) 100 iterations sooner, but not where the
  direct attempt succeeds (tt), so it was not taken.
