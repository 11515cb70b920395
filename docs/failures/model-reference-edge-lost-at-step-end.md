# Edge model: a reference edge lost when the caller's step ends a rounding error before it

Symptom: the edge model at tt (tests/cases ring curves, band 3, the filter and 8.125 uA pump unit of
CI b1977e3, trim 12), started in lock at 600 MHz, gave different answers for the same loop depending on
where its caller ended each step. Stepped to k / f_ref - 1e-22 s it dropped reference edges 39 and 44 at
50 MHz (N = 12) and 33 and 37 at 40 MHz (N = 15) in 1000 periods; stepped to k / f_ref it dropped none.
A dropped reference edge leaves dn on for a whole period after its fb edge, a large charge down on
vctrl; with this pump unit the loop pulled back each time (vctrl at 0.7440 V after 1000 periods). The
design review's record (vctrl down to 0.28 V, three fb edges missing) names no pump unit and was not
remade here. model/relock.py and model/stats.py step to k / f_ref and k * t_ref, so their runs could
carry the same error.

Cause: `EdgeLoop.ref_edges(t0, t1)` started its count at floor((t0 - ref_phase) f_ref) + 1. For a t0 a
rounding error before edge k (a step's end, or an fb edge that falls a few 1e-22 s before the reference
edge) the product rounds up to exactly k, so the count began at k + 1 and edge k, which does lie after t0,
was never returned.

Fix: the count starts at floor((t0 - ref_phase) f_ref), and each candidate edge is kept by comparing its own
time ref_phase + k / f_ref with t0 (model/edge.py).

Run: `python3 -m pytest tests/test_edge_step.py` (2026-12-22): before the fix 4 failed (98 of 100 reference
edges seen at 50 and at 40 MHz; ref_edges lost edge 11 at 50 MHz and edge 33 at 40 MHz for a t0 one rounding
error before it), after it 4 passed: stepped to k / f_ref, k / f_ref - 1e-22 s, k / f_ref + 1e-22 s, one
rounding error before k / f_ref, and k (1 / f_ref), the same 100 reference edges and fb edges within 1 fs,
at 50 MHz (N = 12) and 40 MHz (N = 15). The 1000-period figures above: the test's loop stepped so for
1000 periods, by hand, before and after the fix (none lost after it), 2026-12-22.
