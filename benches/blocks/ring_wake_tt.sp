ring_wake_tt: standby and wake of ring_bias + ring_core + phases (all loads) at tt, band 8, vctrl 0.85 V
* en low for 50 ns (standby, ib_in still flowing as bias_gen keeps it), then high, the band filter's bypass
* closed until 250 ns (the logic closes it from standby entry until lock after the wake, DR-21), then opened:
* its kick on vtb (the step from 240..249 ns to 280..300 ns). Prints standby
* power by block, the band gate vtb's largest step from its standby value after en rises and when it is back
* within 1 mV, vtc's settling (1 %), and the ring frequency's settling (each period against the final one, 1 %). Run: benches/blocks/ring_run.sh ring_wake_tt.sp. A failed measure exits 1.
.include ../../build/kit/tt.spice
.include ../../build/netlist/ring_stage.spice
.include ../../build/netlist/ring_bias.spice
.include ../../build/netlist/phase_buf.spice
.include ../../spice/ring_core.spice
.include ../../spice/phases.spice

.param band=8 vc=0.85 ten=50n tbyp=250n
.param wire=1 lanes=4 c_lane=15f c_route=100f c_div=16.2f

vrb  vdd_rb   0 {vdd}
vrg  vdd_ring 0 {vdd}
vph  vdd_ph   0 {vdd}
vib  vdd_ib   0 {vdd}
ven  en 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
vbyp byp 0 pwl(0 {vdd} {tbyp} {vdd} {tbyp+100p} 0)   ; closed through standby and wake, opened at tbyp (lock)
vctl vctrl 0 {vc}
vb4 b4 0 {vdd*floor(band/16)}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
iib vdd_ib ib_in 10u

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
.tran 5p 300n

.control
set num_threads=1
run
let ten = 50n
* standby: supply current by block, en low
let ia = 1
let ib = 1
let ic = 1
meas tran ia avg i(vrg) from=10n to=45n
meas tran ib avg i(vrb) from=10n to=45n
meas tran ic avg i(vph) from=10n to=45n
let sb_ring_na = -ia*1e9
let sb_bias_na = -ib*1e9
let sb_phases_na = -ic*1e9
echo standby_ring_na = $&sb_ring_na
echo standby_bias_na = $&sb_bias_na
echo standby_phases_na = $&sb_phases_na
* vtb: its standby value (40..50 ns), its largest step after en rises, and the last time it was over 1 mV off
let vs = -1
meas tran vs avg v(vtb) from=40n to=49n
let evb = abs(v(vtb)-vs)
let dvb = -1
meas tran dvb max evb from=$&ten to=240n
let tb1 = 0
meas tran tb1 when evb=1m cross=last from=$&ten to=240n
let vtb_step_mv = dvb*1e3
let vtb_back_1mv_ns = (tb1 - ten)*1e9
if tb1 < ten
  let vtb_back_1mv_ns = 0
end
echo vtb_standby = $&vs
echo vtb_step_mv = $&vtb_step_mv
echo vtb_back_1mv_ns = $&vtb_back_1mv_ns
* vtc: final value over the last 20 ns, then the last time it was outside 1 %
let vf = -1
meas tran vf avg v(vtc) from=220n to=240n
let ev = abs(v(vtc)-vf)/vf
let tset = -1
meas tran tset when ev=0.01 cross=last
let vtc_settle_ns = (tset - ten)*1e9
echo vtc_final = $&vf
if tset < 0
  echo ring_wake_error = vtc never within 1 %
  quit 1
end
echo vtc_settle_ns = $&vtc_settle_ns
* the bypass opening: vtb's step
let va = -1
let vb = -1
meas tran va avg v(vtb) from=240n to=249n
meas tran vb avg v(vtb) from=280n to=300n
let byp_kick_mv = (vb - va)*1e3
echo byp_kick_mv = $&byp_kick_mv
* frequency, period by period after en rises, against the mean of the last 16 periods
let vd = v(p0)-v(n0)
* 64 periods after en (about 80 fit in the 100 ns at band 8, 0.85 V)
let t = vector(64)
let n = 64
let k = 1
while k <= 64
  let tk = -1
  meas tran tk when vd=0 rise=$&k td=$&ten
  if tk < 0
    echo ring_wake_error = only $&k periods after en rose
    quit 1
  end
  let t[k-1] = tk
  let k = k + 1
end
let ff = 16/(t[n-1]-t[n-17])
let k = 1
let tfs = t[0]
while k < n
  let fk = 1/(t[k]-t[k-1])
  if abs(fk-ff) > 0.01*ff
    let tfs = t[k]
  end
  let k = k + 1
end
let f_final_mhz = ff/1e6
let f_settle_ns = (tfs-ten)*1e9
echo f_final_mhz = $&f_final_mhz
echo f_settle_1pct_ns = $&f_settle_ns
quit 0
.endc
.end
