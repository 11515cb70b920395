# Edge model: reference and ring edges lost when the caller's step ends at them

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

A second case of the same kind, in the ring's edges: with every ring edge recorded (the jitter statistics, or a
ring jitter), a step ending exactly at a ring edge, or a rounding error either side of it, lost that edge (387,
392 and 397 of 400 recorded at 700 MHz) and, stepped exactly, moved the fb edges a whole ring period (the
divider counted on from the cycle after). Cause: `_reach` returned no edge when the interval's cycles fell a
rounding error short of the whole cycle, the phase then summed to the whole cycle or a rounding error past
it, and the next interval counted from the cycle after. Fix: an edge within 1e-9 cycles (PHASE_TOL, the
Newton's own tolerance, 1.7e-18 s at 600 MHz) of the interval's end is placed at its end, and one at or behind the
interval's start at its start.

Run: `python3 -m pytest tests/test_edge_step.py` (2026-12-22): before the fix 4 failed (98 of 100 reference
edges seen at 50 and at 40 MHz; ref_edges lost edge 11 at 50 MHz and edge 33 at 40 MHz for a t0 one rounding
error before it), after it 4 passed: stepped to k / f_ref, k / f_ref - 1e-22 s, k / f_ref + 1e-22 s, one
rounding error before k / f_ref, and k (1 / f_ref), the same 100 reference edges and fb edges within 1 fs,
at 50 MHz (N = 12) and 40 MHz (N = 15); and `test_ring_edges_do_not_depend_on_the_step_end` (3 failed
before the second fix, 3 pass after it): the same 400 ring edges and 28 fb edges within 1 fs, stepped to
each ring edge, one rounding error before or after it, or between edges. The 1000-period figures above:
the test's loop stepped so for 1000 periods, by hand, before and after the fix (none lost after it),
2026-12-22.
