# div: fb one clk edge early and two clk periods wide

Symptom. In the first prototype (run folder only, before cells/div.sch was drawn) the first fb
rising edge came on clk edge 11 after rst_n rose, not 12 (N = 12, 1.6 GHz). fb also stayed high
for two clk periods. At its middle clk edge the 9T retime flop then had a 1-to-1 transition,
where its output dips. Into the pfd such a dip could read as a second edge.

Cause. The retime stage-1 function was NOR(y2, y3, ub), with ub = !u. A TSPC flop's output is its
stage-1 function at the clk edge, so this passed state 100 while u was HIGH. That is the edge
right after the counter's step, the opposite of the intended mask. fb rose one edge early and
stayed for both clk periods of state 100.

Fix. Mask with pclk (u through two inverters, not inverted): fb' = NOR(y2, y3, pclk). The edge
after each counter step is masked. fb rises on the second clk edge of state 100, which makes the
first fb edge the N-th clk edge after the release. It stays high for one clk period, so no 1-to-1
transition reaches the pfd. pclk has a strong driver and adds hold margin against the counter step.

Shown fixed. benches/blocks/div_tt.sp: first_fb_edge = N and N exact for s = 0..4 at
0.4..1.6 GHz. benches/blocks/div_reset_tt.sp: first fb on edge 12 (13 within 0.12 ns of a clk
edge), every later period 12.
