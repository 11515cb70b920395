# ring_core layout: the kit's unused gate-contact pads are below met1's minimum area

Symptom. 288 Magic errors 'Metal1 minimum area < 0.083um^2 (met1.6)', on the gate contacts that the
routing does not use: the pmos fingers' second contact, the pair units' other side, the tail's bottom
row.

Cause. The kit generator draws a met1 pad of 0.29 x 0.23 um (0.067 um^2) on each poly contact. A pad
that the layout connects to nothing stays that small.

Fix. ring_core.tcl paints a met1 patch (0.31..0.46 x 0.33 um) over every gate pad of every finger,
used or not, clear of the source/drain strips by 0.14 um or more.

Shown fixed. Magic DRC of ring_core: 0 errors.
