# ring_core layout: the header's gate contacts alternate top and bottom

Symptom. The first build of the split-bias stage (layout/ring_core.tcl, 2026-12-22) had 16 errors 'li.6 : min.
li area' in both decks, on the header MH's gate-contact row, and LVS failed: 20 pfet_01v8 in the layout
against 4 (merged) in the schematic, the vds nets unmatched, single header gates on nets of their own.

Cause. At L = 0.15 and 0.48 um pitch the kit's generator puts the gate contact of every other finger at the
bottom of the device, not at both ends as it does for the loads (L = 0.35) and tails (L = 1). The script took
every header finger's gate from a met1 bar over the top contacts: half the fingers' gates were left open, and
the mcons placed over the missing top contacts made li islands below the minimum area.

Fix. The script reads back, for every kit cell it places, which fingers have a gate contact on which side
(its KIT proc, by selecting polycont at each finger's two contact positions), stops with an error if a gate
is asked for where the cell has no contact, and joins the header's gates with a met1 bar on each side, both
taken to the slp vertical. The header's sources, which ran down to the vdd strap in met1 past the bottom
contacts, now reach it by met2 stubs over the bottom bar.

Shown fixed. `signoff run` on ring_core alone (drc, lvs; build/layout/ring_core_check.toml, a copy of
signoff/ring.toml's corners with ring_core only), commit d182b2e: drc passes in both decks, lvs matches.
