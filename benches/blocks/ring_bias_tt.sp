ring_bias_tt: ring_bias's DC transfer and the capacitance its inputs show, at tt
* ring_bias drives ring_core's tails (as in the PLL); phases hang on the ring (DC here).
* Prints ring_bias's supply current against vctrl, the band and control diodes' currents (M43, M42) at 0.85 V, for bands 0, 9, 31; the small-signal
* capacitance at vctrl (1 MHz, the loop filter sees it beside C1) for those bands, and at en (ring_bias
* and the twelve phase_buf together: en_ring drives both).
* Run: benches/blocks/ring_run.sh ring_bias_tt.sp. A failed value exits 1.
.include ../../build/kit/tt.spice
.include ../../build/netlist/ring_stage.spice
.include ../../build/netlist/ring_bias.spice
.include ../../build/netlist/phase_buf.spice
.include ../../spice/ring_core.spice
.include ../../spice/phases.spice

.param band=9
vrb  vdd_rb 0 {vdd}
vdd  vdd 0 {vdd}
ven  en 0 dc {vdd} ac 0
vbyp byp 0 dc 0   ; the band filter in place, as in lock
vctl vctrl 0 dc 0.85 ac 1
vb4 b4 0 {vdd*floor(band/16)}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
iib vdd ib_in 10u
xrb  vdd_rb 0 en vctrl b4 b3 b2 b1 b0 ib_in byp vtb vtc slp ring_bias
xrc  vdd 0 vtb vtc slp p0 p1 p2 p3 n0 n1 n2 n3 ring_core
xph  vdd 0 en p0 p1 p2 p3 n0 n1 n2 n3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dclk phases

.control
set num_threads=1
foreach b 0 9 31
  alterparam band=$b
  reset
  dc vctl 0.35 1.35 0.1
  let iref = -i(vrb)
  let k = 0
  while k < 11
    let v = 0.35 + 0.1*k
    let ia = iref[k]*1e6
    echo band $b vctrl $&v supply_ua = $&ia
    let k = k + 1
  end
  op
  let iband = @m.xrb.xm43.msky130_fd_pr__nfet_01v8[id]*1e6
  let ictl = @m.xrb.xm42.msky130_fd_pr__nfet_01v8[id]*1e6
  echo band $b vctrl 0.85 band_diode_ua = $&iband
  echo band $b vctrl 0.85 control_diode_ua = $&ictl
  ac lin 1 1e6 1e6
  let c = -imag(i(vctl))/(2*pi*1e6)*1e15
  echo band $b cin_vctrl_ff = $&c
end
alter vctl ac = 0
alter ven ac = 1
ac lin 1 1e6 1e6
let c = -imag(i(ven))/(2*pi*1e6)*1e15
echo cin_en_ff = $&c
quit 0
.endc
.end
