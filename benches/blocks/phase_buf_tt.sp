phase_buf_tt: one phase_buf at tt, driven like a ring pair at 800 MHz; power by load, duty, delay, input capacitance
* The ring pair at 800 MHz (ring_tt.sp, band 9, vctrl 0.85 V) swings 1.06..1.53 V about a 1.29 V common mode;
* here each input is a sine of that swing (0.235 V amplitude), in antiphase. Three copies of the cell, each on
* its own supply: a phase output (lanes + route + wire), the divider's clock (its input + wires), and a dummy
* (output open), as spice/phases.spice uses them.
* Run: benches/blocks/ring_run.sh phase_buf_tt.sp. Prints name = value lines; a failed measure exits 1.
.include ../../build/kit/tt.spice
.include ../../build/netlist/phase_buf.spice

.param f0=800e6 vcm=1.29 va=0.235
.param wire=1 lanes=4 c_lane=15f c_route=100f c_div=16.2f

vph  vdd_ph  0 {vdd}
vdv  vdd_dv  0 {vdd}
vdm  vdd_dm  0 {vdd}
ven  en 0 {vdd}
vip  inp 0 sin({vcm} {va} {f0} 0 0 0)
vin  inn 0 sin({vcm} {va} {f0} 0 0 180)

xph vdd_ph vss en inp inn out_ph phase_buf
xdv vdd_dv vss en inp inn out_dv phase_buf
xdm vdd_dm vss en inp inn out_dm phase_buf
vgnd vss 0 0
cph out_ph 0 {lanes*c_lane+c_route+10f*wire}
cdv out_dv 0 {c_div+10f*wire+5f*wire}

.options method=trap
.tran 2p 12.5n

.control
set num_threads=1
run
let t0 = 5n
let t1 = 12.5n
let p_phase_mw = -1
let p_div_mw = -1
let p_dummy_mw = -1
let pp = -i(vph)*v(vdd_ph)*1e3
let pd = -i(vdv)*v(vdd_dv)*1e3
let pm = -i(vdm)*v(vdd_dm)*1e3
meas tran p_phase_mw avg pp from=$&t0 to=$&t1
meas tran p_div_mw avg pd from=$&t0 to=$&t1
meas tran p_dummy_mw avg pm from=$&t0 to=$&t1
let vd = v(inp)-v(inn)
let xr = -1
let ru = -1
let fd = -1
let rv = -1
meas tran xr when vd=0 rise=1 td=$&t0
meas tran ru when v(out_ph)=0.9 rise=1 td=$&xr
meas tran fd when v(out_ph)=0.9 fall=1 td=$&ru
meas tran rv when v(out_ph)=0.9 rise=2 td=$&xr
if xr < 0 or ru < 0 or fd < 0 or rv < 0 or p_phase_mw < 0 or p_div_mw < 0 or p_dummy_mw < 0
  echo phase_buf_error = a measure failed
  quit 1
end
let duty = (fd-ru)/(rv-ru)
let delay_ps = (ru-xr)*1e12
* large-signal input capacitance: the charge each source delivers while its sine goes from minimum to maximum,
* over 2 va, shared by the three cells (inp: the M1 gates, inn: the M2 gates)
let qp = 0
let qn = 0
meas tran qp integ i(vip) from=5.9375n to=6.5625n
meas tran qn integ i(vin) from=5.3125n to=5.9375n
let cin_inp_ff = abs(qp)/(2*0.235)/3*1e15
let cin_inn_ff = abs(qn)/(2*0.235)/3*1e15
echo p_phase_mw = $&p_phase_mw
echo p_div_mw = $&p_div_mw
echo p_dummy_mw = $&p_dummy_mw
echo duty = $&duty
echo delay_ps = $&delay_ps
echo cin_inp_ff = $&cin_inp_ff
echo cin_inn_ff = $&cin_inn_ff
quit 0
.endc
.end
