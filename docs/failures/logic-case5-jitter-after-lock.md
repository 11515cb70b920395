# Logic bench: the case for the Gray count's sampling edge had no teeth

Symptom: a copy of plarx_ctrl that samples the fb Gray count on ref_clk's rising edge (the fault of the
second reading's case 5) still passed `fb_at_reference_edge`.

Cause: the case switched the fb jitter on only after lock was reported, so the hold that sets lock never
saw fb edges on both sides of the reference edge.

Fix: the jitter is on from the loop's release, and the case checks that fb edges fall on both sides of
the reference edge. The rising-edge copy now does not report lock within the case's 250 us (run by
hand); plarx_ctrl does.

Run: benches/logic.py on plarx_ctrl and on the copy (build/work/logic), 2026-12-21.
