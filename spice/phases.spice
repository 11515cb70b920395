* phases: nine phase_buf on the ring's four pairs: eight phases 45 degrees apart and the divider's clock.
* Every ring node sees the same load (DR-5): each node drives one M1 and one M2 gate of the phase buffers,
* and buffer #9 (the divider's clock, on p0/n0) adds one more input to pair 0, so pairs 1..3 carry a dummy
* phase_buf, the same cell with buffer #9's output load: its input load is the divider buffer's, edge for edge
* (the Miller swing of its pair included), at buffer #9's 0.27 mW each (benches/blocks/phase_buf_tt.sp).
* Loads here: 10 fF estimated wire on each routed buffer output under `wire`; the lanes and route
* (lanes x c_lane + c_route on ph0..ph7) and the divider's port are added by the deck above.
.param wire=1
.subckt phases vdd vss en p0 p1 p2 p3 n0 n1 n2 n3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dclk
xb0 vdd vss en p0 n0 ph0 phase_buf   ; 0 degrees
xb1 vdd vss en p1 n1 ph1 phase_buf   ; 45 degrees
xb2 vdd vss en p2 n2 ph2 phase_buf   ; 90 degrees
xb3 vdd vss en p3 n3 ph3 phase_buf   ; 135 degrees
xb4 vdd vss en n0 p0 ph4 phase_buf   ; 180 degrees: pair 0 crossed
xb5 vdd vss en n1 p1 ph5 phase_buf   ; 225 degrees
xb6 vdd vss en n2 p2 ph6 phase_buf   ; 270 degrees
xb7 vdd vss en n3 p3 ph7 phase_buf   ; 315 degrees
xb8 vdd vss en p0 n0 dclk phase_buf  ; buffer #9: the divider's clock, in phase with ph0
xd1 vdd vss en p1 n1 dd1 phase_buf  ; dummy: copies buffer #9's input load onto pair 1
xd2 vdd vss en p2 n2 dd2 phase_buf  ; dummy: copies it onto pair 2
xd3 vdd vss en p3 n3 dd3 phase_buf  ; dummy: copies it onto pair 3
cw0 ph0 vss {10f*wire}   ; estimated wire on each routed buffer output
cw1 ph1 vss {10f*wire}
cw2 ph2 vss {10f*wire}
cw3 ph3 vss {10f*wire}
cw4 ph4 vss {10f*wire}
cw5 ph5 vss {10f*wire}
cw6 ph6 vss {10f*wire}
cw7 ph7 vss {10f*wire}
cw8 dclk vss {10f*wire}
cdd1 dd1 vss {16f+15f*wire}   ; each dummy's output carries buffer #9's load: the divider's clock input (16.2 fF,
cdd2 dd2 vss {16f+15f*wire}   ; docs/blocks/phase_buf.md) and its estimated wire (10 fF here, 5 fF in plarx_ring);
cdd3 dd3 vss {16f+15f*wire}   ; an open output node cost ff_cold twice the Newton iterations a step
.ends
