cp_tran_tt: net charge per reference cycle, 300 ps up and dn pulses together (static phase offset), code 15
.include ../../build/kit/tt.spice
.include ../../build/netlist/cp.spice
.include ../../build/netlist/lpf.spice
.options method=trap
* icp: I_cp at code 15 and 0.85 V from cp_tt.sp, to turn charge into a static phase offset
.param tref=20n tw=300p tr=50p vout0=0.85 icp=98.8u

* sources: supply, bias, code 15, and the pfd's complementary pulses (both on together, as when locked)
vdd vdd 0 {vdd}
iib vdd ib 10u
ven en 0 {vdd}
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 {vdd}
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
vup  up  0 pulse(0 {vdd} 2n {tr} {tr} {tw} {tref})
vupb upb 0 pulse({vdd} 0 2n {tr} {tr} {tw} {tref})
vdn  dn  0 pulse(0 {vdd} 2n {tr} {tr} {tw} {tref})
vdnb dnb 0 pulse({vdd} 0 2n {tr} {tr} {tw} {tref})

* DUT into the loop filter through a 0 V ammeter; the filter starts charged to vout0
xdut vdd 0 en ib up upb dn dnb t4 t3 t2 t1 t0 out cp
vmeas out vctrl 0
xlpf vctrl 0 lpf
.ic v(vctrl)={vout0} v(xlpf.nr2)={vout0}

.control
set num_threads=1
let fail = 0
* cases 1..3: up and dn together at vctrl 0.35, 0.85, 1.35 V; 4: up alone; 5: dn alone (0.85 V)
* each: 5 cycles, charge summed over cycles 3..5 (the first two let the dump follower settle)
foreach case 1 2 3 4 5
  if $case = 1
    alterparam vout0=0.35
  end
  if $case = 2
    alterparam vout0=0.85
  end
  if $case = 3
    alterparam vout0=1.35
  end
  if $case = 4
    alterparam vout0=0.85
  end
  reset
  if $case = 4
    alter @vdn[pulse] = [ 0 0 2n 50p 50p 300p 20n ]
    alter @vdnb[pulse] = [ 1.8 1.8 2n 50p 50p 300p 20n ]
  end
  if $case = 5
    alter @vup[pulse] = [ 0 0 2n 50p 50p 300p 20n ]
    alter @vupb[pulse] = [ 1.8 1.8 2n 50p 50p 300p 20n ]
  end
  tran 2p 102n 0 2p
  meas tran q integ i(vmeas) from=41n to=101n
  meas tran vbeg find v(vctrl) at=41n
  meas tran dmax max v(xdut.dump) from=41n to=101n
  meas tran dmin min v(xdut.dump) from=41n to=101n
  let qc_fc = q/3*1e15
  let spo_ps = q/3/98.8u*1e12
  let dsw_mv = (dmax-dmin)*1000
  let weff_ps = abs(spo_ps)
  if $case lt 4
    echo "cp_tran_tt: case $case (vctrl $&vbeg V): charge_per_cycle_fc = $&qc_fc; static_offset_ps = $&spo_ps; dump_swing_mv = $&dsw_mv"
  else
    echo "cp_tran_tt: case $case (vctrl $&vbeg V): charge_per_pulse_fc = $&qc_fc; effective_width_ps = $&weff_ps; dump_swing_mv = $&dsw_mv"
  end
  if $case lt 4
    if abs(spo_ps) gt 50
      let fail = fail + 1
    end
  end
end
echo "cp_tran_tt: failures = $&fail"
if fail gt 0
  quit 1
end
quit 0
.endc
.end
