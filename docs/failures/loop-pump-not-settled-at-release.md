# Loop: the pump and bias were still settling when the loop was released

- Symptom: the first transistor loop at tt (benches/loop.py loop, N = 12, release at 1 us, run folder
  build/run/loop/tt) slipped cycles for about 2 us after the release: vctrl stayed at 0.79 V from 1.1 to
  2.0 us while the fb period fell from 20.2 to 19.3 ns and the phase error grew to 9 ns; only after 2 us
  did vctrl move, overshoot to 0.97 V and 0.60 V, and lock came at 4.0 us.
- Cause: bias_gen settles 1.56 us after power-up (its 600 kHz noise filter) and cp's V/R stage needs
  about 1.95 us from a cold bias (docs/blocks/cp.md); the deck also turned the pump on only at the release,
  so the pump gave almost no current for the first microsecond of acquisition, while the still-settling
  bias kept speeding the ring up.
- Fix: the pump is enabled with the supply; while the detector is held in reset the pump steers both
  currents into its dump, so it settles without touching vctrl (DR-8's 'pump bias comes up during the
  wait'). The release waits for the bias to settle: 2 us, the sequencer's bias-settle wait (rule in
  docs/blocks/plarx_ctrl.md).
- Not fixed by that alone: at 2 us the pump still gave almost no current (docs/bringup.md, step 3), and
  waiting longer made each corner's loop run too long for CI. bias_gen and cp were then given fast
  start-ups (docs/failures/bias_gen-settle-too-slow-for-release.md, docs/failures/cp-cold-start-slew.md):
  bias within 1 % in 0.29..0.48 us and the pump 0.24..0.34 us after its bias, at the five corners; the
  release is now at 1 us.
- Shown fixed: `make loop` at tt (README, Results).
