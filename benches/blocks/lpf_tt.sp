lpf_tt: C1, R2, C2 of the loop filter at tt, from its admittance seen at vctrl
.include ../../build/kit/tt.spice
.include ../../build/netlist/lpf.spice

* sources: vctrl at mid-compliance with a 1 V AC drive; Y = I/V
vctl vctrl 0 dc 0.85 ac 1
xdut vctrl 0 lpf

.control
set num_threads=1
* two points: 1 kHz, where Im(Y)/w = C1 + C2 (w R2 C2 = 2e-3), and 100 MHz, where C2 is 40 Ohm
* so Re(Y) ~ 1/R2 and Im(Y)/w ~ C1; the small series-branch terms are taken out exactly below
ac dec 1 1k 100meg
let yy = -vctl#branch
let ylf = yy[0]
let yhf = yy[5]
let ctot = imag(ylf)/(2*pi*1e3)
let w = 2*pi*1e8
let g = real(yhf)
let c2g = ctot - 1.28p
let xc2 = 1/(w*c2g)
let r2 = (1 + sqrt(1 - 4*g*g*xc2*xc2))/(2*g)
let c1 = imag(yhf)/w - xc2/(w*(r2*r2 + xc2*xc2))
let c2 = ctot - c1
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let r2_kohm = r2/1000
let ok = (c1_pf gt 0.5) & (c1_pf lt 5) & (c2_pf gt 10) & (c2_pf lt 100) & (r2_kohm gt 2) & (r2_kohm lt 50)
echo "lpf_tt: c1_pf = $&c1_pf"
echo "lpf_tt: c2_pf = $&c2_pf"
echo "lpf_tt: r2_kohm = $&r2_kohm"
if ok = 0
  echo "lpf_tt: FAIL values out of range"
  quit 1
end
quit 0
.endc
.end
