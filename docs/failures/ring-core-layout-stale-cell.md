# ring_core layout: a rebuild painted over the previous build

Symptom. After the tail was changed from 8 fingers of 3 um to 4 of 6 um, signoff's drc reported
thousands of errors (licon.11, psd.5a/b, licon.8, diff/tap.10) and lvs failed, at the tail.

Cause. `load ring_stage -force` in the build folder read the ring_stage.mag of the last run from disk,
so the new script drew its devices over the old ones: ring_stage held both tail cells.

Fix. The script deletes its own ring_stage.mag and ring_core.mag in the output folder before it draws,
so each build starts from empty cells. (The kit's device cells are named by a hash of their parameters
and are shared with other layouts in build/layout; the script never deletes those.)

Shown fixed. Rebuild, then `signoff run build/layout/ring_core_check.toml --only drc,lvs`: drc and lvs
pass, 28 devices and 11 ports match.
