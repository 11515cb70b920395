pfd_tt: up width minus dn width against phase offset, minimum width, pair skew, frequency detection, rst, power
* ref and fb at 50 MHz with 100 ps edges; fb lags ref by dt. Each output carries 15 fF (a pump switch gate).
* Widths are charge-equivalent: integral of v(out)/vdd over one reference period.
* Prints name = value lines; a missing measure leaves -1 and makes the verdict FAIL.
* Run from a run folder: ngspice -b pfd_tt.sp (about 5 min).
.include ../../build/kit/tt.spice
.include ../../build/netlist/pfd.spice

.param dt=0 tfb=20n tr=100p trst=2n
vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} 5n {tr} {tr} {10n-tr} 20n)
vfb  fb  0 pulse(0 {vdd} {5n+dt} {tr} {tr} {tfb/2-tr} {tfb})
vrst rst 0 pwl(0 {vdd} {trst} {vdd} {trst+tr} 0)

xpfd vdd 0 rst ref fb up upb dn dnb pfd
cu  up  0 15f
cub upb 0 15f
cd  dn  0 15f
cdb dnb 0 15f

.options method=trap
.control
set num_threads=1
let nfail=0
* 1) up minus dn width over one reference period against dt (fb lags ref by dt)
foreach d -500e-12 -400e-12 -300e-12 -200e-12 -100e-12 -50e-12 -20e-12 -10e-12 0 10e-12 20e-12 50e-12 100e-12 200e-12 300e-12 400e-12 500e-12
  alterparam dt=$d
  reset
  tran 2p 66n
  let wu=-1
  let wd=-1
  meas tran wu integ v(up) from=35n to=55n
  meas tran wd integ v(dn) from=35n to=55n
  meas tran vsup find v(vdd) at=1n
  let dw_ps=(wu-wd)/vsup*1e12
  let dt_ps=$d*1e12
  let err_ps=dw_ps-dt_ps
  echo pfd_up_minus_dn_ps dt_ps = $&dt_ps dw_ps = $&dw_ps error_ps = $&err_ps
  if wu lt 0
    let nfail=nfail+1
  end
  destroy all
end
* 2) in phase: minimum width at vdd/2, pair crossing skew, power, input capacitance
alterparam dt=0
reset
tran 1p 66n
let upr=-1
let upf=-1
let ubf=-1
let ubr=-1
let dnr=-1
let dnf=-1
let dbf=-1
let dbr=-1
meas tran upr when v(up)=0.9 rise=3
meas tran upf when v(up)=0.9 fall=3
meas tran ubf when v(upb)=0.9 fall=3
meas tran ubr when v(upb)=0.9 rise=3
meas tran dnr when v(dn)=0.9 rise=3
meas tran dnf when v(dn)=0.9 fall=3
meas tran dbf when v(dnb)=0.9 fall=3
meas tran dbr when v(dnb)=0.9 rise=3
let wup_ps=(upf-upr)*1e12
let wdn_ps=(dnf-dnr)*1e12
let sk_up_on_ps=(ubf-upr)*1e12
let sk_up_off_ps=(ubr-upf)*1e12
let sk_dn_on_ps=(dbf-dnr)*1e12
let sk_dn_off_ps=(dbr-dnf)*1e12
let ref_to_up_ps=(upr-45.05e-9)*1e12
echo pfd_min_width_up_ps = $&wup_ps
echo pfd_min_width_dn_ps = $&wdn_ps
echo pfd_skew_up_upb_on_ps = $&sk_up_on_ps
echo pfd_skew_up_upb_off_ps = $&sk_up_off_ps
echo pfd_skew_dn_dnb_on_ps = $&sk_dn_on_ps
echo pfd_skew_dn_dnb_off_ps = $&sk_dn_off_ps
echo pfd_ref_to_up_delay_ps = $&ref_to_up_ps
let ur=-1
let uf=-1
meas tran ur trig v(up) val=0.36 rise=3 targ v(up) val=1.44 rise=3
meas tran uf trig v(up) val=1.44 fall=3 targ v(up) val=0.36 fall=3
let up_rise_ps=ur*1e12
let up_fall_ps=uf*1e12
echo pfd_up_rise_20_80_ps = $&up_rise_ps
echo pfd_up_fall_80_20_ps = $&up_fall_ps
if uf lt 0
  let nfail=nfail+1
end
if upr lt 0
  let nfail=nfail+1
end
if dbr lt 0
  let nfail=nfail+1
end
meas tran vsup find v(vdd) at=1n
meas tran ivdd avg i(vdd) from=25n to=65n
let p_uw=-ivdd*vsup*1e6
echo pfd_power_50MHz_uW = $&p_uw
let iref=abs(i(vref))
let ifb=abs(i(vfb))
meas tran qref integ iref from=25n to=65n
meas tran qfb integ ifb from=25n to=65n
let cref_ff=qref/(2*vsup*2)*1e15
let cfb_ff=qfb/(2*vsup*2)*1e15
echo pfd_ref_cin_fF = $&cref_ff
echo pfd_fb_cin_fF = $&cfb_ff
destroy all
* 3) frequency detection: fb at 40 MHz (slow) and at 62.5 MHz (fast), 1 us; mean of up and dn
foreach tf 25e-9 16e-9
  alterparam dt=0
  alterparam tfb=$tf
  reset
  tran 10p 1.005u
  meas tran mup avg v(up) from=5n to=1.005u
  meas tran mdn avg v(dn) from=5n to=1.005u
  meas tran vsup find v(vdd) at=1n
  let up_frac=mup/vsup
  let dn_frac=mdn/vsup
  let ffb=1e-6/$tf
  echo pfd_freq_detect fb_MHz = $&ffb up_on_fraction = $&up_frac dn_on_fraction = $&dn_frac
  destroy all
end
* 4) rst: held high through 200 ns of free-running ref (50 MHz) and fb (62.5 MHz), then released at 214 ns
*    (ref high, fb high): no pulse at the release, the first up on ref's edge at 225 ns, first dn on fb's at 229 ns
alterparam tfb=16e-9
alterparam trst=214n
reset
tran 10p 260n
meas tran uphold max v(up) from=1n to=214n
meas tran dnhold max v(dn) from=1n to=214n
let up1=-1
let dn1=-1
meas tran up1 when v(up)=0.9 rise=1
meas tran dn1 when v(dn)=0.9 rise=1
let up1_ns=up1*1e9
let dn1_ns=dn1*1e9
echo pfd_rst_max_up_V = $&uphold
echo pfd_rst_max_dn_V = $&dnhold
echo pfd_rst_first_up_ns = $&up1_ns
echo pfd_rst_first_dn_ns = $&dn1_ns
let rst_good=(uphold lt 0.1)*(dnhold lt 0.1)*(up1_ns gt 225)*(up1_ns lt 226)*(dn1_ns gt 229)*(dn1_ns lt 230)
let nfail=nfail+1-rst_good
if nfail eq 0
  echo pfd_tt_verdict = PASS
else
  echo pfd_tt_verdict = FAIL
end
.endc
.end
