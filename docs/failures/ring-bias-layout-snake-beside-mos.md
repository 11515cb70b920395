# ring_bias layout: a snake too close to a MOS in the filter row

Symptom: the first drawing of the split band and control paths gave 3 Magic DRC errors of rpm.3 + rpm.6 +
nsd.5a ("Distance from precision resistor to N+ diffusion < 0.525um"), all in the filter row: M44 beside the
first dummy snake, and R39 beside M43 (`signoff run signoff/ring.toml --only drc,lvs`, 2026-12-22).

Cause: the row routine spaced every item 0.5 um from the next. That is enough between two MOS or two snakes,
but a snake's rpm marker reaches past its poly. The filter row is the first row to hold both kinds.

Fix: 0.6 um more wherever a row goes from a MOS to a snake or back (xplace in layout/ring_bias.tcl); DRC 0.
