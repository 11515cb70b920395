* phases (behavioural stand-in until spice/phases.spice is written): eight phase buffers and the
* divider's ninth, each output with its estimated 10 fF wire load under `wire` (top deck's parameter).
* ph_k = buffer(p_k, n_k) and ph_(k+4) = buffer(n_k, p_k): ph_j lags ph0 by j x 45 deg; dclk copies ph0.
.subckt phases vdd vss en p0 p1 p2 p3 n0 n1 n2 n3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dclk
xb0 vdd vss en p0 n0 ph0 phase_buf
xb1 vdd vss en p1 n1 ph1 phase_buf
xb2 vdd vss en p2 n2 ph2 phase_buf
xb3 vdd vss en p3 n3 ph3 phase_buf
xb4 vdd vss en n0 p0 ph4 phase_buf
xb5 vdd vss en n1 p1 ph5 phase_buf
xb6 vdd vss en n2 p2 ph6 phase_buf
xb7 vdd vss en n3 p3 ph7 phase_buf
xb8 vdd vss en p0 n0 dclk phase_buf   ; the divider's buffer, on the same tap as ph0
cw0 ph0 vss {10f*wire}
cw1 ph1 vss {10f*wire}
cw2 ph2 vss {10f*wire}
cw3 ph3 vss {10f*wire}
cw4 ph4 vss {10f*wire}
cw5 ph5 vss {10f*wire}
cw6 ph6 vss {10f*wire}
cw7 ph7 vss {10f*wire}
cw8 dclk vss {10f*wire}
.ends
