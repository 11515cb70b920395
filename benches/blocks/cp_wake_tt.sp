cp_wake_tt: pump current after en rises (bias on) and after bias and en rise together (wake), code 15
.include ../../build/kit/tt.spice
.include ../../build/netlist/cp.spice
.options method=trap
.param tb=100n te=140n

* sources: bias input and en as steps; up steered to out (held at 0.85 V), dn idle. Worst case: in the
* loop the pfd is still reset when en rises, so the charge the UP bank stored while off goes to the dump.
* Step 0.1 ns: at 0.5 ns trap rings on i(vout) and reads a false 3.7 us settling.
vdd vdd 0 {vdd}
iib vdd ib pwl(0 10u)
ven en 0 pwl(0 0 {te} 0 {te+50p} {vdd})
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 {vdd}
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vout out 0 0.85
xdut vdd 0 en ib up upb dn dnb t4 t3 t2 t1 t0 out cp

.control
set num_threads=1
* case 1: bias on throughout, en rises at te; case 2: bias (ideal 10 uA, 5 ns edge) at tb, en at te
foreach case 1 2
  if $case = 2
    alter @iib[pwl] = [ 0 0 100n 0 105n 10u ]
  end
  tran 0.1n 8u 0 0.1n
  let iu = vout#branch
  meas tran ifin find iu at=7.99u
  let lo = 0.99*ifin
  let hi = 1.01*ifin
  meas tran ipk max iu from=140n to=8u
  meas tran tin when iu=lo rise=last
  meas tran tin2 when iu=hi fall=last
  let tset = tin
  if tin2 gt tin
    let tset = tin2
  end
  let tset_ns = (tset - 140n)*1e9
  let ifin_ua = ifin*1e6
  let ov_pct = (ipk/ifin - 1)*100
  echo "cp_wake_tt: case $case: i_up_ua final = $&ifin_ua; within 1 % after en by $&tset_ns ns; overshoot_pct = $&ov_pct"
end
.endc
.end
