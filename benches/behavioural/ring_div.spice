* ring_div (behavioural, for the loop bench's settling runs only): the ring, its phase buffers and the
* divider in one, fitted to the corner's block benches. XSPICE event models, so that the solver steps to
* each edge (a breakpoint) and takes long steps between them: the b-source phase integrator it replaced
* needed a largest step of 25 ps the whole run through, for 3.5 to 4.5 times the cost (docs/failures/
* loop-settle-run-cost.md).
* The ring is d_osc: its frequency piecewise-linear in vctrl through eight points (v0..v7 ascending,
* f0..f7), held flat beyond the outer ones (a flat segment 0.1 V wide is added at each end). It runs
* from t = 0, its rising edges at (k + 1/2) / f while vctrl is held, so its phase at the release follows
* from the held vctrl. The divider is d_fdiv: rst_n is taken on a ring rising edge (d_dff), so no counted
* pulse is cut short, and the first fb edge comes on the n-th ring rising edge after the release, then one
* every n, high for one ring cycle, as the transistor divider's (docs/blocks/div.md). fb crosses vdd/2
* tdiv after the ring edge, in the middle of its linear ramp of tr (1 ps later, as measured alone in
* tests/test_loop_bench.py).
.subckt ring_div vdd vss vctrl rst_n fb v0=0.35 v1=0.55 v2=0.85 v3=1.15 v4=1.35 v5=1.4 v6=1.5 v7=1.6
+ f0=600e6 f1=700e6 f2=800e6 f3=900e6 f4=1e9 f5=1e9 f6=1e9 f7=1e9 n=16 tdiv=300p tr=100p
bc c vss v = v(vctrl,vss)
aosc %v(c) osc osc_m
.model osc_m d_osc(cntl_array=[{v0-0.1} {v0} {v1} {v2} {v3} {v4} {v5} {v6} {v7} {v7+0.1}]
+ freq_array=[{f0} {f0} {f1} {f2} {f3} {f4} {f5} {f6} {f7} {f7}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-15 fall_delay=1e-15)
brn rn vss v = v(rst_n,vss)/v(vdd,vss)   ; rst_n as a share of vdd
arst [rn] [rel] rel_m
.model rel_m adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-15 fall_delay=1e-15)
arun rel osc NULL NULL run NULL run_m   ; the release taken on a ring rising edge: none is cut short
.model run_m d_dff(clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15)
agate [osc run] clk gate_m
.model gate_m d_and(rise_delay=1e-15 fall_delay=1e-15)
adiv clk fbd div_m
.model div_m d_fdiv(div_factor={n} high_cycles=1 i_count=1 rise_delay={max(1e-15, tdiv-tr/2)}
+ fall_delay={max(1e-15, tdiv-tr/2)})
adac [fbd] [u] dac_m
.model dac_m dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise={tr} t_fall={tr})
bfb fb vss v = v(vdd,vss)*v(u,vss)
.ends
