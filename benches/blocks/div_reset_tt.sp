div_reset_tt: static reset with clk stopped (100 us), wake, and the first fb edge against the release phase
* 1) rst_n low for 100 us with clk stopped low, then high; every state node starts at its WRONG value (.ic),
*    so the reset must force them. Printed at 99.9 us: u q2 y1 y2 y3 fb (reset state 1 0 1 0 1 0).
*    Then the wake: clk starts at 800 MHz at 100 us, rst_n rises 40 ns later at mid-period after a clk edge,
*    and the first fb rising edge must come on the N-th clk edge after the release (N = 14, s = 2).
* 2) the release phase: rst_n rises at 16 phases across one clk period (1.6 GHz, N = 12); each prints the
*    clk edge (counted from the first edge after rst_n crosses vdd/2) on which fb first rises, and the next period.
* Run from a run folder: ngspice -b div_reset_tt.sp (about 4 min).
* Prints name = value lines; the verdict is FAIL on any wrong state or count.
.include ../../build/kit/tt.spice
.include ../../build/netlist/div.spice
.include ../../build/netlist/pfd.spice

.param f=0.8e9 sv=2 tr=60p cwire=5f clkhi=0 tw=100u trel=100.040625u
vdd  vdd  0 {vdd}
vddp vddp 0 {vdd}
vclk clk 0 pulse({clkhi*vdd} {vdd-clkhi*vdd} {tw} {tr} {tr} {0.5/f-tr} {1/f})
vrst rst_n 0 pwl(0 0 {trel-tr/2} 0 {trel+tr/2} {vdd})
vs2 s2 0 {vdd*floor(sv/4)}
vs1 s1 0 {vdd*(floor(sv/2)-2*floor(sv/4))}
vs0 s0 0 {vdd*(sv-2*floor(sv/2))}

xdiv vdd 0 clk rst_n s2 s1 s0 fb div
cw fb 0 {cwire}
xpfd vddp 0 0 0 fb up upb dn dnb pfd
cu up 0 15f
cub upb 0 15f
cd dn 0 15f
cdb dnb 0 15f
* every state node and dynamic node starts at the wrong value
.ic v(xdiv.u)=0 v(xdiv.x2)=0 v(xdiv.q2)=1.8 v(xdiv.y1)=0 v(xdiv.y2)=1.8 v(xdiv.y3)=0 v(fb)=1.8
+ v(xdiv.b1)=1.8 v(xdiv.b2)=1.8 v(xdiv.k1b)=1.8 v(xdiv.k3b)=1.8 v(xdiv.k2b)=0 v(xdiv.k4b)=0
+ v(xdiv.a1)=1.8 v(xdiv.a2)=1.8 v(xdiv.k2a)=1.8 v(xdiv.k4a)=1.8

.options method=trap
.control
set num_threads=1
let nfail=0
* 1) static reset, clk stopped low then stopped high; wake at 800 MHz
foreach hi 0 1
  alterparam clkhi=$hi
  alterparam f=0.8e9
  alterparam sv=2
  alterparam tw=100u
  alterparam trel=100.040625u
  reset
  tran 25p 100.1u 0 2n uic
  meas tran vu  find v(xdiv.u)  at=99.9u
  meas tran vq2 find v(xdiv.q2) at=99.9u
  meas tran vy1 find v(xdiv.y1) at=99.9u
  meas tran vy2 find v(xdiv.y2) at=99.9u
  meas tran vy3 find v(xdiv.y3) at=99.9u
  meas tran vfb find v(fb)      at=99.9u
  meas tran ivdd avg i(vdd) from=50u to=99.9u
  let ileak_na=-ivdd*1e9
  echo div_reset_clk_stopped_high = $hi u = $&vu q2 = $&vq2 y1 = $&vy1 y2 = $&vy2 y3 = $&vy3 fb = $&vfb idd_nA = $&ileak_na
  let st=(vu gt 1.6)*(vq2 lt 0.1)*(vy1 gt 1.6)*(vy2 lt 0.1)*(vy3 gt 1.6)*(vfb lt 0.1)
  let t1=-1
  let t2=-1
  meas tran t1 when v(fb)=0.9 rise=1
  meas tran t2 when v(fb)=0.9 rise=2
  let first=floor((t1-100e-6)*0.8e9+1e-3)-32
  let nmeas=(t2-t1)*0.8e9
  echo div_wake_clk_stopped_high = $hi first_fb_edge = $&first n = $&nmeas
  let good=st*(first eq 14)*(abs(nmeas-14) lt 0.01)
  let nfail=nfail+1-good
  destroy all
end
* 2) release phase across one 1.6 GHz period (edges at 0.2 ns + k 625 ps), N = 12
alterparam clkhi=0
alterparam f=1.6e9
alterparam sv=0
alterparam tw=0.2n
foreach ph 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let trel=0.2e-9+4/1.6e9+$ph/16/1.6e9
  alterparam trel=$&trel
  reset
  tran 12.5p 20n
  let t1=-1
  let t2=-1
  meas tran t1 when v(fb)=0.9 rise=1
  meas tran t2 when v(fb)=0.9 rise=2
  let nmeas=(t2-t1)*1.6e9
  let e0=floor((trel-0.2e-9)*1.6e9)+1
  let first=floor((t1-0.2e-9)*1.6e9+1e-3)-e0+1
  let phdeg=$ph*22.5
  echo div_release_phase_deg = $&phdeg first_fb_edge = $&first n = $&nmeas
  if t2 lt 0
    let nfail=nfail+1
  end
  if abs(nmeas-12) gt 0.01
    let nfail=nfail+1
  end
  if first lt 11
    let nfail=nfail+1
  end
  if first gt 13
    let nfail=nfail+1
  end
  destroy all
end
if nfail eq 0
  echo div_reset_tt_verdict = PASS
else
  echo div_reset_tt_verdict = FAIL
end
.endc
.end
