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

First pass. Tracks and shields narrowed to 0.2 um (spacing 0.4 um); the right tap-ring side cut to 0.5 um;
the drops spread to 1.2 um; tail fingers matched to the schematic (see
ring-core-layout-tail-finger-width.md). For reference, the schematic with cw = 25 fF gives 529 / 708 / 1056
MHz at vtail = 0.745 / 0.785 / 0.87 V, the extracted ring of that pass 539 / 706 / 1027 MHz (by hand,
2026-12-21).

Second pass (2026-12-21, for the drift rows: the ss ring topped out near 800 MHz). Five changes, each
checked by `signoff run signoff/ring.toml` (DRC 0 in both decks, LVS matched, rows met, the layout fault
caught). Node capacitance: the sum of the extraction's capacitors on each ring node (`make extract`,
build/extracted/ring_core.spice, summed by hand); weighted: each capacitor to another ring node weighted by
1 - cos of the phase between them (a neighbour in phase counts 0, one in antiphase 2), to rails and tails 1.
Frequency: band 31 at 1.25 V, ring_alone at ss_hot (`signoff sim signoff/ring.toml ring_alone --corner
ss_hot -j 1 --out build/run/drift/alone_STEP_ss_hot`).

| step (commit) | node C, fF | weighted, mean (spread) | band 31, 1.25 V, MHz | band 0, 0.45 V, MHz | run folder |
|---|---|---|---|---|---|
| drawn before (a6d132b) | 23.8 .. 25.1 | 28.0 (3.4) | 910.7 | 308.7 | alone_base_ss_hot |
| channel: inner shields dropped, eight tracks at 1.065 um ordered p0..p3 n0..n3 (20e5f59) | 22.2 .. 23.5 | 25.0 (4.2) | 945.7 | 320.1 | alone_ch1_ss_hot |
| pmos row: no metal on the unused gate contacts, drain met1 only at its via (2af5f08) | 19.9 .. 21.1 | 21.8 (4.2) | 986.5 | 333.6 | alone_st1_ss_hot |
| x4 turned 180 deg: the crossed link's drops beside drops of near phase (23d1ae2) | 19.6 .. 21.1 | 20.9 (2.8) | 998.8 | 337.8 | alone_rot_ss_hot |
| input pair: metal only at its vias and on the gate contact in use (7edb4c1) | 18.4 .. 19.8 | 19.3 (2.7) | 1017.9 | 343.2 | alone_pair_ss_hot |
| pmos row as 4 um fingers, nf = 10 (c818be9) | 16.0 .. 17.7 | 16.7 (3.0) | 1079.9 | 361.0 | alone_tall_ss_hot |

On ring_stage alone (labelled nets, Magic extraction by hand, build/run/drift/stage), an output node's
in-stage capacitance went from 6.60 fF to vdd, 2.77 to its partner and 1.95 to the tail, to 3.45, 1.50 and
1.15 fF. The 4 um fingers halve the row (6.4 um of diffusion), so the outn and outp lines, the gate contacts
and the poly ends halve; the drains' diffusion stays the same (same total W). The cost: the stage is 2 um
taller (the block 36.7 x 54.0 um, 2004.5 um^2 against 1856.7), the input verticals 2 um longer (+0.15 fF an
input node), and M3 and M4 are one finger each, side by side next to the row's centre, no longer
common-centroid with M5/M6 (a gradient across the 6.4 um row: not simulated; the phases bench's mismatch
samples are random only).

In plarx_ring the drawn ring now runs at 0.982..1.110 of the schematic with cw = 15 fF over the five corners
(0.821..0.937 before; the block note ring_core at commit 6a3ab52, section Drawn, with its run).

Tried and not kept: dropping the two outer shields too, the eight tracks at 1.35 um (-0.14 fF weighted: the
outer tracks then couple to the stages' vdd straps instead).

Open. The rest of an output node's capacitance is to vdd inside its stage (3.45 fF, not split further), the
partner (1.50 fF), the tail (1.15 fF; the input pair's drain and tail lines are 0.19 um apart), and the
channel's track and two drops (the rest, about 6 fF; not separated by a run). The spread between nodes (p3 and
p1 15.1 and 15.4 fF weighted, n3 and p0 18.1 and 17.3) comes from the outer shields beside p0 and n3 and from
which drops are neighbours; its effect on the phase steps is in the block note ring_core at commit 6a3ab52, section Drawn. The system
benches run on the extraction (signoff/plarx.toml's layout keys), not on an estimate.
