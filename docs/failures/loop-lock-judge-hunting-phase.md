# Lock measure: a loop hunting a few ps around its final phase read as "too short to tell"

- Symptom: the loop bench at ff_cold (benches/loop.py loop --corner ff_cold, run folder
  build/run/loop/h7/ff_cold_pair_try1, 2026-12-21) stopped with "the phase is still moving at the run's
  end (tail fit: tau 158 us over a 1.58 us window, rms 5.8 ps)". The settling run at N = 16 was locked:
  from 1.05 us after the release to the end of its 4 us every error lay between 13 and 29 ps, vctrl flat at
  0.966 V, the error hopping between about 14 and 28 ps from one reference period to the next with no trend.
- Cause: benches/edges.py called the phase settled only when the means of the first and the last quarter
  of the fit window were within 2 ps; the hopping alone moved those means apart by more than that, and the
  exponential tail fit then failed on the same hopping (rms over 3 ps), so the lock was undecided.
- Fix: the two quarters also count as settled when their means differ by no more than twice the standard
  error of that difference (benches/edges.py, final_phase); a trend larger than the wander still goes to the
  tail fit. The 20 ps band and the eight-edge hold are unchanged. tests/test_edges.py holds the hopping
  case (the old rule failed it) and a hopping ramp that must stay no lock.
- Shown fixed: the same run's data judged again: N = 16 locks 1.046 us after the release (final 23.3 ps),
  N = 12 1.266 us. The other corners' runs of the same day judged again keep their lock times.
