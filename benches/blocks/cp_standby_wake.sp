cp_standby_wake: the pump's wake from standby (DR-16): charge per reference cycle after pfd_rst falls
* Standby until 15 ns: bias_gen on, en high, pfd rst high (up = dn = 0), vctrl held at vc. rst falls on ref's
* falling edge (15 ns); ref (50 MHz, rising at 5 + 20 k ns) and fb (the same, 0.5 ns late, first edge at 25.5 ns)
* then give normal pulses. Each cycle's window opens 2 ns before its ref edge. q_up, q_dn: the charge that the
* UP and DN steering switches pass (MPSO, MNSO drain currents, both positive as they conduct); final = the mean of the last two of
* 24 cycles. wake_ns = the start of the first cycle from which every cycle's q_up and q_dn are within 1 % of
* their final values, less the time rst fell (10 ns is the wait for the first ref edge itself).
* ref, fb and rst come through kit inverters (real edges, real source impedance).
.include ../../build/kit/tt.spice
.include ../../build/netlist/bias_gen.spice
.include ../../build/netlist/pfd.spice
.include ../../build/netlist/cp.spice
* gear: with trap the run stops at 75 ns (timestep too small in bias_gen's and cp's body nodes)
.options method=gear

.param vc=0.85 b4=0 b3=1 b2=1 b1=1 b0=1
vdd vdd 0 {vdd}
ven en 0 {vdd}
* inverted drives, each through a kit inverter
vrefb refb 0 pulse({vdd} 0 5n 50p 50p 9.95n 20n)
vfbb fbb 0 pulse({vdd} 0 25.5n 50p 50p 9.95n 20n)
vrstb rstb 0 pwl(0 0 15n 0 15.05n {vdd})
xpr ref refb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xnr ref refb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
xpf fb fbb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xnf fb fbb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
xps rst rstb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xns rst rstb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
vt4 t4 0 {b4*vdd}
vt3 t3 0 {b3*vdd}
vt2 t2 0 {b2*vdd}
vt1 t1 0 {b1*vdd}
vt0 t0 0 {b0*vdd}
vforce out 0 {vc}

xbias vdd 0 en ibr ib ibb bias_gen
xdr ibr ibr 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
xdb ibb ibb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
xpfd vdd 0 rst ref fb up upb dn dnb pfd
xdut vdd 0 en ib up upb dn dnb t4 t3 t2 t1 t0 out cp

.control
set num_threads=1
set worst = 0
foreach code 1 15 31
  foreach bit 0 1 2 3 4
    let b = floor($code/2^$bit) - 2*floor($code/2^($bit+1))
    set bv = $&b
    alterparam b$bit = $bv
  end
  foreach vcs 0.45 0.85 1.25
    alterparam vc = $vcs
    reset
    save @m.xdut.xmpso.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmnso.msky130_fd_pr__nfet_01v8[id]
    tran 20p 515n 0 20p
    let iu = @m.xdut.xmpso.msky130_fd_pr__pfet_01v8[id]
    let id = @m.xdut.xmnso.msky130_fd_pr__nfet_01v8[id]
    let qu = vector(24)
    let qd = vector(24)
    let k = 0
    while k lt 24
      let t1 = 23n + 20n*k
      let t2 = t1 + 20n
      meas tran qa integ iu from=$&t1 to=$&t2
      meas tran qb integ id from=$&t1 to=$&t2
      let qu[k] = qa
      let qd[k] = qb
      let k = k + 1
    end
    let qufin = (qu[22] + qu[23])/2
    let qdfin = (qd[22] + qd[23])/2
    let off = (abs(qu - qufin) gt 0.01*abs(qufin)) | (abs(qd - qdfin) gt 0.01*abs(qdfin))
    let last = -1
    let k = 0
    while k lt 24
      if off[k] gt 0
        let last = k
      end
      let k = k + 1
    end
    let wake_ns = 23 + 20*(last + 1) + 2 - 15
    let qu_fc = qufin*1e15
    let qd_fc = qdfin*1e15
    let qu0 = qu[0]*1e15
    let qd0 = qd[0]*1e15
    echo "cp_standby_wake: code $code vctrl $vcs V: q_up_fc = $&qu_fc q_dn_fc = $&qd_fc first_q_up_fc = $&qu0 first_q_dn_fc = $&qd0 wake_ns = $&wake_ns"
    if wake_ns gt $worst
      set worst = $&wake_ns
    end
  end
end
echo "cp_standby_wake: worst_wake_ns = $worst"
quit 0
.endc
.end
