bias_gen output current noise: ib_ring into its NMOS diode load, short-circuit current density
* .noise of v(in) where in = 1 Ohm x i(vm_ring) through a noiseless CCVS; onoise is then A/rtHz.
.include ../../build/kit/tt.spice
.include ../../build/netlist/bias_gen.spice
.options sparse

* --- sources
vdd vdd 0 {vdd}
ven en vdd 0
vac ac_in 0 dc 0 ac 1
rac ac_in 0 1k

* --- DUT and loads (NMOS diodes W=2 L=1; ib_buf open as in the top deck)
xdut vdd 0 en ib_ring ib_cp ib_buf bias_gen
vm_ring ib_ring l_ring 0
vm_cp   ib_cp   l_cp   0
xl_ring l_ring l_ring 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xl_cp   l_cp   l_cp   0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
hsense in 0 vm_ring 1

.control
set num_threads=1
op
let i0 = i(vm_ring)
set i0 = $&i0
noise v(in) vac dec 10 1k 100meg
setplot noise1
let s = onoise_spectrum
let f = frequency
let n100k = s[20]*1e12
let n1m = s[30]*1e12
let n10m = s[40]*1e12
let rel1m = s[30]/$i0
let f20 = f[20]
let f30 = f[30]
let f40 = f[40]
echo "check_freqs_hz = $&f20 $&f30 $&f40"
echo "ib_ring_noise_100k_pa_rthz = $&n100k"
echo "ib_ring_noise_1m_pa_rthz = $&n1m"
echo "ib_ring_noise_10m_pa_rthz = $&n10m"
echo "ib_ring_rel_noise_1m_per_rthz = $&rel1m"
.endc
.end
