ring_tt: ring_bias + ring_core + phases, all loads, at tt; one band and one vctrl per run
* Run: benches/blocks/ring_tt.py (the sweep) or benches/blocks/ring_run.sh ring_tt.sp (band 9, vctrl 0.85 V).
* Prints name = value lines; a missing measure prints ring_tt_error and exits 1.
.include ../../build/kit/tt.spice
.include ../../build/netlist/ring_stage.spice
.include ../../build/netlist/ring_bias.spice
.include ../../build/netlist/phase_buf.spice
.include ../../spice/ring_core.spice
.include ../../spice/phases.spice

* --- parameters: band code, control voltage, loads (as the top deck names them)
.param band=9 vc=0.85
.param wire=1 lanes=4 c_lane=15f c_route=100f c_div=16.2f
.param tstop=45n

* --- sources: one supply per block (power by block); ideal 10 uA into ib_in, bias_gen's stand-in, on its own supply
vrb  vdd_rb   0 {vdd}
vrg  vdd_ring 0 {vdd}
vph  vdd_ph   0 {vdd}
vib  vdd_ib   0 {vdd}
ven  en 0 {vdd}
vbyp byp 0 {vdd}   ; the band filter bypassed, as the logic holds it while the band moves
vctl vctrl 0 {vc}
vb4 b4 0 {vdd*floor(band/16)}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
iib vdd_ib ib_in 10u
* start-up kick: 0.3 ns of 200 uA into p0 breaks the ring's symmetric DC point
ikick p0 0 pulse(0 200u 0.1n 0.1n 0.1n 0.3n 1)

* --- DUT
xrb  vdd_rb vss en vctrl b4 b3 b2 b1 b0 ib_in byp vtb vtc slp ring_bias
xrc  vdd_ring vss vtb vtc slp p0 p1 p2 p3 n0 n1 n2 n3 ring_core
xph  vdd_ph vss en p0 p1 p2 p3 n0 n1 n2 n3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dclk phases
vgnd vss 0 0

* --- loads: four lanes and the route on each phase; the divider's clk input (16.2 fF, docs/blocks/div.md) and its 5 fF port wire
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
.tran 5p {tstop}

.control
set num_threads=1
run
let vd = v(p0)-v(n0)
* each measure starts from a sentinel; a measure that fails leaves it, and the check below catches it
let ta=-1
let tb=-1
meas tran ta when vd=0 rise=1 td=15n
meas tran tb when vd=0 rise=9 td=15n
if ta < 0 or tb < 0
  echo ring_tt_error = no oscillation counted after 15 ns
  quit 1
end
let f_mhz = 8/(tb-ta)/1e6
let per = (tb-ta)/8
* supply power by block over the same eight periods
let prg = -i(vrg)*v(vdd_ring)*1e3
let prb = -i(vrb)*v(vdd_rb)*1e3
let pph = -i(vph)*v(vdd_ph)*1e3
let p_ring_mw = -1
let p_bias_mw = -1
let p_phases_mw = -1
meas tran p_ring_mw avg prg from=$&ta to=$&tb
meas tran p_bias_mw avg prb from=$&ta to=$&tb
meas tran p_phases_mw avg pph from=$&ta to=$&tb
* the ring's swing and common mode
meas tran vpmax max v(p0) from=$&ta to=$&tb
meas tran vpmin min v(p0) from=$&ta to=$&tb
meas tran vcm avg v(p0) from=$&ta to=$&tb
meas tran vt avg v(vtb) from=$&ta to=$&tb
meas tran vtcm avg v(vtc) from=$&ta to=$&tb
echo f_mhz = $&f_mhz
echo p_ring_mw = $&p_ring_mw
echo p_bias_mw = $&p_bias_mw
echo p_phases_mw = $&p_phases_mw
echo swing_max = $&vpmax
echo swing_min = $&vpmin
echo ring_cm = $&vcm
echo vtb = $&vt
echo vtc = $&vtcm
* phases: rising edges after ta, in order ph0..ph7 and ph0 again; duty of each
let r0=-1
meas tran r0 when v(ph0)=0.9 rise=1 td=$&ta
let tlast = r0
let k = 1
while k < 8
  let rk = -1
  meas tran rk when v(ph$&k)=0.9 rise=1 td=$&tlast
  if rk < 0
    echo ring_tt_error = no rising edge on ph$&k
    quit 1
  end
  let sp = (rk - tlast)*1e12
  echo spacing_$&k = $&sp
  let tlast = rk
  let k = k + 1
end
let r8=-1
meas tran r8 when v(ph0)=0.9 rise=1 td=$&tlast
let sp = (r8 - tlast)*1e12
echo spacing_8 = $&sp
let k = 0
while k < 8
  let ru = -1
  let fd = -1
  let rv = -1
  meas tran ru when v(ph$&k)=0.9 rise=1 td=$&ta
  meas tran fd when v(ph$&k)=0.9 fall=1 td=$&ru
  meas tran rv when v(ph$&k)=0.9 rise=2 td=$&ta
  if ru < 0 or fd < 0 or rv < 0
    echo ring_tt_error = no full cycle on ph$&k
    quit 1
  end
  let du = (fd-ru)/(rv-ru)
  echo duty_$&k = $&du
  let k = k + 1
end
quit 0
.endc
.end
