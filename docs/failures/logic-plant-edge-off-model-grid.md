# Logic bench: the plant's reference times a float step off the model's grid

Symptom: the logic bench's `wake_eight_phases` lost lock at the sixth wake phase. vctrl fell to 0.3 V
41.07 us into the run.

Cause: the cocotb plant called `EdgeLoop.advance()` with end times computed as h x 10 ns, which can sit
one float step away from the model's own reference edge ref_phase + k / f_ref. When an fb edge fell on
that same reference edge, the detector took the fb edge first and lost the reference edge, and the dn
current ran for half a period.

Fix: the plant (tests/logic/plant.py) takes its end times from the model's own grid, k / (2 f_ref). The
model's merge of coincident events is still exact-time; a tolerance there is left open (README, seen but
left).

Run: `python3 benches/logic.py` (signoff sim signoff/plarx.toml logic), 2026-12-21: every case passes.
