* bias_gen (behavioural): three ideal 10 uA sources from vdd, scaled by en / 1.8 V (en is full-swing
* CMOS from the logic). Each output sources into the receiving block's ib_in:
* I = 10 uA x (en / 1.8 V) x tanh(V(vdd, ib) / 0.1 V), the tanh a PMOS mirror's compliance (1 - 1e-10
* with ib at 0.6 V), so an open output (ib_buf in the top deck) stops just below vdd; the 10 MOhm
* output resistance (r_o) gives each a DC path.
.subckt bias_gen vdd vss en ib_ring ib_cp ib_buf
bring vdd ib_ring i = 5.5555556u*v(en,vss)*tanh(v(vdd,ib_ring)/0.1)   ; ring_bias reference
bcp   vdd ib_cp   i = 5.5555556u*v(en,vss)*tanh(v(vdd,ib_cp)/0.1)     ; pump reference
bbuf  vdd ib_buf  i = 5.5555556u*v(en,vss)*tanh(v(vdd,ib_buf)/0.1)    ; spare
ror vdd ib_ring 10meg
roc vdd ib_cp 10meg
rob vdd ib_buf 10meg
.ends
