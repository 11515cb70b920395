# ring_core layout: met2 spacing errors inside one net

Symptom. The first build of layout/ring_core.tcl had 152 Magic errors 'Metal2 spacing < 0.14um (met2.2)'
in the pmos row of ring_stage, all between shapes of the same net (outn or outp).

Cause. The gate-contact via patches (0.32 um of met2) stood 0.01 um above and below the 0.30 um outn
and outp lines they sat on. Each one left a 0.01 um step, and next to a drain stub of the same net
that step made a notch narrower than 0.14 um, which Magic checks like a spacing.

Fix. Every met2 line that takes via1 has the via patch's height exactly (pmos outn/outp and pair inp/inn
lines 1.16..1.48 from the row centre, vtail line 3.145..3.465).

Shown fixed. `signoff run build/layout/ring_core_check.toml --only drc,lvs`: drc passes (Magic full
rules and the kit's KLayout deck).
