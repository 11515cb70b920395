# ring_core: four-stage differential ring (ring_stage x 4)

Ports `vdd vss vtb vtc slp p0 p1 p2 p3 n0 n1 n2 n3` (spice/ring_core.spice); leaf `ring_stage` with ports
`vdd vss vtb vtc slp inp inn outp outn` (cells/ring_stage.sch). Budget 3.4 mW at 800 MHz (architecture, Noise and
matching). 9 MOSFETs a stage, 36 in the ring. Drawn: layout/ring_core.tcl (the script's head gives the floor plan).

In the loop it is the oscillator. Four differential delay stages, closed with the inputs crossed once (stage x1
takes n3/p3): each stage delays by T/8, so p0..p3 and n0..n3 are the eight phases, 45 degrees apart. The frequency
is set by each stage's tail current, the sum of two tails: the band tail M7 mirrors ring_bias's band diode through
the band path's 7 kHz low-pass (gate vtb), the control tail M8 its control diode (gate vtc), which moves with
vctrl. The header MH (gate slp) opens the stage's supply in standby, so the ring stops while vtb and vtc stay put
(DR-21). Each ring node drives the next stage, one M1 and one M2 gate of the phase buffers (phases k and k+4) and
one more buffer input (buffer #9 on pair 0, a dummy phase_buf on pairs 1..3): the same load on every pair (DR-5).
The schematic adds 15 fF of estimated wire a node under `wire`; the benches simulate the drawn ring extracted.
History: docs/failures/ring-core-layout-*.md, ring-*.md, jitter-bias-path-over-budget.md (Attempt 3).

## Sizes and their reasons (as beside each device in the schematic)

| device | size | reason |
|---|---|---|
| M1, M2 input pair | nfet_01v8_lvt W=40 L=0.15 | ten times the second cut: its gates are most of the ring node's capacitance, so the ring draws 2.6 mW at 800 MHz (1.27 before) and its own noise falls (c 2.5e-15 s against 3.3e-15 at W=16, tt, N = 12); Lmin for speed; lvt leaves the tails 0.2 V more headroom at the top band |
| M5, M6 diode loads | pfet_01v8_lvt W=24 L=0.35 | set the swing (0.51 V at 800 MHz); twice the second cut (W=48 cut the swing to 0.39 V and added their own capacitance); lvt keeps the low level high for the next pair's tail |
| M3, M4 cross-coupled | pfet_01v8_lvt W=8 L=0.35 | 1/3 of the diode: the latch's loop gain stays near 1/3, the ring never latches (skewed corners included) |
| M7 band tail | nfet_01v8 W=64 L=1 nf=8 | 7.6 x ring_bias's band diode (W=8.4 L=1); L=1: its flicker is what a current-tuned ring upconverts most |
| M8 control tail | nfet_01v8 W=64 L=1 nf=8 | 0.94 x ring_bias's control diode (W=68 L=1): the share that moves with vctrl |
| MH header | pfet_01v8 W=96 L=0.15 nf=8 | on (slp low) with about 20 mV across it at 800 MHz, off in standby; regular Vt: the lvt PMOS has no L=0.15 |

## Measured (the present cells)

| figure | value | run |
|---|---|---|
| wire-loaded schematic, ideal 10 uA into ib_in, nine loaded buffers and three dummies: f at 0.35 / 0.85 / 1.35 V, bands 0 / 9 / 31 | 295.0 / 442.7 / 576.5, 670.5 / 836.5 / 987.5, 1246.6 / 1442.2 / 1602.5 MHz | `RUN_TAG=docs/ring python3 benches/blocks/ring_tt.py --bands 0,9,31 --vc 0.35,0.85,1.35` (build/run/docs/ring/, 2026-12-22) |
| the same at 0.85 V, bands 0 / 9 / 31: ring_core power; swing; largest spacing error | 1.226 / 2.793 / 6.163 mW; 1.164..1.600 / 1.008..1.543 / 0.798..1.474 V; 1.74 / 0.85 / 0.63 ps | the same |
| drawn: size; a stage | 44.4 x 113.3 um, 5070 um^2; 16.70 x 51.25 um | signoff's ring_core.area_um2, `signoff run signoff/ring.toml --only drc,lvs,pex,faults`, commit 2ff2009, 2026-12-22 |
| drawn: DRC (Magic, KLayout); LVS; the planted layout fault | 0 and 0; 36 devices and 13 ports match; caught | the same, and `signoff run signoff/ring.toml` at commit 32666db (README, Results) |
| drawn: extracted wiring, all; a ring node (weighted mean, spread) | 741.2 fF; 31.38..33.30 fF (32.96, 2.50) | `make extract`, commit 2ff2009, summed by node by hand (build/run/core2/nodecap.py, not committed) |
| extracted over wire-loaded schematic at tt, bands 0..31, 0.45..1.25 V (ring_bias as its schematic on both sides) | 0.877..0.928 (708.90 against 791.96 MHz at band 8, 0.85 V) | `python3 benches/xfactor.py --corner tt`, commit 2ff2009 (build/run/xfactor/tt) |
| the ring in the PLL (extracted): band 0 at 0.45 V / band 31 at 1.25 V over the five corners | 237.95..385.94 / 1088.67..1948.60 MHz | signoff run at commit 32666db, 2026-12-22 (README, Results) |
| in the loop at tt, N = 16, 800 MHz (plan 3.4 mW) | 3.160 mW | the same |
| jitter at N = 12, the ring's own share, five corners (estimate) | 6.60..12.76 ps (sf_cold) | the same |

## Drawn

layout/ring_core.tcl places the four stages in a 2 x 2 around one channel in which every ring node is one
full-width track with two drops across it: every stage-to-stage link has the same length, neighbours are 45 deg
apart, and every node carries the same wiring within 1 fF (DR-5's equal load holds). The device sizes are
variables at the script's top; the rest follows from them. The record of the drawing (node capacitance by node,
one stage alone, the pair's 10 um units against one 40 um finger, the split of the extraction factor, the block
alone by corner) is in docs/failures/ring-core-layout-scaled-stage-node-capacitance.md; the earlier drawings' in
ring-core-layout-wire-capacitance.md and ring-core-layout-dummy-junction-area.md.

## Before changing a size

Any size, the wire parameter or the phase buffers' load: benches/blocks/ring_tt.py, then the ring and model
benches at five corners. The tails' ratios to ring_bias's diodes (7.6 and 0.94): the bank and the V-to-I are scaled
to them. The latch ratio M3/M5 (1/3) guards the skewed corners against latching. The drawing: make layout,
`signoff run signoff/ring.toml`, make extract, benches/xfactor.py.

## Weak

Its own noise: 6.6..12.8 ps of the jitter estimate at N = 12 against the 6.5 ps line, most of it from the tails,
whose overdrive the pair's common source bounds (DR-20). The input pair is at Lmin (flicker), forced by speed.
The headers leak 367.5 nA in standby at ss_hot (15.0 nA at tt; ring_wake_tt.sp, ring_bias's table).
