cp_bias_tt: cp fed by bias_gen's ib_cp (not the ideal 10 uA): I_up at code 15 and power, tt
.include ../../build/kit/tt.spice
.include ../../build/netlist/bias_gen.spice
.include ../../build/netlist/cp.spice

* sources: supply (cp on its own ammeter), enables, code 15, up to out (held at 0.85 V), dn idle
vdd vdd 0 {vdd}
vicp vdd vddcp 0
ven en 0 {vdd}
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

* bias_gen (ib_ring, ib_buf into 0 V sinks held at a diode's level) and the DUT
xbias vdd 0 en ibr ib ibb bias_gen
vibr ibr 0 0.78
vibb ibb 0 0.78
xdut vddcp 0 en ib up upb dn dnb t4 t3 t2 t1 t0 out cp

.control
set num_threads=1
op
let vib = v(ib)
let iup_ua = vout#branch*1e6
let iref_ua = @m.xdut.xmvr.msky130_fd_pr__pfet_01v8[id]*1e6
echo "cp_bias_tt: ib_in node = $&vib V; iref_ua = $&iref_ua; i_up_ua (code 15, out 0.85 V) = $&iup_ua"
* up idle too (both banks into the dump): the pump's own supply current
alter vup dc=0
alter vupb dc=1.8
op
let pcp_uw = i(vicp)*1.8*1e6
echo "cp_bias_tt: cp supply power at code 15, up and dn idle = $&pcp_uw uW (its 10 uA bias input is bias_gen's)"
.endc
.end
