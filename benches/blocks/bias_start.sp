bias_gen start-up: supply ramps of 1 ns and 1 ms with en following vdd, then en rising on a steady supply
* Prints each case's final ib_ring, the time to within 1 % of it (from the end of the ramp or the en edge),
* and the start-up device MS1's current at the end (must be ~0). Run from a run folder: ngspice -b bias_start.sp.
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
* case 1: 1 ns supply ramp, en with vdd
alterparam tr=1n
alterparam ten=0
reset
tran 1n 10u 0 10n
let ifin = i(vm_ring)[length(time)-1]
let err = abs(i(vm_ring)/ifin - 1)
meas tran t1 when err=0.01 cross=last
let ifin_ua = ifin*1e6
let ts = t1 - 101n
let is_end = @m.xdut.xms1.msky130_fd_pr__pfet_01v8_lvt[id][length(time)-1]
echo "ramp1ns_i_ring_ua = $&ifin_ua"
echo "ramp1ns_settle_1pct_s = $&ts"
echo "ramp1ns_startup_current_end_a = $&is_end"
* case 2: 1 ms supply ramp, en with vdd
alterparam tr=1m
alterparam ten=0
reset
tran 100n 1.02m 0 100n
let ifin = i(vm_ring)[length(time)-1]
let err = abs(i(vm_ring)/ifin - 1)
meas tran t2 when err=0.01 cross=last
let ifin_ua = ifin*1e6
let ts = t2 - 1.0001m
echo "ramp1ms_i_ring_ua = $&ifin_ua"
echo "ramp1ms_settle_1pct_after_ramp_end_s_negative_is_before = $&ts"
* case 3: steady supply, en rises at 2 us
alterparam tr=1n
alterparam ten=2u
reset
tran 1n 12u 0 10n
let ifin = i(vm_ring)[length(time)-1]
let err = abs(i(vm_ring)/ifin - 1)
meas tran t3 when err=0.01 cross=last
let ts = t3 - 2u
meas tran i_before_en find i(vm_ring) at=1.9u
let ifin_ua = ifin*1e6
echo "en_i_ring_ua = $&ifin_ua"
echo "en_settle_1pct_s = $&ts"
echo "en_low_i_ring_a = $&i_before_en"
.endc
.end
