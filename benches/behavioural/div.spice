* div (behavioural, XSPICE): N = 12 + s, s = s2 s1 s0 = 0..4; rst_n low holds fb low.
* A 4-bit synchronous counter q3..q0 counts up on clk and, from 15, loads L = 16 - N = 4 - s; reset
* also loads L. fb is the terminal count (q = 15) retimed by a clk flip-flop: one clk period high,
* on the N-th clk edge after rst_n rises and every N edges after (as the transistor divider).
* Next state d = (q + 1) or (tc and L): q + 1 is 0000 at 15, where tc = q3 q2 q1 q0.
* L = 4 - s: L2 = s2' s1' s0', L1 = s2' (s1 xor s0), L0 = s2' s0 (s = 5..7 read as 4).
* Delays explicit (XSPICE defaults are 1 ns): 1 ps in the counter, so its events bunch at the clock
* edge; clk to fb 100 ps in one buffer. fb leaves through a dac_bridge with a 1 ps edge, so the
* pfd's adc_bridge reads it at the bridge's own break points: its timing is exact. (clk itself is
* read at the simulator's time points: see loop_behav.sp on the step.)
.subckt div vdd vss clk rst_n s2 s1 s0 fb
aadc [clk rst_n s2 s1 s0] [dclk drstn ds2 ds1 ds0] div_adc   ; logic at 0.9 V
arst drstn drst div_inv
ans2 ds2 ns2 div_inv
ans1 ds1 ns1 div_inv
ans0 ds0 ns0 div_inv
al2 [ns2 ns1 ns0] l2 div_and        ; L2: s = 0
ax10 [ds1 ds0] x10 div_xor
al1 [ns2 x10] l1 div_and            ; L1: s = 1, 2
al0 [ns2 ds0] l0 div_and            ; L0: s = 1, 3
anl2 l2 nl2 div_inv
anl1 l1 nl1 div_inv
anl0 l0 nl0 div_inv
as2 [drst l2] set2 div_and          ; reset loads L: set the bits of L, clear the others
as1 [drst l1] set1 div_and
as0 [drst l0] set0 div_and
ar2 [drst nl2] clr2 div_and
ar1 [drst nl1] clr1 div_and
ar0 [drst nl0] clr0 div_and
aq0 d0 dclk set0 clr0 q0 nq0 div_ff
aq1 d1 dclk set1 clr1 q1 NULL div_ff
aq2 d2 dclk set2 clr2 q2 NULL div_ff
aq3 d3 dclk NULL drst q3 NULL div_ff
ax1 [q1 q0] i1 div_xor              ; q + 1, bit 1
aa10 [q1 q0] a10 div_and
ax2 [q2 a10] i2 div_xor             ; q + 1, bit 2
aa210 [q2 q1 q0] a210 div_and
ax3 [q3 a210] d3 div_xor            ; q + 1, bit 3 (L3 = 0)
atc [q3 q2 q1 q0] tc div_and        ; terminal count, 15
at0 [tc l0] t0 div_and
at1 [tc l1] t1 div_and
at2 [tc l2] t2 div_and
ad0 [nq0 t0] d0 div_or              ; q + 1, bit 0 is q0'
ad1 [i1 t1] d1 div_or
ad2 [i2 t2] d2 div_or
afb tc dclk NULL drst fbq NULL div_ff   ; fb retimed by clk
aout fbq fbd div_out                ; clk to fb: 100 ps
adac [fbd] [fb] div_dac
.model div_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model div_dac dac_bridge(out_low=0 out_high=1.8 t_rise=1p t_fall=1p)
.model div_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model div_inv d_inverter(rise_delay=1p fall_delay=1p)
.model div_and d_and(rise_delay=1p fall_delay=1p)
.model div_or d_or(rise_delay=1p fall_delay=1p)
.model div_xor d_xor(rise_delay=1p fall_delay=1p)
.model div_out d_buffer(rise_delay=100p fall_delay=100p)
.ends
