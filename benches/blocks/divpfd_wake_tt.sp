divpfd_wake_tt: the DR-8 wake order on div and pfd together; the first fb edge against the next ref edge
* Standby until 200 ns: clk stopped low, div rst_n low, pfd rst high, ref (50 MHz, edges at 5 + 20 k ns) running.
* The ring wakes at 200 ns + a phase offset: clk at 700 MHz = 14 x 50 MHz (s = 2, N = 14), i.e. locked.
* The divider is released on the ref rising edge at 245 ns, the pfd on the following ref falling edge (255 ns).
* The first pair after the wake: ref at 265 ns (up) against the divider's first fb edge (dn).
* fb_early_ps = t(first up) - t(first dn): positive = fb early. Expected T_clk - d - t_cq, with d the time from
* the release to the first clk edge the divider takes (0.12 ns .. T_clk + 0.12 ns at tt) and t_cq = 0.14 ns:
* -0.26 .. +1.17 ns; the check allows -0.4 .. +1.43 ns (one clk period).
* Run from a run folder: ngspice -b divpfd_wake_tt.sp (about 4 min).
.include ../../build/kit/tt.spice
.include ../../build/netlist/div.spice
.include ../../build/netlist/pfd.spice

.param fclk=0.7e9 ph=0 tr=60p
vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vclk clk 0 pulse(0 {vdd} {200n+ph/fclk} {tr} {tr} {0.5/fclk-tr} {1/fclk})
vdr rst_n 0 pwl(0 0 245.0n 0 245.1n {vdd})
vpr prst 0 pwl(0 {vdd} 255.0n {vdd} 255.1n 0)
vs2 s2 0 0
vs1 s1 0 {vdd}
vs0 s0 0 0

xdiv vdd 0 clk rst_n s2 s1 s0 fb div
cw fb 0 5f
xpfd vdd 0 prst ref fb up upb dn dnb pfd
cu  up  0 15f
cub upb 0 15f
cd  dn  0 15f
cdb dnb 0 15f

.options method=trap
.control
set num_threads=1
let nfail=0
foreach p 0 0.125 0.25 0.375 0.5 0.625 0.75 0.875
  alterparam ph=$p
  reset
  tran 20p 300n
  let tu=-1
  let td=-1
  meas tran uhold max v(up) from=1n to=255n
  meas tran dhold max v(dn) from=1n to=255n
  meas tran tu when v(up)=0.9 rise=1
  meas tran td when v(dn)=0.9 rise=1
  let early_ps=(tu-td)*1e12
  let tu_ns=tu*1e9
  let phdeg=$p*360
  echo divpfd_wake clk_phase_deg = $&phdeg first_up_ns = $&tu_ns fb_early_ps = $&early_ps
  let good=(uhold lt 0.1)*(dhold lt 0.1)*(tu_ns gt 265)*(tu_ns lt 266)*(early_ps gt -400)*(early_ps lt 1430)
  let nfail=nfail+1-good
  destroy all
end
if nfail eq 0
  echo divpfd_wake_tt_verdict = PASS
else
  echo divpfd_wake_tt_verdict = FAIL
end
.endc
.end
