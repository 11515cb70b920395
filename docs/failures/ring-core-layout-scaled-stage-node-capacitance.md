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
6 um units in the next width bin (3.2 %): docs/blocks/ring_core.md at commit b669daa, section Drawn. Putting the input pair on the
channel side would shorten the input verticals (about 24 um of met3 now), not the outputs': not tried.

Later (commit 2ff2009, 2026-12-22). The final sizes' pair is drawn in 10 um units, in its schematic's width bin.
Of the 3.6 % put on junction perimeters above, most was probably the tail's diffusion counted a second time on
a pair dummy (failure note 'ring_core layout: the pair's dummies on the tail doubled the tail's junction area in
the extraction'): xschem's netlist of the lvt devices does carry pd and ps, on continuation lines, and setting
every pd, ps of the extraction to 0 also took away that dummy's ps = 225.3 um. Not re-run on that draw.

## The drawing at commit 2ff2009, the final sizes (moved from the block note)

The block note's section Drawn as it stood (the block note keeps the present figures and a short Drawn section).

ring_core is drawn in Magic by one Tcl script (the kit's device generators; the block's own placement and
wiring). The stage drawn now is the split-bias stage at the final screening sizes of the schematic (ports `vdd
vss vtb vtc slp inp inn outp outn`: input pair W=40 L=0.15, loads W=24 and 8 at L=0.35, band tail M7 and control
tail M8 W=64 L=1, header MH W=96 L=0.15; the block's ports `vdd vss vtb vtc slp p0 p1 p2 p3 n0 n1 n2 n3`). The
device sizes are variables at the top of the script (each device's fingers and finger width) and every position
follows from them and from the kit cells' own geometry, read back from each generated cell: a change of size is
an edit there and `make layout`.

Size: 44.4 x 113.3 um, 5070 um^2 (signoff's figure ring_core.area_um2), a stage 16.70 x 51.25 um (the draw of
the first screening sizes, commit d444113: 43.4 x 101.3 um, 4432.7 um^2, a stage 16.70 x 45.25 um). Checked
(`signoff run signoff/ring.toml --only drc,lvs,pex,faults`, 2026-12-22, commit 2ff2009; ring_bias's items fail in
this tree, its layout being brought to its final sizes elsewhere): zero DRC errors in Magic's full rules and in
the kit's KLayout deck, LVS matched against build/lvs/ring_core.spice (36 devices, 13 ports), extraction (pex)
passed (741.2 fF of wiring), the planted fault (a tap drop on the wrong node) caught by LVS. Every bench
simulates the extraction (capacitance only, the parallel fingers merged by benches/parallel.py); the 15 fF a
node of spice/ring_core.spice is kept for the by-hand comparison below only.

- Floor plan: x1 and x2 on top, x4 and x3 below, 1.2 um to the right, x3 upside down and x4 turned 180 deg,
  around one channel of ten met2 lines (0.2 um at 1.065 um pitch): a vss shield at each edge and the eight
  ring nodes between, in the order p0 p1 p2 p3 n0 n1 n2 n3, so that neighbours are 45 deg apart. Each node
  is one full-width track with two met3 drops across the whole channel, so all four stage-to-stage links
  (the crossed x4 -> x1 one too) have the same length; x4 is turned so that the crossed link's drops lie
  beside drops of near phase. The taps leave at the right edge on their tracks. Left margin: the outer
  substrate tap, the vdd trunk (met1), a met3 vss bar under the vtb and vtc trunks (met4, one each) where they
  cross the channel's height, and the slp trunk (met3) beside the channel.
- One stage, from the channel outward: the vdd strap (2.5 um met1) with the slp line (met2) over it; the n-well
  with the load row in the middle and the header MH in two halves of four 12 um fingers, one each side (the
  header's fingers, not the loads', now set the n-well rows' height); the substrate tap ring round the nmos; the
  input pair; the band tail M7; the control tail M8; the vss strap.
- Loads: one row of 8 um fingers (every finger in the models' top width bin, >= 7 um, as the schematic's single
  24 and 8 um devices), a dummy at each end, drains n p p n, gates M5 M3 M4 M6 M6 M6 M5 M5 (M5/M6 three fingers
  each, M3/M4 one each, each net's drains centred on the row). Their sources are vds, the stage's local supply:
  a met2 line over the row's middle runs on to the header halves' drains. Header: sources down to the vdd strap
  (met2 stubs), gates joined in met1 above and below (the kit alternates them at this pitch) and taken to the
  slp line by a met2 vertical beside each half.
- Input pair: ten kit cells of one 10 um finger, dummy M1 M2 M2 M1 M1 M2 M2 M1 dummy (common centroid, same
  orientation), the dummies on vss (gate, source and drain in met1 to the tap ring beside them: on the tail,
  Magic's netlist gave one of them the tail's whole diffusion a second time: failure note 'ring_core layout: the
  pair's dummies on the tail doubled the tail's junction area in the extraction'). The schematic's single 40 um
  finger is in the models' top width bin (>= 7 um); 40 um in an even number of units of 7 um or more is 2 x 20 or
  4 x 10, and 10 um units make the pair 4 um taller than the first sizes' 6 um units, not 14 as 20 um units
  would. On the kit's tt
  models (nfet_01v8_lvt L=0.15, tail at 0.45 V; gate 1.4 V, drain 1.3 V and gate 1.2 V, drain 1.0 V; by hand
  through benches/ngspice.py, 2026-12-22, build/run/core2/bin), 4 x 10 um give 0.42..0.66 % less drain current,
  0.26..0.51 % less gm and 0.40..0.41 % less gate capacitance than one 40 um finger (2 x 20 um: 0.09..0.22 %);
  the first sizes' 2 x 6 um units gave 4.2..6.5 % less current than one 12 um finger. The inp and inn lines now
  span all eight units, mirror images of each other.
- Tails: M7 and M8, eight fingers of 8 um each (the schematic's nf = 8), each one kit cell with a dummy at each
  end, stacked and centred on the stage's axis; 8 um fingers are in the models' top width bin, as ring_bias's
  single-finger diodes (W=8.4 and W=68, L=1; the models are binned by finger width: failure note 'ring_core
  layout: tail fingers of 3 um gave 12 % less current than the schematic'). Over each, the tail line on the half towards the pair and
  the vss line on the other; each gate line on its row's outer gate contacts, across the stage to its own trunk.
  vtb's nearest ring-node metal is the pair's inp gates, 1 um of poly away; vtc is beyond M7. Neither runs
  beside a ring node.
- Metal: sources and drains carry met1 over their whole contact (the kit's full cover), but for the pair's
  drains (li alone but at their via, 1.2 um from the unit's middle: a drain's series resistance only lowers its
  Vds; up to 6.2 um of li, about 470 ohm end to end, on a 10 um unit; not simulated, the extraction being
  capacitance only). An 8 um load finger reached through li from one end (12.8 ohm/sq: about 600 ohm end to end)
  would sit in series with its diode load. Ring-node metal elsewhere only where a via needs it; none on a gate
  contact not in use. Guard rings: n-well taps round the n-well rows, substrate taps round each stage's nmos and
  round the block. Straps 2.5 um met1 for vdd and vss (and the vdd trunk and the outer tap's vss side): a row
  draws at most 2.36 mA (ring_alone's deck by hand, ff_cold, band 31 at 1.25 V: 4.71 mA the ring, table below;
  under 1 mA/um; the 2.0 um straps of the first sizes would carry 1.18 mA/um).

Node capacitance (`make extract`: signoff extract wrote build/extracted/ring_core.spice of commit 2ff2009 and then
stopped at ring_bias, whose layout in this tree has no labels for its new ports; the merge by hand with
benches/parallel.py; the sum of the extraction's capacitors on each node; weighted: a capacitor to another ring
node by 1 - cos of the phase between them, to anything else by 1; summed by a short script,
build/run/core2/nodecap.py, not committed), against the draw of the first sizes (commit d444113, the same
script):

| node | p0 | p1 | p2 | p3 | n0 | n1 | n2 | n3 |
|---|---|---|---|---|---|---|---|---|
| wiring, fF | 32.34 | 31.38 | 32.32 | 31.74 | 33.29 | 33.04 | 33.30 | 32.67 |
| change, fF | +4.64 | +4.64 | +4.64 | +4.72 | +4.68 | +4.67 | +4.68 | +4.61 |
| weighted, fF | 33.42 | 31.50 | 32.86 | 31.78 | 33.59 | 33.36 | 33.20 | 34.00 |
| change, fF | +5.02 | +5.01 | +5.02 | +5.23 | +5.21 | +5.21 | +5.21 | +5.01 |

31.38..33.30 fF a node (weighted mean 32.96, spread 2.50 fF), against 26.74..28.62 (27.85, 2.50) at the first
sizes and the schematic's 15 fF estimate: every node grew by the same 4.6..4.7 fF, so DR-5's equal load holds as
before. On one stage alone (labelled nets, Magic's extraction by hand, build/run/core2/stage_final; the first
sizes' script the same way, build/run/core2/stage_old) an output carries 18.3 fF (outp; outn 18.6) against 16.0:
6.1 to the tail (was 2.2: the pair's drain li beside its own sources' li and met1 over 40 um of 10 um units a
device, against 12 um before), 5.3 to vds (was 7.6: four 8 um load fingers a net, against four of 12 um), 2.4 to
its partner, 1.7 to vdd; an input 7.2 fF (inn 7.6) against 4.8: its gate line over eight units and its vertical
4.5 um longer (the pair 4 um taller, the straps 0.5 um wider; an output's vertical 2.5 um longer), 1.9..2.4 to
vss (the dummies' met1 now beside the outer units), 1.4..1.7 to the tail. The channel and the drops are unchanged. p and n nodes differ systematically by
about 1 fF (outp's line lies on the channel side of the load row, outn's on the far side); the outer tracks p0 and
n3 carry the shields (vss 5.2..5.6 fF against 3.5..4.8). Bias lines: vtb to any ring node 0.07..0.16 fF, vtc
0.00..0.02 fF, slp 0.29..0.45 fF; vtb to vtc 11.9 fF.

Extraction factor at tt (`python3 benches/xfactor.py --corner tt` by hand, 2026-12-22, commit 2ff2009,
build/run/xfactor/tt). ring_bias's layout is being brought to its final sizes elsewhere and was not extractable in
this tree, so both runs take ring_bias's schematic netlist (build/netlist/ring_bias.spice placed as
build/extracted/merged/ring_bias.spice for the run): the ratio is ring_core's drawn over its wire-loaded
schematic alone, in plarx_ring as the PLL holds it. The schematic here is the final one, not the one of the
earlier figures.

| band, vctrl | schematic (15 fF), MHz | extracted, MHz | ratio |
|---|---|---|---|
| 0, 0.45 V | 317.97 | 278.93 | 0.8772 |
| 0, 1.25 V | 536.17 | 473.81 | 0.8837 |
| 8, 0.85 V | 791.96 | 708.90 | 0.8951 |
| 16, 0.85 V | 1053.82 | 958.36 | 0.9094 |
| 31, 0.45 V | 1259.58 | 1156.90 | 0.9185 |
| 31, 1.25 V | 1534.97 | 1423.65 | 0.9275 |

0.877..0.928 (the first sizes, drawn and schematic, commit d444113: 0.780..0.876; the first draw of these sizes,
not committed, with the pair's dummies on the tail: 0.680..0.812, the failure note named above). Split at band 8, 0.85 V (by hand, the same deck on edited
ring_core netlists, build/run/core2/probe): the schematic without its wire capacitors runs at 847.06 MHz, the
extraction with every capacitor removed at 872.21 (1.030): the drawn devices are now 3 % faster than the
schematic's (the loads' 8 um fingers carry less drain diffusion than single 24 um devices: 864.87 MHz with only
the loads as drawn). All of the factor is the wiring: 33 fF a node against the schematic's 15, on a node whose
devices grew with the pair.

Block alone (ring_alone's deck by hand through benches/ngspice.py, on the extraction of commit 2ff2009 with
ring_bias's schematic netlist, 2026-12-22, build/run/core2/alone/CORNER; signoff's own ring_alone rows need
ring_bias's extraction):

| corner | band 0 at 0.45 V, MHz (row: <= 600) | band 31 at 1.25 V, MHz (row: >= 800) | ring current at band 31, mA |
|---|---|---|---|
| tt | 280.81 | 1456.60 | 4.022 |
| ss_hot | 238.88 | 1110.88 | 3.488 |
| ff_cold | 388.13 | 1990.21 | 4.713 |
| sf_cold | 306.90 | 1337.76 | 3.780 |
| fs_hot | 383.55 | 1363.58 | 3.977 |

Not run on this stage: the phases bench, the ring bench in plarx_ring, the extraction factor at the other
four corners, anything with ring_bias's own extraction. The first stage's figures (phase spacing without
mismatch, the ring bench's bands by corner, the extraction factor at five corners) are in the block note's history
(docs/blocks/ring_core.md at commit 6a3ab52); those of the first screening sizes' draw at commit b669daa.

The loop is designed from the measured gain: calibration's gain counts set the pump's trim from the
extracted ring's K_vco, so the bandwidth follows without a change to the filter; the bands are re-centred on
the drawn ring (DR-6) once ring_bias is drawn too.
