# ring_core: four-stage differential ring (ring_stage x 4)

Ports `vdd vss vtail p0 p1 p2 p3 n0 n1 n2 n3` (spice/ring_core.spice); leaf `ring_stage` with ports
`vdd vss vtail inp inn outp outn` (cells/ring_stage.sch). Budget 3.4 mW extracted at 800 MHz, so about
2.5 mW for the wire-loaded schematic. First cut; its frequency at the five corners and both temperature ends, with ring_bias's second cut, is at the end of this note.

## What it does in the loop

Four differential delay stages in a loop, closed with the inputs crossed once (stage x1 takes n3/p3):
the one inversion a differential four-stage ring needs. Each stage delays by T/8, so p0..p3 and n0..n3
are the eight phases, 45 degrees apart (p_k leads n_k by 180 degrees). The frequency is set by the tail
current: vtail comes from ring_bias's tail diode (W=6 L=0.5), which each stage's tail (W=24 L=0.5)
mirrors by 4, so a stage carries 8 I_B (I_B: ring_bias's summed band and vctrl current).

Each ring node drives the next stage's gate, one M1 and one M2 gate of the phase buffers (phase k and
k+4), and one more buffer input (buffer #9 on pair 0, a dummy phase_buf on pairs 1..3): the same load on
every pair (DR-5). The level above adds 15 fF of estimated wire per node under `wire` (1 = on).

## Sizes and their reasons (each beside its device in the schematic)

| device | size | reason |
|---|---|---|
| M1, M2 input pair | nfet_01v8_lvt W=4 L=0.15 | Lmin: at L=0.3 the loaded ring tops out near 1.06 GHz, short of 1.3 GHz (docs/failures/ring-input-pair-2lmin-too-slow.md); lvt gives the tail 0.2 V more headroom at the top band |
| M7 tail | nfet_01v8 W=24 L=0.5 nf=4 | 4 x the tail diode; Vov about 0.2 V so it stays saturated at the top band (docs/failures/ring-tail-in-triode.md); L = 3.3 Lmin for flicker, the tail being what a current-tuned ring upconverts most |
| M5, M6 diode loads | pfet_01v8_lvt W=12 L=0.35 | set the swing (0.47 V at 800 MHz); lvt keeps the low level near 1.05 V (docs/failures/ring-regular-pmos-load-too-slow.md); L=0.35 is the lvt minimum |
| M3, M4 cross-coupled | pfet_01v8_lvt W=4 L=0.35 | 1/3 of the diode: the latch's loop gain stays near 1/3 at equal current density (below one at every corner by a wide margin), the stage gain rises and the edges sharpen |

7 MOSFETs a stage, 28 in the ring.

## Measured at tt (wire-loaded schematic, nine loaded buffers and three dummies, ideal 10 uA into ib_in)

Deck benches/blocks/ring_tt.sp, swept by benches/blocks/ring_tt.py (`--all`: bands 0..31 at 0.35,
0.85 and 1.35 V; `--bands ... --vc ...` for other points), every run with `set ngbehavior=hsa` as
signoff runs the kit; run folders build/run/ring_tt/.

| figure | value | deck |
|---|---|---|
| range over bands 0..31, vctrl 0.35..1.35 V | 363.0 .. 1495.6 MHz (band 0 at 0.35 V, band 31 at 1.35 V) | ring_tt.py --all |
| 800 MHz point | band 9, vctrl 0.85 V: 801.1 MHz | ring_tt.py --all |
| 600 MHz point | band 3 at 0.85 V: 566.5 MHz (600 near 1.04 V); band 4 at 0.85 V: 634.3 MHz (600 near 0.71 V) | ring_tt.py --all |
| K_vco, chord 0.55..1.15 V (what the logic measures) | band 3: 177 MHz/V; band 4: 241; band 9: 255 | ring_tt.py --bands 3,4,9 --vc 0.55,0.85,1.15 |
| K_vco end to end (f(1.35) - f(0.35)), bands 2..13 (those holding 600..800 MHz) | 166 .. 262 MHz/V | ring_tt.py --all |
| band span over 0.35..1.35 V, as a share of f(0.85) | 25.2 % (band 15) .. 43.0 % (band 0) | ring_tt.py --all |
| overlap of adjacent bands, (f_b(1.35) - f_b+1(0.35)) / (f_b+1(0.85) - f_b(0.85)) | least 139 % (bands 15/16); least 189 % among bands 2..13 (3/4) | ring_tt.py --all |
| ring power at 800 MHz (band 9, 0.85 V) | 1.265 mW (0.703 mA; 2.5 mW budget) | ring_tt.py --all |
| ring power at the top (band 31, 1.35 V) | 3.79 mW at 1495.6 MHz (not budgeted) | ring_tt.py --all |
| swing of p0 at 800 MHz | 1.058 .. 1.527 V (0.47 V single-ended, 0.94 V differential peak-to-peak); common mode 1.264 V | ring_tt.py --all |
| swing, band 0 at 0.35 V / band 31 at 1.35 V | 1.230 .. 1.590 V / 0.764 .. 1.498 V | ring_tt.py --all |
| vtail at 800 MHz | 0.782 V | ring_tt.py --all |
| largest error of the eight phase spacings at 800 MHz, no mismatch | 1.88 ps (T/8 = 156 ps) | ring_tt.py --all |
| the same over all bands and vctrl | 0.80 ps (band 31 at 1.35 V) .. 4.75 ps (band 0 at 0.35 V, 363 MHz) | ring_tt.py --all |
| with cells/bias_gen feeding ib_in (band 9) | 727.5 / 804.0 / 880.1 MHz at 0.55 / 0.85 / 1.15 V: K 254 MHz/V (ideal 10 uA: 724.3 / 801.1 / 877.4) | ring_tt.py --biasgen --bands 9 --vc 0.55,0.85,1.15 |
| wire loads off (wire=0), band 9, 0.85 V | 1048.8 MHz (a check that a deck's later `.param wire` reaches the 15 fF and 10 fF loads) | ring_tt.sp with wire=0, by hand (build/run/ring/wire0) |
| standby (en low), ring supply | 0.043 nA | ring_run.sh ring_wake_tt.sp |
| wake: ring frequency within 1 % of final after en rises (band 9, 0.85 V) | 9.0 ns (final 801.1 MHz) | ring_run.sh ring_wake_tt.sp |

Band by band (ring_tt.py --all, MHz):

| band | f at 0.35 V | f at 0.85 V | f at 1.35 V | span | overlap with next |
|---|---|---|---|---|---|
| 0 | 363.0 | 456.4 | 559.4 | 43.0 % | 389 % |
| 1 | 408.1 | 495.3 | 592.8 | 37.3 % | 392 % |
| 2 | 449.8 | 531.8 | 624.6 | 32.9 % | 391 % |
| 3 | 489.0 | 566.5 | 655.1 | 29.3 % | 189 % |
| 4 | 527.0 | 634.3 | 752.2 | 35.5 % | 632 % |
| 5 | 562.0 | 664.4 | 778.0 | 32.5 % | 635 % |
| 6 | 595.2 | 693.2 | 802.8 | 29.9 % | 630 % |
| 7 | 626.9 | 721.1 | 826.9 | 27.7 % | 307 % |
| 8 | 658.1 | 776.1 | 904.2 | 31.7 % | 868 % |
| 9 | 687.3 | 801.1 | 925.3 | 29.7 % | 872 % |
| 10 | 715.2 | 825.2 | 945.8 | 27.9 % | 870 % |
| 11 | 742.3 | 848.6 | 965.7 | 26.3 % | 418 % |
| 12 | 769.1 | 895.6 | 1031.3 | 29.3 % | 1107 % |
| 13 | 794.3 | 917.0 | 1049.1 | 27.8 % | 1119 % |
| 14 | 818.6 | 937.6 | 1066.4 | 26.4 % | 1110 % |
| 15 | 842.2 | 957.8 | 1083.4 | 25.2 % | 139 % |
| 16 | 871.1 | 1110.1 | 1325.3 | 40.9 % | 2718 % |
| 17 | 893.2 | 1126.0 | 1336.1 | 39.3 % | 2703 % |
| 18 | 914.5 | 1141.6 | 1346.5 | 37.8 % | 2705 % |
| 19 | 935.4 | 1156.8 | 1356.7 | 36.4 % | 1296 % |
| 20 | 956.2 | 1187.7 | 1389.7 | 36.5 % | 2914 % |
| 21 | 975.9 | 1201.9 | 1398.5 | 35.2 % | 2924 % |
| 22 | 995.0 | 1215.7 | 1406.9 | 33.9 % | 2891 % |
| 23 | 1013.7 | 1229.3 | 1415.1 | 32.7 % | 1401 % |
| 24 | 1032.5 | 1256.6 | 1440.8 | 32.5 % | 3100 % |
| 25 | 1050.2 | 1269.2 | 1447.7 | 31.3 % | 3116 % |
| 26 | 1067.5 | 1281.4 | 1454.2 | 30.2 % | 3107 % |
| 27 | 1084.5 | 1293.3 | 1460.6 | 29.1 % | 1484 % |
| 28 | 1101.5 | 1317.5 | 1480.6 | 28.8 % | 3299 % |
| 29 | 1117.7 | 1328.5 | 1485.8 | 27.7 % | 3325 % |
| 30 | 1133.4 | 1339.1 | 1490.8 | 26.7 % | 3288 % |
| 31 | 1148.8 | 1349.5 | 1495.6 | 25.7 % |  |

## Quick look at the corners (not a corner sweep)

ring_tt.py --corner C (the corner's kit header; ideal 10 uA into ib_in, so bias_gen's own corner
drift is not in it), three points each:

| corner | band 0 at 0.35 V | band 9 at 0.85 V | band 31 at 1.35 V | spacing error at band 9 | phase duty at band 9 |
|---|---|---|---|---|---|
| tt | 363.0 MHz | 801.1 MHz | 1495.6 MHz | 1.88 ps | 0.489..0.496 |
| ss_hot | 339.2 | 712.6 | 1150.4 | 1.82 ps | 0.507..0.512 |
| ff_cold | 420.0 | 932.2 | 1871.7 | 1.72 ps | 0.480..0.488 |
| sf_cold | 323.8 | 870.5 | 1219.4 | 3.22 ps | 0.380..0.397 |
| fs_hot | 521.0 | 880.5 | 1436.5 | 0.75 ps | 0.529..0.532 |

The ring oscillates at every corner and point (the latch never wins, sf_cold and fs_hot included), and
600..800 MHz lies inside the bands at each. Weak: the top at ss_hot (1150 MHz; an extracted ring at
0.45..0.8 of it would not reach 800 MHz at the lower factors: the bank's top current will need to
grow when the drawn ring pins the factor), and sf_cold, where the ring's common mode falls to
0.9..1.07 V (slow lvt NMOS pair, fast PMOS loads) and the phase buffers' duty cycle drops to 0.29..0.46.

## What a reader must not change without re-running

- Any size here, the wire parameter or the load of the phase buffers: benches/blocks/ring_tt.py --all
  (range, span, overlap, K) and benches/blocks/ring_run.sh phase_buf_tt.sp.
- The ratio of M7 to ring_bias's M21 (4): the bank is scaled to it.
- The latch ratio M3/M5 (1/3): it guards the skewed corners (sf_cold, fs_hot) against latching.

## What is weak, and what to expect at corners

- Power and noise: the ring uses 1.27 mW of its 2.5 mW at 800 MHz. Its phase noise has not been
  simulated yet (the ISF and .noise runs belong to the jitter estimate); if the ring's share of the
  jitter is short, scale every ring width and the tail ratio by 1.5 (about -1.8 dB) within the budget.
- The input pair is at Lmin (flicker), forced by the 1.3 GHz top.
- An extracted ring runs at 0.45..0.8 of this schematic: the bands will be re-centred on the drawn ring
  (DR-6); the top band (1496 MHz at tt) leaves 15 % above the 1300 MHz target.
- Corners: ss_hot will be slower (the top band lower, perhaps under 1.3 GHz: the bank's top current
  may have to grow); sf_cold (slow NMOS, fast PMOS) is the case for the latch ratio; ff_cold the
  fastest, the bottom band may sit above 400 MHz there.
- The p and n nodes of each pair carry slightly different buffer loads (the M1 gate of buffer #9 or the
  dummy is 4.9 fF, an M2 gate with its Miller swing 12.1 fF): p nodes 21.9 fF, n nodes 29.1 fF of buffer
  load. That is the likely main part of the 1.88 ps spacing error above (not separated by a run); see
  docs/blocks/phase_buf.md for the fixes on offer.

## With ring_bias's second cut and bias_gen's own current

The tables above came from the first cut of ring_bias with an ideal 10 uA. With the second cut, through
spice/plarx_ring with bias_gen feeding it (benches/blocks/ring_sweep.py, build/run/ringbias/fin_tt_a1,
fin_tt_a2, fin_tt_b, 2026-12-21), tt 27 C, MHz:

| band | 0.45 V | 0.85 V | 1.25 V | band | 0.45 V | 0.85 V | 1.25 V |
|---|---|---|---|---|---|---|---|
| 0 | 401.7 | 525.0 | 634.6 | 16 | 941.5 | 1048.3 | 1146.8 |
| 1 | 447.7 | 562.4 | 665.6 | 17 | 959.7 | 1063.2 | 1159.1 |
| 2 | 488.1 | 595.8 | 693.8 | 18 | 977.3 | 1077.7 | 1171.1 |
| 3 | 525.2 | 626.9 | 720.2 | 19 | 994.6 | 1092.1 | 1183.0 |
| 4 | 590.9 | 706.1 | 810.7 | 20 | 1026.8 | 1131.5 | 1227.7 |
| 5 | 621.7 | 731.6 | 832.1 | 21 | 1042.9 | 1144.5 | 1238.3 |
| 6 | 650.8 | 755.9 | 852.6 | 22 | 1058.5 | 1157.3 | 1248.7 |
| 7 | 678.7 | 779.3 | 872.5 | 23 | 1073.9 | 1170.0 | 1258.9 |
| 8 | 730.1 | 842.1 | 944.5 | 24 | 1102.2 | 1204.3 | 1297.2 |
| 9 | 754.8 | 862.5 | 961.6 | 25 | 1116.6 | 1215.8 | 1306.3 |
| 10 | 778.5 | 882.3 | 978.0 | 26 | 1130.6 | 1227.1 | 1315.2 |
| 11 | 801.6 | 901.6 | 994.4 | 27 | 1144.4 | 1238.2 | 1323.9 |
| 12 | 844.7 | 954.2 | 1055.0 | 28 | 1169.8 | 1268.5 | 1356.6 |
| 13 | 865.5 | 971.5 | 1069.2 | 29 | 1182.6 | 1278.7 | 1364.3 |
| 14 | 885.7 | 988.2 | 1083.2 | 30 | 1195.3 | 1288.6 | 1371.7 |
| 15 | 905.5 | 1004.6 | 1097.0 | 31 | 1207.6 | 1298.4 | 1379.0 |

Range over bands 0..31 and 0.35..1.35 V at tt: 368.9 .. 1396.6 MHz (DR-6: 400..1300). The 800 MHz point
lies in band 7 at 0.94 V (band 8 at 0.85 V: 842.1 MHz). At the top the ring itself saturates where the
NMOS pair is slow and cold: near 1240 MHz at sf_cold (band 31 falls from 1242.4 to 1239.3 MHz over
1.15..1.35 V) and near 1020 MHz at ss_cold; hot, the ring's gain over the last 0.1 V of vctrl falls to
0.72 of the band's chord at fs_hot. Corner figures: the ring_bias block note, section Figures by corner.

## Drawn: layout/ring_core.tcl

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
mismatch, the ring bench's bands by corner, the extraction factor at five corners) are in this file's history
(commit 6a3ab52); those of the first screening sizes' draw at commit b669daa.

The loop is designed from the measured gain: calibration's gain counts set the pump's trim from the
extracted ring's K_vco, so the bandwidth follows without a change to the filter; the bands are re-centred on
the drawn ring (DR-6) once ring_bias is drawn too.
