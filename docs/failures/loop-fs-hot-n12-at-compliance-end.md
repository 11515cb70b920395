# Loop: at fs_hot the N = 12 loop does not lock within its run

- Symptom: in CI 87a09e8 (bench loop at fs_hot, and by hand the same day) the N = 12 loop settles at
  vctrl 0.37 V, just above the pump's 0.35 V compliance end; after a 6.3 ns phase excursion its phase
  creeps towards about -240 ps and is still moving 2.5 us after the release, so benches/edges.py finds
  no lock ("the run is too short to tell"). N = 16 at fs_hot locks at 2.33 us (from the same run's data).
- Cause (as far as read from the run's data, not yet proven by a block run): the band the search picks
  for N = 12 at fs_hot puts 600 MHz near the bottom of its vctrl range; there the pump's DN side runs out
  of headroom, its current and the up/down balance change, and the loop gain and the static phase offset
  with them.
- Fix: not made yet. The band choice at the corners (DR-1's count at mid vctrl, with the ring's gain at
  the corner) is the corners' work; the lock row stands in signoff/pending at fs_hot until then.

Later reading: the cause named above was wrong. No band was lower: with bias_gen's own current band 0 gave
600.06 MHz even at 0.35 V at fs_hot, so the search had no band that held 600 MHz inside the pump's range
(DR-12). ring_bias's new reference (docs/blocks/ring_bias.md) puts band 0 at 542 MHz at the 0.45 V guard
level there, and the loop bench from calibration's end state locks at fs_hot, N = 12 in 1.326 us (CI
1a917cd, settling run settle_n12, behavioural ring and divider fitted in the run, with ten reference cycles
on transistors after it).
