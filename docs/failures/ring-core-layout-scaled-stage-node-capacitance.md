# ring_core layout: the split-bias stage's first draw put 29..31 fF on each ring node

Symptom. The first draw of the split-bias stage (commit d182b2e: pair W=12, loads W=36 and 12, two tails,
header; the pair's sources and drains with the kit's full met1) gave 28.98..30.76 fF of wiring a ring node
(`signoff extract signoff/ring.toml ring_core`, summed by node), against 16.0..17.7 fF on the first stage and
the schematic's 15 fF estimate; the extracted ring ran at 0.773..0.865 of the wire-loaded schematic at tt
(`python3 benches/xfactor.py --corner tt` by hand, ring_bias's schematic netlist on both sides).

Cause. On one stage alone (labelled nets, Magic's extraction by hand): an output carried 18.1 fF, of which
7.6 to vds (the load drains' li and met1 beside the sources' over 48 um of 12 um fingers), 3.8 to the tail
(the pair's drain met1 beside its source met1, 0.21 um apart over the whole 6 um finger, on both units) and
2.1 to vdd (the load row's gate-contact met1 0.165 um from the vdd strap, 0.215 from the n-well tap ring).

Fix. The pair's drains keep li alone but at their via (an mcon and via1 on the drain line): the drain's series
resistance only lowers its Vds, while the sources keep met1 over the whole contact (the tail current, not to
be degenerated). The load row and header sit 0.3 um further from the vdd strap and from their tap ring, and
the band tail 1 um (was 0.45) from the pair, so that vtb's gate poly is not beside the inp gates. On one
stage: an output 16.0 fF (tail 2.2, vdd 1.9), an input 4.8 fF.

Shown fixed. Commit d444113: 26.74..28.62 fF a node (weighted mean 27.85 fF), the extraction factor at tt
0.780..0.876 (`python3 benches/xfactor.py --corner tt`, 2026-12-22); drc, lvs, pex and the planted fault pass
in `signoff run signoff/ring.toml` (ring_core's items).

Still open. The load's 7.6 fF to vds is the metal that its current needs (li at 12.8 ohm/sq is about 900 ohm
along a 12 um finger); taking the sources' met1 away entirely would cut it to about 4.3 fF but raise the
output-to-partner coupling from 2.6 to 3.6 fF (weighted twice), and would degenerate the diode loads (tried on
one stage by hand, build/run/core/stage_nosrc, not kept). Of the extraction factor, 8 % at band 8 is the
devices, not the wiring: the junction perimeters that the schematic's lvt devices lack (3.6 %) and the pair's
6 um units in the next width bin (3.2 %): docs/blocks/ring_core.md, Drawn. Putting the input pair on the
channel side would shorten the input verticals (about 24 um of met3 now), not the outputs': not tried.

Later (commit 2ff2009, 2026-12-22). The final sizes' pair is drawn in 10 um units, in its schematic's width bin.
Of the 3.6 % put on junction perimeters above, most was probably the tail's diffusion counted a second time on
a pair dummy (failure note 'ring_core layout: the pair's dummies on the tail doubled the tail's junction area in
the extraction'): xschem's netlist of the lvt devices does carry pd and ps, on continuation lines, and setting
every pd, ps of the extraction to 0 also took away that dummy's ps = 225.3 um. Not re-run on that draw.
