* plarx_ring: the oscillator side of Plarx as the PLL holds it: bias_gen, ring_bias, ring_core, the nine
* phase buffers with their dummies, the divider, and every load they drive (DR-5). The ring bench and the
* loop bench both simulate this very subcircuit, so the ring is measured with the loads it has in the PLL.
* Each block but the divider has its own supply branch through a 0 V ammeter (vi_*): one run gives power by
* block, the divider's as the rest of the supply's current. An ammeter on the divider cost twice the Newton
* iterations a time point at -40 C (docs/failures/loop-divider-ammeter-cold.md).
* Loads: lanes x c_lane + c_route on each phase (parameters: modes change them later); estimated wire
* loads under `wire` where nothing is drawn (10 fF a buffer output in phases, 5 fF a divider port here, and
* 5 fF from each of the drawn ring_core's tap pins to its two phase buffers, which are not drawn). The drawn
* ring_core and ring_bias come extracted (signoff/plarx.toml); ring_core's schematic carries 15 fF a node
* for its inner route, for by-hand comparisons only (benches/xfactor.py).
.param wire=1 lanes=4 c_lane=15f c_route=100f

.subckt plarx_ring vdd vss en_bias en_ring band_byp vctrl b4 b3 b2 b1 b0 div_rst_n s2 s1 s0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb_clk ib_cp
vi_bias vdd vdd_bias 0   ; ammeter: bias_gen
vi_rb   vdd vdd_rb 0     ; ammeter: ring_bias
vi_ring vdd vdd_ring 0   ; ammeter: ring_core
vi_buf  vdd vdd_buf 0    ; ammeter: the nine phase buffers and their dummies
xbias vdd_bias vss en_bias ib_ring ib_cp ib_buf bias_gen          ; beta-multiplier: ring and pump bias; ib_buf spare, open
xrb   vdd_rb vss en_ring vctrl b4 b3 b2 b1 b0 ib_ring band_byp vtb vtc slp ring_bias   ; band path (filtered) and control path
xring vdd_ring vss vtb vtc slp p0 p1 p2 p3 n0 n1 n2 n3 ring_core        ; four-stage differential ring
xph   vdd_buf vss en_ring p0 p1 p2 p3 n0 n1 n2 n3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dclk phases   ; 8 phases + divider clock
xdiv  vdd vss dclk div_rst_n s2 s1 s0 fb_clk div               ; N = 12 + s
cl0 ph0 vss {lanes*c_lane+c_route}   ; four lanes' interpolator inputs and the route, each phase
cl1 ph1 vss {lanes*c_lane+c_route}
cl2 ph2 vss {lanes*c_lane+c_route}
cl3 ph3 vss {lanes*c_lane+c_route}
cl4 ph4 vss {lanes*c_lane+c_route}
cl5 ph5 vss {lanes*c_lane+c_route}
cl6 ph6 vss {lanes*c_lane+c_route}
cl7 ph7 vss {lanes*c_lane+c_route}
cwt0 p0 vss {5f*wire}   ; estimated route from ring_core's tap pin to its phase buffers' inputs (not drawn)
cwt1 p1 vss {5f*wire}
cwt2 p2 vss {5f*wire}
cwt3 p3 vss {5f*wire}
cwt4 n0 vss {5f*wire}
cwt5 n1 vss {5f*wire}
cwt6 n2 vss {5f*wire}
cwt7 n3 vss {5f*wire}
cwd1 dclk vss {5f*wire}     ; estimated wire: divider clock port
cwd2 fb_clk vss {5f*wire}   ; estimated wire: divider output port
.ends
