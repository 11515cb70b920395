bias_gen DC at one corner: output currents, compliance 0.4..1.2 V, supply sensitivity, power, open ib_buf, en low,
* and the start-up sequencer in its released state (timers at vdd; short, Rf bypass and replica switch off).
* Run from a run folder: ngspice -b bias_dc.sp (corners.sh bias_dc.sp runs it at the five corners).
.include ../../build/kit/tt.spice
.include ../../build/netlist/bias_gen.spice

* --- sources: supply; en tied to vdd through ven (its dc is altered to -vdd for en low)
vdd vdd 0 {vdd}
ven en vdd 0

* --- DUT
xdut vdd 0 en ib_ring ib_cp ib_buf bias_gen

* --- loads: the receiving blocks' NMOS diode (W=2 L=1) on each output, behind a 0 V ammeter;
*     rbuf = 1 Ohm, altered to 1 TOhm to leave ib_buf open as in the first cut's top deck
vm_ring ib_ring l_ring 0
vm_cp   ib_cp   l_cp   0
vm_buf  ib_buf  r_buf  0
rbuf    r_buf   l_buf  1
xl_ring l_ring l_ring 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xl_cp   l_cp   l_cp   0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xl_buf  l_buf  l_buf  0 0 sky130_fd_pr__nfet_01v8 W=2 L=1

.control
set num_threads=1
op
let vdd0 = v(vdd)
let i_ring = i(vm_ring)
let i_cp = i(vm_cp)
let i_buf = i(vm_buf)
let i_dd = -i(vdd)
let i_core = i_dd - i_ring - i_cp - i_buf
let v_load = v(l_ring)
let v_gap = v(xdut.vbp) - v(xdut.vbn)
let i_start = @m.xdut.xms1.msky130_fd_pr__pfet_01v8_lvt[id]
* sequencer released: the devices that touch the filter node vbpf (bypass MSB, replica switch MSW2) and the
* short MSS must carry ~0; the replica MR ~0 (no static current after start); timer nodes at vdd
let i_byp = abs(@m.xdut.xmsb.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xmsw2.msky130_fd_pr__pfet_01v8_lvt[id])
let i_short = @m.xdut.xmss.msky130_fd_pr__pfet_01v8_lvt[id]
let i_repl = @m.xdut.xmr.msky130_fd_pr__pfet_01v8_lvt[id]
let v_tmr = v(xdut.tmr)
let v_tmra = v(xdut.tmra)
let v_filt_mv = (v(xdut.vbpf) - v(xdut.vbp))*1e3
set vdd0 = $&vdd0
set i_ring0 = $&i_ring
set i_dd0 = $&i_dd
set i_buf0 = $&i_buf
let u = 1e6
let p_uw = i_dd*vdd0*u
let i_ring_ua = i_ring*u
let i_cp_ua = i_cp*u
let i_buf_ua = i_buf*u
let i_core_ua = i_core*u
echo "i_ring_ua = $&i_ring_ua"
echo "i_cp_ua = $&i_cp_ua"
echo "i_buf_ua = $&i_buf_ua"
echo "i_core_ua = $&i_core_ua"
echo "power_uw = $&p_uw"
echo "v_load_v = $&v_load"
echo "vbp_minus_vbn_v = $&v_gap"
echo "i_startup_on_a = $&i_start"
echo "i_filter_switches_off_a = $&i_byp"
echo "i_short_off_a = $&i_short"
echo "i_replica_off_a = $&i_repl"
echo "v_tmr_v = $&v_tmr"
echo "v_tmra_v = $&v_tmra"
echo "vbpf_minus_vbp_mv = $&v_filt_mv"
* compliance: the ring output's voltage moved by a series source in its load, 0.4..1.2 V
dc vm_ring -0.6 0.6 0.01
meas dc i_at_0p4 find i(vm_ring) when v(ib_ring)=0.4
meas dc i_at_0p8 find i(vm_ring) when v(ib_ring)=0.8
meas dc i_at_1p2 find i(vm_ring) when v(ib_ring)=1.2
let dev_pct = 100*(i_at_0p4 - i_at_1p2)/i_at_0p8
echo "i_out_0p4_1p2_change_pct = $&dev_pct"
* supply: +-5 % around the corner's vdd (en follows vdd)
let vlo = 0.95*$vdd0
let vhi = 1.05*$vdd0
set vlo = $&vlo
set vhi = $&vhi
let vend = vhi + 0.01
set vend = $&vend
dc vdd $vlo $vend 0.005
meas dc i_vlo find i(vm_ring) at=$vlo
meas dc i_vhi find i(vm_ring) at=$vhi
let sup_pct = 100*(i_vhi - i_vlo)/$i_ring0
echo "i_out_vdd_pm5pct_change_pct = $&sup_pct"
* ib_buf left open: supply current must fall by the buf load current only
alter rbuf resistance = 1e12
op
let i_dd_open = -i(vdd)
let d_open = $i_dd0 - i_dd_open - $i_buf0
echo "open_buf_extra_draw_a = $&d_open"
* input capacitance of en (en high), from the ac current at 1 MHz
alter @ven[acmag] = 1
ac lin 1 1meg 1meg
let cin = abs(imag(i(ven)))/(2*pi*1e6)*1e15
echo "cin_en_ff = $&cin"
alter @ven[acmag] = 0
* en low: everything off
let vneg = -$vdd0
alter ven dc = $&vneg
op
let i_off = -i(vdd)
let i_ring_off = i(vm_ring)
echo "i_dd_en_low_a = $&i_off"
echo "i_ring_en_low_a = $&i_ring_off"
.endc
.end
