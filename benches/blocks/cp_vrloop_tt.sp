cp_vrloop_tt: V/R loop gain (OTA, MVR, R_twin) at codes 1 and 31: crossover, phase margin, step overshoot
.include ../../build/kit/tt.spice
.include ../../build/netlist/cp.spice
.options method=trap

* The loop: vk (k vdd) and s (the R_twin node) are the OTA's two inputs, so with a signal on vk alone
* the closed loop is H = v(s)/v(vk) = A/(1 + A), and the loop gain is A = H/(1 - H) (no break needed,
* nothing else in the loop moves). iinj drives vk through its own 250 kOhm divider impedance: AC for A,
* a 40 nA step (10 mV on vk, 1.1 %) for the step response. en high, bias 10 uA, up to out at 0.85 V.
vdd vdd 0 {vdd}
iib vdd ib 10u
ven en 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 {vdd}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vout out 0 0.85
xdut vdd 0 en ib up upb dn dnb t4 t3 t2 t1 t0 out cp
iinj 0 xdut.vk dc 0 ac 1 pwl(0 0 1u 0 1.001u 40n)

.control
set num_threads=1
let fail = 0
foreach code 1 31
  if $code = 31
    alter vt4 dc=1.8
    alter vt3 dc=1.8
    alter vt2 dc=1.8
    alter vt1 dc=1.8
  end
  ac dec 40 10k 1g
  let h = v(xdut.s)/v(xdut.vk)
  let a = h/(1 - h)
  let amag = abs(a)
  let aph = 180*cph(a)/pi
  let a0_db = db(amag[0])
  meas ac ugf when amag=1 fall=1
  meas ac phu find aph when amag=1 fall=1
  let pm = 180 + phu
  if pm gt 180
    let pm = pm - 360
  end
  let ugf_mhz = ugf/1e6
  * the R_twin node's own pole: where A's phase has turned 135 deg
  meas ac f135 when aph=-135 fall=1
  let f135_mhz = f135/1e6
  echo "cp_vrloop_tt: code $code: dc_loop_gain_db = $&a0_db; crossover_mhz = $&ugf_mhz; phase_margin_deg = $&pm; f_at_-135deg_mhz = $&f135_mhz"
  if pm lt 45
    let fail = fail + 1
  end
  tran 0.1n 3u 0 0.1n
  let vs = v(xdut.s)
  meas tran s0 find vs at=0.99u
  meas tran s1 find vs at=2.99u
  meas tran smax max vs from=1u to=3u
  let step_mv = (s1 - s0)*1000
  let ov_pct = (smax - s1)/(s1 - s0)*100
  meas tran t99 when vs='s0+0.99*(s1-s0)' rise=1
  let t99_ns = (t99 - 1.001u)*1e9
  echo "cp_vrloop_tt: code $code: vk step of 10 mV: s moves $&step_mv mV, overshoot_pct = $&ov_pct; first reaches 99 % after $&t99_ns ns"
end
echo "cp_vrloop_tt: failures = $&fail"
if fail gt 0
  quit 1
end
quit 0
.endc
.end
