# behavioural: "no lock" from an fb edge whose reference partner fell after the run

Symptom. benches/edges.py called a locked run "no lock": the last errors spread 19.7 ns about
their mean. Every error but the last was within a few ps.

Cause. The run ended 0.5 ps before the reference edge at 8 us crossed vdd/2, but after the fb edge
that belonged to it; pairing with the nearest reference edge took the one 20 ns earlier.

Fix. phase_errors() drops fb edges more than half a reference period before the first or after
the last reference edge seen. tests/test_edges.py holds the case
(test_fb_edge_past_the_last_reference_edge_is_dropped).

Shown fixed. pytest tests/test_edges.py passes; lock_behav.py reads the same run's lock.
