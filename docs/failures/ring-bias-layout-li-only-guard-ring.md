# ring_bias layout: guard rings that no wire reached

Symptom: first LVS of layout/ring_bias.tcl gave 73 layout nets against 35; every source, dummy and rail stub
tied to a guard ring stood alone (nets m1_..., the pmos rows' vdd only through the n-well).

Cause: the kit's `sky130::guard_ring` with `full_metal 1` draws the ring in li only (metal1 comes only with its
viagb/viagt/viagl/viagr options); the script's metal1 stubs ended on the ring with no contact. Turning the
four via options on instead made the corner mcon strips overlap (mcon.1, mcon.2).

Fix: the script's `ring` paints an mcon strip and metal1 over each side itself, 0.4 um short of the corners.
