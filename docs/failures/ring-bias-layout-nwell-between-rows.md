# ring_bias layout: n-well gaps between the stacked pmos rows

Symptom: Magic DRC nwell.2a (spacing < 1.27 um) and hvi.5 between the four pmos rows.

Cause: each pmos row painted its own n-well 0.5 um past its tap ring, and rows stand 1.8 um apart centre to
centre, which left 0.5 um of bare substrate between two vdd wells.

Fix: the n-well reaches 0.95 um past the ring, so neighbouring rows' wells merge into one vdd well.
