# ring_bias: make extract stopped on a perimeter written as 1.64704k

Symptom: `make extract` stopped in its benches/parallel.py step on one of M45's units in
build/extracted/ring_bias.spice: "parameter 'ps=1.64704k' is not a number" (2026-12-22).

Cause: Magic puts a net's lumped diffusion area and perimeter on one device. With the band filter's 24
capacitor units on vss the perimeter passed 1000 um, and Magic wrote it with a SPICE scale factor, which
parallel.py, reading numbers with float() alone, refused.

Fix: parallel.py reads SPICE numbers with their scale factors (t g meg k mil m u n p f) and still refuses
anything else; tests/test_parallel.py covers both (pytest tests/test_parallel.py: 10 passed, 2026-12-22).
