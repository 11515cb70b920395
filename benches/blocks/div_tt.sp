div_tt: divider counts N = 12..16 from 400 MHz up, fastest clk for N = 12 and 16, power, clk input capacitance
* fb drives the pfd's real fb input plus 5 fF of wire. clk is full swing with 60 ps edges (the phase buffer's).
* rst_n rises at mid-period after clk edge 4: the first fb rising edge is expected on clk edge 4 + N.
* Prints name = value lines; a missing measure leaves -1 and makes good = 0 and the verdict FAIL.
* Run from a run folder: ngspice -b div_tt.sp (about 8 min).
.include ../../build/kit/tt.spice
.include ../../build/netlist/div.spice
.include ../../build/netlist/pfd.spice

.param f=0.8e9 sv=2 tr=60p tdel=0.2n cwire=5f
.param trel={tdel+4.5/f}

vdd  vdd  0 {vdd}
vddp vddp 0 {vdd}
vclk clk 0 pulse(0 {vdd} {tdel} {tr} {tr} {0.5/f-tr} {1/f})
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

.options method=trap
.control
set num_threads=1
let nfail=0
* 1) N = 12..16 at 400 MHz to 1.6 GHz: N over three fb periods, first fb edge after release, clk-to-fb delay
foreach fr 0.4e9 0.8e9 1.2e9 1.6e9
  foreach s 0 1 2 3 4
    alterparam f=$fr
    alterparam sv=$s
    reset
    let n=12+$s
    let tstop=0.2e-9+(4.5+4*n+1)/$fr
    let tstep=1/(50*$fr)
    tran $&tstep $&tstop
    let t1=-1
    let t4=-1
    meas tran t1 when v(fb)=0.9 rise=1
    meas tran t4 when v(fb)=0.9 rise=4
    let nmeas=(t4-t1)*$fr/3
    let first=floor((t1-0.2e-9)*$fr+1e-3)-4
    let tcq_ps=((t1-0.2e-9)-(4+n)/$fr)*1e12
    let mhz=$fr/1e6
    let good=(t1 gt 0)*(t4 gt 0)*(abs(nmeas-n) lt 0.01)*(first eq n)
    echo div_n_s{$s}_f{$&mhz} = $&nmeas first_fb_edge = $&first tcq_ps = $&tcq_ps good = $&good
    let nfail=nfail+1-good
    destroy all
  end
end
echo div_failures_400_to_1600MHz = $&nfail
* 2) the fastest clk at which N = 12 and N = 16 still count right (200 MHz steps from 1.8 GHz)
foreach s 0 4
  let fmax=1.6e9
  let stop=0
  foreach fr 1.8e9 2.0e9 2.2e9 2.4e9 2.6e9 2.8e9 3.0e9 3.2e9 3.4e9 3.6e9 3.8e9 4.0e9
    if stop eq 0
      alterparam f=$fr
      alterparam sv=$s
      reset
      let n=12+$s
      let tstop=0.2e-9+(4.5+4*n+1)/$fr
      let tstep=1/(50*$fr)
      tran $&tstep $&tstop
      let t1=-1
      let t4=-1
      meas tran t1 when v(fb)=0.9 rise=1
      meas tran t4 when v(fb)=0.9 rise=4
      let nmeas=(t4-t1)*$fr/3
      let first=floor((t1-0.2e-9)*$fr+1e-3)-4
      let good=(t1 gt 0)*(t4 gt 0)*(abs(nmeas-n) lt 0.01)*(first eq n)
      if good eq 1
        let fmax=$fr
      else
        let stop=1
      end
      destroy all
    end
  end
  let fmax_mhz=fmax/1e6
  echo div_fmax_s{$s}_MHz = $&fmax_mhz
end
* 3) power and clk input capacitance at 800 MHz, N = 14 (s = 2)
alterparam f=0.8e9
alterparam sv=2
reset
tran 25p 60n
let t1=-1
let t2=-1
meas tran t1 when v(fb)=0.9 rise=2
meas tran t2 when v(fb)=0.9 rise=3
meas tran vsup find v(vdd) at=1n
meas tran idiv avg i(vdd) from=t1 to=t2
let p_div_uw=-idiv*vsup*1e6
let iclk=abs(i(vclk))
meas tran qclk integ iclk from=t1 to=t2
let c_clk_ff=qclk/(2*vsup*14)*1e15
if t1 lt 0
  let nfail=nfail+1
end
let fbw=-1
let fbr=-1
let fbf=-1
meas tran fbw trig v(fb) val=0.9 rise=2 targ v(fb) val=0.9 fall=2
meas tran fbr trig v(fb) val=0.36 rise=2 targ v(fb) val=1.44 rise=2
meas tran fbf trig v(fb) val=1.44 fall=2 targ v(fb) val=0.36 fall=2
let fb_high_ps=fbw*1e12
let fb_rise_ps=fbr*1e12
let fb_fall_ps=fbf*1e12
echo div_power_800MHz_uW = $&p_div_uw
echo div_clk_cin_fF = $&c_clk_ff
echo div_fb_high_ps = $&fb_high_ps
echo div_fb_rise_20_80_ps = $&fb_rise_ps
echo div_fb_fall_80_20_ps = $&fb_fall_ps
if fbf lt 0
  let nfail=nfail+1
end
if nfail eq 0
  echo div_tt_verdict = PASS
else
  echo div_tt_verdict = FAIL
end
.endc
.end
