ring_alone: the drawn ring_bias and ring_core (extracted) with the nine phase buffers they drive, band 0 at 0.45 V and band 31 at 1.25 V
* The block alone (signoff/ring.toml): its bands must reach past 600 MHz below and 800 MHz above between the
* guard levels, loaded by its next stage (spice/phases.spice: nine phase_buf with their dummies and output
* loads, as in the PLL) and with the lanes' and route's load on each phase (spice/plarx_ring.spice's values).
* ib_in from a 10 uA source stands for bias_gen's ib_ring (10.07 uA at tt, docs/blocks/bias_gen.md).
.include "$ROOT/build/netlist/phase_buf.spice"
.include "$ROOT/spice/phases.spice"
.param lanes=4 c_lane=15f c_route=100f
vdd vdd 0 dc {vdd}
ven en 0 dc {vdd}
vctl vctrl 0 dc 0.45
vb4 b4 0 dc 0
vb3 b3 0 dc 0
vb2 b2 0 dc 0
vb1 b1 0 dc 0
vb0 b0 0 dc 0
iib vdd ib_in dc 10u
vbyp byp 0 dc {vdd}   ; the band filter's bypass closed, as the logic holds it while the band moves
xrb vdd 0 en vctrl b4 b3 b2 b1 b0 ib_in byp vtb vtc slp ring_bias
xring vdd 0 vtb vtc slp p0 p1 p2 p3 n0 n1 n2 n3 ring_core
xph vdd 0 en p0 p1 p2 p3 n0 n1 n2 n3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dclk phases
cl0 ph0 0 {lanes*c_lane+c_route}
cl1 ph1 0 {lanes*c_lane+c_route}
cl2 ph2 0 {lanes*c_lane+c_route}
cl3 ph3 0 {lanes*c_lane+c_route}
cl4 ph4 0 {lanes*c_lane+c_route}
cl5 ph5 0 {lanes*c_lane+c_route}
cl6 ph6 0 {lanes*c_lane+c_route}
cl7 ph7 0 {lanes*c_lane+c_route}
cdclk dclk 0 21f   ; the divider's clock input (16.2 fF) and its port wire (5 fF)
ikick p0 0 pulse(0 200u 0.1n 0.1n 0.1n 0.3n 1)   ; breaks the ring's symmetric dc point
.control
set num_threads=1
* band 0 at the low guard level: the slowest point (at least 360 MHz: 55 ps is a 50th of its period)
tran 40p 30n 0 40p
meas tran ta when v(ph0)=0.9 rise=4
meas tran tb when v(ph0)=0.9 rise=7
let f_low_mhz = 3 / (tb - ta) / 1e6
echo "f_low_mhz = $&f_low_mhz"
destroy all
* band 31 at the high guard level: the fastest point (under 1.7 GHz: 12 ps is a 50th of its period)
let vd = @vdd[dc]
alter vb4 dc = $&vd
alter vb3 dc = $&vd
alter vb2 dc = $&vd
alter vb1 dc = $&vd
alter vb0 dc = $&vd
alter vctl dc = 1.25
tran 12p 10n 0 12p
meas tran tc when v(ph0)=0.9 rise=4
meas tran td when v(ph0)=0.9 rise=7
let f_high_mhz = 3 / (td - tc) / 1e6
echo "f_high_mhz = $&f_high_mhz"
.endc
.end
