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
