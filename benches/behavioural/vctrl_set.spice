* vctrl_set (behavioural): an ideal level through 200 Ohm and a switch, open when en is low.
* sel 0..4 gives 0.35 / 0.55 / 0.85 / 1.15 / 1.35 V (the levels at vdd = 1.8 V; sel 5..7 read as 4).
* 200 Ohm drives >= 150 uA within 30 mV of the level and settles C1 in a nanosecond (C2 follows
* through R2: R2 C2 = 0.36 us). Logic inputs are full-swing CMOS, read as their voltage over 1.8 V
* (sel by linear VCVS); the table and the switch are XSPICE models.
.subckt vctrl_set vdd vss en sel2 sel1 sel0 vctrl
es2 sel w1 sel2 vss 2.2222222    ; sel = (4 sel2 + 2 sel1 + sel0) / 1.8 V
es1 w1 w0 sel1 vss 1.1111111
es0 w0 vss sel0 vss 0.5555556
atab %vd(sel vss) %vd(lev vss) vs_table
rset lev sw 200
aon %vd(en vss) %gd(sw vctrl) vs_sw                  ; closed when en is high
.model vs_table pwl(x_array=[-1 0 1 2 3 4 5] y_array=[0.35 0.35 0.55 0.85 1.15 1.35 1.35] input_domain=0.01 fraction=TRUE)
.model vs_sw aswitch(cntl_off=0.8 cntl_on=1.0 r_off=1e12 r_on=0.01 log=TRUE)
.ends
