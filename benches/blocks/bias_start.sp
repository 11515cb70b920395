bias_gen start-up: supply ramps of 50 ns, 1 ns and 1 ms with en following vdd, then en rising on a steady supply
* Prints each case's final ib_ring and ib_cp, the time for each to come within 1 % of its final value for good
* (from the end of the ramp or the en edge; the case's figure `_settle_1pct_s` is the later of the two), and the
* start-up device MS1's current at the end (must be ~0), and when the sequencer released the replica (tmr crossing
* 0.9 V, same time origin; the output filter Rf alone holds the outputs after it). The 50 ns case is the loop deck's power-up
* (benches/loop.py: vdd and every enable ramp together over T_RAMP = 50 ns). Run from a run folder:
* ngspice -b bias_start.sp (corners.sh bias_start.sp runs it at the five corners).
.include ../../build/kit/tt.spice
.include ../../build/netlist/bias_gen.spice
.param tr=1n t0=100n ten=0
* gear, not trap: trap rings on the capacitive part of the ammeter currents at every step change,
* +-0.3 % here, which would corrupt a 1 % settling figure. No oscillator in this deck.
.options method=gear
.save all @m.xdut.xms1.msky130_fd_pr__pfet_01v8_lvt[id]

* --- sources: vdd ramps 0 -> {vdd} from t0 over tr; en = vdd x enf, enf steps 0 -> 1 at ten
vdd vdd 0 pwl(0 0 {t0} 0 {t0+tr} {vdd})
venf enf 0 pwl(0 0 {ten} 0 {ten+0.2n} 1)
ben en 0 v = v(vdd)*v(enf)

* --- DUT
xdut vdd 0 en ib_ring ib_cp ib_buf bias_gen

* --- loads: NMOS diodes W=2 L=1 behind 0 V ammeters; ib_buf open as in the top deck
vm_ring ib_ring l_ring 0
vm_cp   ib_cp   l_cp   0
xl_ring l_ring l_ring 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xl_cp   l_cp   l_cp   0 0 sky130_fd_pr__nfet_01v8 W=2 L=1

.control
set num_threads=1
* case 1: 50 ns supply ramp, en with vdd (the loop deck's power-up); t = 0 of the figure is the ramp's end
alterparam tr=50n
alterparam ten=0
reset
tran 1n 10u 0 10n
let irfin = i(vm_ring)[length(time)-1]
let icfin = i(vm_cp)[length(time)-1]
let err_r = abs(i(vm_ring)/irfin - 1)
let err_c = abs(i(vm_cp)/icfin - 1)
meas tran t_ar when err_r=0.01 cross=last
meas tran t_ac when err_c=0.01 cross=last
let ts_r = t_ar - 150n
let ts_c = t_ac - 150n
let ts = ts_r
if ts_c > ts_r
  let ts = ts_c
end
let ir_ua = irfin*1e6
let ic_ua = icfin*1e6
let is_end = @m.xdut.xms1.msky130_fd_pr__pfet_01v8_lvt[id][length(time)-1]
echo "ramp50ns_i_ring_ua = $&ir_ua"
echo "ramp50ns_i_cp_ua = $&ic_ua"
echo "ramp50ns_settle_ring_1pct_s = $&ts_r"
echo "ramp50ns_settle_cp_1pct_s = $&ts_c"
echo "ramp50ns_settle_1pct_s = $&ts"
meas tran t_ra when v(xdut.tmr)=0.9 rise=1
let trel = t_ra - 150n
echo "ramp50ns_release_s = $&trel"
echo "ramp50ns_startup_current_end_a = $&is_end"
* case 2: 1 ns supply ramp, en with vdd
alterparam tr=1n
alterparam ten=0
reset
tran 1n 10u 0 10n
let irfin = i(vm_ring)[length(time)-1]
let icfin = i(vm_cp)[length(time)-1]
let err_r = abs(i(vm_ring)/irfin - 1)
let err_c = abs(i(vm_cp)/icfin - 1)
meas tran t_br when err_r=0.01 cross=last
meas tran t_bc when err_c=0.01 cross=last
let ts_r = t_br - 101n
let ts_c = t_bc - 101n
let ts = ts_r
if ts_c > ts_r
  let ts = ts_c
end
let ir_ua = irfin*1e6
let ic_ua = icfin*1e6
let is_end = @m.xdut.xms1.msky130_fd_pr__pfet_01v8_lvt[id][length(time)-1]
echo "ramp1ns_i_ring_ua = $&ir_ua"
echo "ramp1ns_i_cp_ua = $&ic_ua"
echo "ramp1ns_settle_ring_1pct_s = $&ts_r"
echo "ramp1ns_settle_cp_1pct_s = $&ts_c"
echo "ramp1ns_settle_1pct_s = $&ts"
meas tran t_rb when v(xdut.tmr)=0.9 rise=1
let trel = t_rb - 101n
echo "ramp1ns_release_s = $&trel"
echo "ramp1ns_startup_current_end_a = $&is_end"
* case 3: steady supply, en rises at 2 us
alterparam tr=1n
alterparam ten=2u
reset
tran 1n 12u 0 10n
let irfin = i(vm_ring)[length(time)-1]
let icfin = i(vm_cp)[length(time)-1]
let err_r = abs(i(vm_ring)/irfin - 1)
let err_c = abs(i(vm_cp)/icfin - 1)
meas tran tc_r when err_r=0.01 cross=last
meas tran tc_c when err_c=0.01 cross=last
let ts_r = tc_r - 2u
let ts_c = tc_c - 2u
let ts = ts_r
if ts_c > ts_r
  let ts = ts_c
end
meas tran i_before_en find i(vm_ring) at=1.9u
let ir_ua = irfin*1e6
let ic_ua = icfin*1e6
echo "en_i_ring_ua = $&ir_ua"
echo "en_i_cp_ua = $&ic_ua"
echo "en_settle_ring_1pct_s = $&ts_r"
echo "en_settle_cp_1pct_s = $&ts_c"
echo "en_settle_1pct_s = $&ts"
meas tran tc_rel when v(xdut.tmr)=0.9 rise=1
let trel = tc_rel - 2u
echo "en_release_s = $&trel"
echo "en_low_i_ring_a = $&i_before_en"
* case 4: 1 ms supply ramp, en with vdd
alterparam tr=1m
alterparam ten=0
reset
tran 100n 1.02m 0 100n
let irfin = i(vm_ring)[length(time)-1]
let icfin = i(vm_cp)[length(time)-1]
let err_r = abs(i(vm_ring)/irfin - 1)
let err_c = abs(i(vm_cp)/icfin - 1)
meas tran t_dr when err_r=0.01 cross=last
meas tran t_dc when err_c=0.01 cross=last
let ts = t_dr - 1.0001m
if t_dc > t_dr
  let ts = t_dc - 1.0001m
end
let ir_ua = irfin*1e6
echo "ramp1ms_i_ring_ua = $&ir_ua"
echo "ramp1ms_settle_1pct_after_ramp_end_s_negative_is_before = $&ts"
.endc
.end
