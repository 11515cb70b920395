# Logic bench: one band expected where two count the same

Symptom: `n12_found` failed: plarx_ctrl picked band 3 for N = 12, where the model bench had picked band 4.

Cause: a 64-cycle count reads the floor or the ceiling of its mean, so near the boundary bands 3 and 4
both read 64 at mid and the search keeps the lower. The case expected one band.

Fix: each case accepts exactly the bands that the search's rules can give from the curves with either
reading (band 3 or 4 at N = 12, 8 or 9 at N = 16), and checks the trim against the chosen band.

Run: benches/logic.py, 2026-12-21.
