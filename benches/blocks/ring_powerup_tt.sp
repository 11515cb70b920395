ring_powerup_tt: ib_in arrives (0 -> 10 uA at 5 ns) with en high: the RC on the bank gate settles, and the ring with it
* ring_bias + ring_core + phases with all loads at tt, band 8, vctrl 0.85 V. Prints the bank gate vg's and
* vtb's settling (the band gate, bypass closed) (1 % and 0.1 %) and the ring frequency in 8-period windows against the final one.
* The lock time counts from power-up, so this settling adds to bias_gen's own start-up.
* Run: benches/blocks/ring_run.sh ring_powerup_tt.sp. A failed measure exits 1.
.include ../../build/kit/tt.spice
.include ../../build/netlist/ring_stage.spice
.include ../../build/netlist/ring_bias.spice
.include ../../build/netlist/phase_buf.spice
.include ../../spice/ring_core.spice
.include ../../spice/phases.spice

.param band=8 vc=0.85
.param wire=1 lanes=4 c_lane=15f c_route=100f c_div=16.2f

vrb  vdd_rb   0 {vdd}
vrg  vdd_ring 0 {vdd}
vph  vdd_ph   0 {vdd}
vib  vdd_ib   0 {vdd}
ven  en 0 {vdd}
vbyp byp 0 {vdd}   ; the band filter bypassed from power-up until lock (the logic)
vctl vctrl 0 {vc}
vb4 b4 0 {vdd*floor(band/16)}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
iib vdd_ib ib_in pwl(0 0 5n 0 5.1n 10u)
ikick p0 0 pulse(0 200u 5.1n 0.1n 0.1n 0.3n 1)

xrb  vdd_rb vss en vctrl b4 b3 b2 b1 b0 ib_in byp vtb vtc slp ring_bias
xrc  vdd_ring vss vtb vtc slp p0 p1 p2 p3 n0 n1 n2 n3 ring_core
xph  vdd_ph vss en p0 p1 p2 p3 n0 n1 n2 n3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dclk phases
vgnd vss 0 0
cl0 ph0 0 {lanes*c_lane+c_route}
cl1 ph1 0 {lanes*c_lane+c_route}
cl2 ph2 0 {lanes*c_lane+c_route}
cl3 ph3 0 {lanes*c_lane+c_route}
cl4 ph4 0 {lanes*c_lane+c_route}
cl5 ph5 0 {lanes*c_lane+c_route}
cl6 ph6 0 {lanes*c_lane+c_route}
cl7 ph7 0 {lanes*c_lane+c_route}
cdv dclk 0 {c_div+5f*wire}

.options method=trap
.tran 10p 1.2u

.control
set num_threads=1
run
let t0 = 5n
let vgf = -1
let vtf = -1
meas tran vgf avg v(xrb.vg) from=1.15u to=1.2u
meas tran vtf avg v(vtb) from=1.15u to=1.2u
if vgf < 0 or vtf < 0
  echo ring_powerup_error = no final values
  quit 1
end
let a = vgf*0.99
let b = vgf*0.999
let c = vtf*0.99
let d = vtf*0.999
let tg1 = -1
let tg2 = -1
let tv1 = -1
let tv2 = -1
meas tran tg1 when v(xrb.vg)=$&a cross=last
meas tran tg2 when v(xrb.vg)=$&b cross=last
meas tran tv1 when v(vtb)=$&c cross=last
meas tran tv2 when v(vtb)=$&d cross=last
if tg1 < 0 or tg2 < 0 or tv1 < 0 or tv2 < 0
  echo ring_powerup_error = a settling crossing is missing
  quit 1
end
let x = (tg1-t0)*1e9
echo vg_settle_1pct_ns = $&x
let x = (tg2-t0)*1e9
echo vg_settle_0p1pct_ns = $&x
let x = (tv1-t0)*1e9
echo vtb_settle_1pct_ns = $&x
let x = (tv2-t0)*1e9
echo vtb_settle_0p1pct_ns = $&x
let vd = v(p0)-v(n0)
* frequency in 8-period windows starting at these times; the last one is the final frequency
let tw = vector(9)
let tw[0] = 100n
let tw[1] = 200n
let tw[2] = 300n
let tw[3] = 400n
let tw[4] = 500n
let tw[5] = 600n
let tw[6] = 800n
let tw[7] = 1000n
let tw[8] = 1170n
let fw = vector(9)
let k = 0
while k < 9
  let ta = -1
  let tb = -1
  let tt = tw[k]
  meas tran ta when vd=0 rise=1 td=$&tt
  meas tran tb when vd=0 rise=9 td=$&tt
  if ta < 0 or tb < 0
    echo ring_powerup_error = no oscillation at window $&k
    quit 1
  end
  let fw[k] = 8/(tb-ta)
  let k = k + 1
end
let k = 0
while k < 8
  let e = (fw[k]/fw[8]-1)*100
  let tn = (tw[k]-t0)*1e9
  echo f_err_pct_at_$&tn = $&e
  let k = k + 1
end
let x = fw[8]/1e6
echo f_final_mhz = $&x
quit 0
.endc
.end
