cp_standby: the pump in standby (DR-16): en high, pfd_rst set (up = dn = 0), both banks into the dump, bias_gen on
* vctrl held by vforce; ileak > 0: the pump sources into vctrl (raises it), < 0: it sinks.
* Codes 1, 15, 31 at vctrl 0.45, 0.85, 1.25 V. Run at ss_hot and fs_hot (125 C) through cp_corners.sh.
.include ../../build/kit/tt.spice
.include ../../build/netlist/bias_gen.spice
.include ../../build/netlist/pfd.spice
.include ../../build/netlist/cp.spice

* supplies and the logic's standby levels: en_bias, en_cp and pfd_rst high; ref low, fb stopped low
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrst rst 0 {vdd}
vref ref 0 0
vfb fb 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 {vdd}
vforce out 0 0.85

* bias_gen (ib_ring and ib_buf into kit diodes, as their blocks take them), pfd in reset, the pump
xbias vdd 0 en ibr ib ibb bias_gen
xdr ibr ibr 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
xdb ibb ibb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
xpfd vdd 0 rst ref fb up upb dn dnb pfd
xdut vdd 0 en ib up upb dn dnb t4 t3 t2 t1 t0 out cp

.control
set num_threads=1
set vcs = ( 0.45 0.85 1.25 )
let worst = 0
foreach code 1 15 31
  foreach bit 0 1 2 3 4
    let b = floor($code/2^$bit) - 2*floor($code/2^($bit+1))
    let vb = b*1.8
    if $bit = 0
      alter vt0 dc = $&vb
    end
    if $bit = 1
      alter vt1 dc = $&vb
    end
    if $bit = 2
      alter vt2 dc = $&vb
    end
    if $bit = 3
      alter vt3 dc = $&vb
    end
    if $bit = 4
      alter vt4 dc = $&vb
    end
  end
  foreach k 1 2 3
    alter vforce dc = $vcs[$k]
    op
    let ileak = i(vforce)
    let ua = v(up)
    let da = v(dn)
    let idump = @m.xdut.xmpsd.msky130_fd_pr__pfet_01v8[id]
    echo "cp_standby: code $code vctrl $vcs[$k] V: leak_a = $&ileak (up $&ua V, dn $&da V, up bank into the dump $&idump A)"
    if abs(ileak) gt worst
      let worst = abs(ileak)
    end
  end
end
echo "cp_standby: worst_abs_leak_a = $&worst"
if worst gt 1n
  quit 1
end
quit 0
.endc
.end
