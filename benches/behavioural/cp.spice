* cp (behavioural): I_cp = code x 6.5 uA, code = t4..t0; up sources from vdd into out, dn sinks
* from out to vss; en low: out open. Each side: I = 6.5 uA x code x (en / 1.8 V) x (up / 1.8 V) x
* room: logic inputs are full-swing CMOS, read as their voltage over 1.8 V; the switch weight follows
* up (or dn) linearly; room goes 0 -> 1 over the last 0.2 V to that side's rail (compliance).
* upb and dnb are taken and left unused. ib_in only loads bias_gen's 10 uA, like the mirror's diode
* (0.6 V). Linear VCVS sum the code; XSPICE multipliers and limiters do the rest.
.subckt cp vdd vss en ib_in up upb dn dnb t4 t3 t2 t1 t0 out
rib ib_in vss 60k
ec4 code w3 t4 vss 8.8888889     ; code = (16 t4 + 8 t3 + 4 t2 + 2 t1 + t0) / 1.8 V, a VCVS a bit
ec3 w3 w2 t3 vss 4.4444444
ec2 w2 w1 t2 vss 2.2222222
ec1 w1 w0 t1 vss 1.1111111
ec0 w0 vss t0 vss 0.5555556
aru %vd(vdd out) %vd(ru vss) cp_room
ard %vd(out vss) %vd(rd vss) cp_room
aup [%vd(code vss) %vd(en vss) %vd(up vss) %vd(ru vss)] %id(vdd out) cp_i
adn [%vd(code vss) %vd(en vss) %vd(dn vss) %vd(rd vss)] %id(out vss) cp_i
.model cp_room limit(gain=5 out_lower_limit=0 out_upper_limit=1 limit_range=0.05 fraction=FALSE)
.model cp_i mult(out_gain=2.0061728e-6)   ; 6.5 uA / (1.8 V)^2
.ends
