* div_n: the behavioural divider honours s2..s0: N = 12 + s. A 1 GHz clock into five dividers
* (s = 0..4); each fb period, in clock periods, is printed as n0..n4 (expect 12..16), and the
* clock edge after the reset's release that the first fb edge follows as k0..k4 (expect 12..16).
* Run from a run folder (build/run/behav): ngspice -b <repository>/benches/behavioural/div_n.sp

* --- includes ---
.include div.spice

* --- sources: supply, 1 GHz clock, reset released at 5 ns ---
vdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 0 20p 20p 480p 1n)
vrst rst_n 0 pwl(0 0 5n 0 5.1n 1.8)

* --- DUT: one divider a setting (s2 s1 s0 tied to vdd or 0) ---
x0 vdd 0 clk rst_n 0 0 0 fb0 div
x1 vdd 0 clk rst_n 0 0 vdd fb1 div
x2 vdd 0 clk rst_n 0 vdd 0 fb2 div
x3 vdd 0 clk rst_n 0 vdd vdd fb3 div
x4 vdd 0 clk rst_n vdd 0 0 fb4 div

* --- measures: first fb edge; fb period from its 3rd to 4th rising edge, in 1 ns clock periods ---
* (clk rises through 0.9 V at k ns + 10 ps; rst_n crosses 0.9 V at 5.05 ns; clk to fb is 0.1 ns)
.options method=trap
.control
set num_threads=1
tran 10p 120n 0 25p
meas tran f0 when v(fb0)=0.9 rise=1
meas tran f1 when v(fb1)=0.9 rise=1
meas tran f2 when v(fb2)=0.9 rise=1
meas tran f3 when v(fb3)=0.9 rise=1
meas tran f4 when v(fb4)=0.9 rise=1
meas tran t0 trig v(fb0) val=0.9 rise=3 targ v(fb0) val=0.9 rise=4
meas tran t1 trig v(fb1) val=0.9 rise=3 targ v(fb1) val=0.9 rise=4
meas tran t2 trig v(fb2) val=0.9 rise=3 targ v(fb2) val=0.9 rise=4
meas tran t3 trig v(fb3) val=0.9 rise=3 targ v(fb3) val=0.9 rise=4
meas tran t4 trig v(fb4) val=0.9 rise=3 targ v(fb4) val=0.9 rise=4
let n0 = t0/1n
let k0 = floor((f0 - 5.05n)/1n)
let k1 = floor((f1 - 5.05n)/1n)
let k2 = floor((f2 - 5.05n)/1n)
let k3 = floor((f3 - 5.05n)/1n)
let k4 = floor((f4 - 5.05n)/1n)
let n1 = t1/1n
let n2 = t2/1n
let n3 = t3/1n
let n4 = t4/1n
print n0 n1 n2 n3 n4 k0 k1 k2 k3 k4
.endc
.end
