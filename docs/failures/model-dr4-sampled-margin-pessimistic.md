# The T_ref/2 sampling lag overstates a charge pump's lag

Symptom: tests/test_edge.py `test_step_overshoot_follows_sampled_margin` fails. The edge-by-edge model's
overshoot after a 20 ps reference step at tt's fitted values is 12.4 % (trim 15) and 10.2 % (trim 31).
The continuous loop gives 12.2 % and 8.8 %; the loop with the T_ref/2 lag of `sampled_phase_margin` gives
14.4 % and 23 %. The test expected the edge model to follow the sampled loop (DR-4).

Cause: the T_ref/2 lag models a detector whose output is held over the whole reference period. A charge
pump delivers its charge in short pulses at the edges, so the loop is an impulse-sampled one. Summed over
all its sampling images, the loop at trim 15 keeps 67.6 deg of margin, against 70.0 deg continuous and
61.2 deg from `sampled_phase_margin`. With the fitted parameters it is 67.8 deg at tt and 67.9 deg at
ss_hot, against 60.9 and 59.9 deg printed by the model bench.

Fix: none in the design. The phase_margin row keeps reading `sampled_phase_margin`, which is the more
pessimistic figure, so no limit is eased. The test stays in as a strict expected failure and is listed in
signoff/pending under DR-4 until the margin is computed from the impulse-sampled loop.

Run: `python3 -m pytest tests/test_edge.py` and the edge model by hand on the tt and ss_hot fits
(benches/fit.py), 2026-12-21.
