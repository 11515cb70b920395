* loop_behav: the whole loop with behavioural blocks, locking at 800 MHz (N = 16) from power-up
* Run from build/run/behav (benches/behavioural/lock_behav.py does): writes loop_behav.dat.

* --- includes: the lead's top deck, then one behavioural file per block ---
.include ../../spice/plarx_top.spice
.include bias_gen.spice
.include ring_bias.spice
.include ring_core.spice
.include phase_buf.spice
.include phases.spice
.include div.spice
.include pfd.spice
.include cp.spice
.include vctrl_set.spice
.include lpf.spice

* --- parameters ---
* N = 16 (s = 4), band 16 (800 MHz at 0.85 V), K_vco 250 MHz/V:
* trim = round(100 uA / 6.5 uA x (16 / 14) x (250 / 250)) = round(17.6) = 18 = 10010b (117 uA).
.param vsup=1.8 t_ramp=50n t_go=300n

* --- sources: supply ramp; enables with the supply; search levels off at t_go ---
vdd vdd 0 pwl(0 0 {t_ramp} {vsup})
vref ref_clk 0 pulse(0 {vsup} 0 1p 1p 9.999n 20n)               ; 50 MHz ideal reference, 1 ps edges
vgo go 0 pwl(0 0 {t_go} 0 {t_go+100p} {vsup})                    ; pump on, divider and PFD released
vstop stop 0 pwl(0 0 {t_ramp} {vsup} {t_go} {vsup} {t_go+100p} 0) ; vctrl_set on, PFD in reset

* --- DUT: constants tied to vdd or 0 (band 10000b, trim 10010b, s 100b, sel 010b) ---
xtop vdd 0 ref_clk vdd vdd go stop go stop
+ 0 vdd 0
+ vdd 0 0 0 0
+ vdd 0 0 vdd 0
+ vdd 0 0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb_clk vctrl plarx_top

* --- control ---
* Time step at most 12.5 ps (100 a cycle at 800 MHz): XSPICE's adc_bridge reads its input only at
* time points, so each divider clock edge is read up to a step late; 12.5 ps keeps that within
* +-6 ps of the 20 ps lock band (25 ps steps left 6 ps rms of such jitter on fb: lock read late).
* xtrtol=7 keeps the truncation tolerance that ngspice otherwise cuts to 1 when XSPICE parts are in.
* uic: every node starts at 0 V with the supply off (power-up).
.options method=trap
.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 10p 8u 0 12.5p uic
wrdata loop_behav.dat ref_clk fb_clk vctrl
.endc
.end
