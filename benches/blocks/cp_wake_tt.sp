cp_wake_tt: pump current after en rises (bias on), after a cold bias, and at power-up, code 15
.include ../../build/kit/tt.spice
.include ../../build/netlist/cp.spice
.options method=trap

* Three cases, all at code 15 with up and dn both steered to out (held at 0.85 V), as when locked:
*  1: bias on throughout, en rises at 140 ns (wake from standby with the reference kept ready);
*  2: cold bias: an ideal 10 uA step at 100 ns (5 ns edge), en 40 ns later;
*  3: power-up, as in the loop deck: vdd, en and the logic inputs ramp 0 to vdd from 100 to 150 ns,
*     the 10 uA bias source ramps with them, out ramps to 0.85 V with them.
* I_up is MPE's drain current (the UP bank's total), I_dn is MNE's (the DN bank's total); out's own
* current is their difference. (With dn steered to the dump and up to out, the dump follower cannot
* source the 94 uA the DN bank sinks, and the dump falls: that state reads a false, starved I_dn.)
* Step 0.1 ns: at 0.5 ns trap rings on i(vout) and reads a false 3.7 us settling.
.param vlo={vdd} vo0=0.85 ib0=10u tb1=105n ten0=140n ten1=140.05n
vdd vdd 0 pwl(0 {vlo} 100n {vlo} 150n {vdd})
iib vdd ib pwl(0 {ib0} 100n {ib0} {tb1} 10u)
ven en 0 pwl(0 0 {ten0} 0 {ten1} {vdd})
vt4 t4 0 0
vt3 t3 0 pwl(0 {vlo} 100n {vlo} 150n {vdd})
vt2 t2 0 pwl(0 {vlo} 100n {vlo} 150n {vdd})
vt1 t1 0 pwl(0 {vlo} 100n {vlo} 150n {vdd})
vt0 t0 0 pwl(0 {vlo} 100n {vlo} 150n {vdd})
vup up 0 pwl(0 {vlo} 100n {vlo} 150n {vdd})
vupb upb 0 0
vdn dn 0 pwl(0 {vlo} 100n {vlo} 150n {vdd})
vdnb dnb 0 0
vout out 0 pwl(0 {vo0} 100n {vo0} 150n 0.85)
xdut vdd 0 en ib up upb dn dnb t4 t3 t2 t1 t0 out cp

.control
set num_threads=1
let fail = 0
foreach case 1 2 3
  * t0: when the bias input reaches its current (case 1: en, the bias being on long before)
  if $case = 1
    let t0 = 140n
  end
  if $case = 2
    alterparam ib0=0
    reset
    let t0 = 105n
  end
  if $case = 3
    alterparam vlo=0
    alterparam vo0=0
    alterparam tb1=150n
    alterparam ten0=100n
    alterparam ten1=150n
    reset
    let t0 = 150n
  end
  save vout#branch @m.xdut.xmpe.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmne.msky130_fd_pr__nfet_01v8[id] xdut.vgp xdut.s
  tran 0.1n 4u 0 0.1n
  let iu = @m.xdut.xmpe.msky130_fd_pr__pfet_01v8[id]
  let id = @m.xdut.xmne.msky130_fd_pr__nfet_01v8[id]
  let iufin = iu[length(iu)-1]
  let idfin = id[length(id)-1]
  * settled: the last time either current is more than 1 % off its final value (0 if never)
  let tu = vecmax(time*(abs(iu-iufin) gt 0.01*abs(iufin)))
  let td = vecmax(time*(abs(id-idfin) gt 0.01*abs(idfin)))
  let tu_ns = (tu - t0)*1e9
  let td_ns = (td - t0)*1e9
  let tu_en_ns = (tu - 140n)*1e9
  let iu_ua = iufin*1e6
  let id_ua = idfin*1e6
  echo "cp_wake_tt: case $case: final i_up_ua = $&iu_ua, i_dn_ua = $&id_ua; within 1 % after the bias reaches 10 uA by: i_up $&tu_ns ns, i_dn $&td_ns ns (i_up $&tu_en_ns ns after en)"
  if $case = 1
    if tu_ns gt 240
      let fail = fail + 1
    end
  end
  if $case ge 2
    if (tu_ns gt 400) | (td_ns gt 400)
      let fail = fail + 1
    end
  end
  if (iu_ua lt 50) | (id_ua lt 50)
    let fail = fail + 1
  end
end
echo "cp_wake_tt: failures = $&fail"
if fail gt 0
  quit 1
end
quit 0
.endc
.end
