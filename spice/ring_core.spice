* ring_core: four differential stages; phases p0..p3, n0..n3 are 45 degrees apart
* Each stage has a band tail (gate vtb, ring_bias's filtered band path), a control tail (vtc) and a header (slp).
* Each stage's outp follows its inp. The loop is closed with inputs crossed once (x1), the one inversion
* that a differential four-stage ring needs; every node delays the previous one by T/8.
* Wire loads: 15 fF estimated on each ring node under `wire` (1 = on): the schematic's estimate of the inner
* route, kept for comparison with the drawn ring (layout/ring_core.tcl), whose extraction the benches simulate
* (extracted: 31.4..33.3 fF of wiring a node, `make extract`'s ring_core part at commit 2ff2009, 2026-12-22;
* the block note ring_core, section Drawn).
.param wire=1
.subckt ring_core vdd vss vtb vtc slp p0 p1 p2 p3 n0 n1 n2 n3
x1 vdd vss vtb vtc slp n3 p3 p0 n0 ring_stage   ; inputs crossed: the ring's one inversion
x2 vdd vss vtb vtc slp p0 n0 p1 n1 ring_stage   ; 45 degrees after stage 1
x3 vdd vss vtb vtc slp p1 n1 p2 n2 ring_stage   ; 90 degrees after stage 1
x4 vdd vss vtb vtc slp p2 n2 p3 n3 ring_stage   ; 135 degrees after stage 1; feeds stage 1 crossed
cw0 p0 vss {15f*wire}   ; estimated wire on each ring node (route to the three phase_buf inputs on it: two of the eight phase buffers and buffer #9 or a dummy, and the next stage)
cw1 p1 vss {15f*wire}
cw2 p2 vss {15f*wire}
cw3 p3 vss {15f*wire}
cw4 n0 vss {15f*wire}
cw5 n1 vss {15f*wire}
cw6 n2 vss {15f*wire}
cw7 n3 vss {15f*wire}
.ends
