* ring_bias (behavioural): the band code and vctrl set the ring's frequency; vtc stands for it (vtb held at 0 V,
* byp and slp unused: the transistor ring_bias's band and control paths are one here).
* Law (stated, kept simple): f = f_band + K_vco (vctrl - 0.85 V), f_band = 400 MHz + 25 MHz x band,
* K_vco = 250 MHz/V: band 16 gives 800 MHz at 0.85 V (188 MHz at band 0 and vctrl 0: never below).
* vtc = f / 1 GHz (volts stand for GHz), read by the behavioural ring_core: swap the two together.
* vtc = (en / 1.8 V) x (0.1875 + 0.025 band + 0.25 vctrl) V: the logic inputs are full-swing CMOS,
* read as their voltage over 1.8 V, so linear VCVS do all the sums and one XSPICE multiplier the
* enable (en low: vtc = 0). ib_in only loads bias_gen's 10 uA, like the tail diode (0.6 V).
.subckt ring_bias vdd vss en vctrl b4 b3 b2 b1 b0 ib_in byp vtb vtc slp
rvtb vtb vss 1k                  ; the band gate: unused here
rslp slp vss 1k                  ; the headers' drive: unused here
rib ib_in vss 60k                ; stands for the tail diode
eb4 band w3 b4 vss 8.8888889     ; band = (16 b4 + 8 b3 + 4 b2 + 2 b1 + b0) / 1.8 V, a VCVS a bit
eb3 w3 w2 b3 vss 4.4444444
eb2 w2 w1 b2 vss 2.2222222
eb1 w1 w0 b1 vss 1.1111111
eb0 w0 vss b0 vss 0.5555556
ek flin y1 vctrl vss 0.25        ; K_vco / 1 GHz x vctrl
es y1 y0 band vss 0.025          ; 25 MHz a band step
vf0 y0 vss 0.1875                ; 400 MHz - K_vco x 0.85 V
amul [%vd(en vss) %vd(flin vss)] %vd(vtc vss) rb_on
.model rb_on mult(out_gain=0.5555556)   ; en / 1.8 V
.ends
