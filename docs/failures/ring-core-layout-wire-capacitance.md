# ring_core layout: 25 fF a ring node against the schematic's 15 fF estimate

Symptom. `signoff extract` of the drawn ring gives 23.8..25.1 fF on each of the eight ring nodes; at tt
with 20 fF phase-buffer loads the extracted ring runs at 0.86..0.89 of the schematic with cw = 15 fF
(538.8 vs 606.1 MHz at vtail = 0.745 V, 1027 vs 1197 MHz at 0.87 V).

Cause. Measured on ring_stage alone (labelled nets, Magic extraction): an output node carries 12.8 fF
inside its stage, of which 6.5 fF is to vdd: the pmos row's drain li/met1 strips beside the source
strips (0.66 fF each in the bare kit cell, four drains a node), the gates' poly beside them, and the
outn/outp met2 lines over the n-well; 2.8 fF is outn to outp (the interleaved cross-coupled
fingers) and 1.9 fF to the pair's tail. An input node carries 3.6 fF. The channel (one 27.7 um met2 track
between two vss shields, two 10.8 um met3 drops across 17 lines) adds about 8.4 fF.

Done. Tracks and shields narrowed to 0.2 um (spacing 0.4 um); the right tap-ring side cut to 0.5 um;
the drops spread to 1.2 um; tail fingers matched to the schematic (see
ring-core-layout-tail-finger-width.md).

Open. Below 20 fF would need fewer, taller pmos fingers (less strip-to-strip capacitance, but the load
and cross-pair could then not share one common-centroid row) or dropping the channel's shields (about
2 fF less, at the price of unequal neighbours for the first and last track). The system benches run on
the extraction (signoff/plarx.toml's layout keys), not on an estimate; for reference, the schematic with
cw = 25 fF gives 529 / 708 / 1056 MHz at vtail = 0.745 / 0.785 / 0.87 V, the extracted ring
539 / 706 / 1027 MHz (by hand, 2026-12-21).
