* phase_buf (behavioural): differential-to-CMOS comparator with a finite edge; en low holds out low.
* One XSPICE controlled limiter: out = 6 (inp - inn + 0.15 V), held between vss and en (en low holds
* it low; high follows the enable, which the logic drives at vdd), rounded over 10 % of that range
* into each limit: 0 to 1.8 V over -0.15..+0.15 V of input, 0.9 V at zero, about 80 ps 10-90 % from
* the ring's 0.6 V differential swing at 800 MHz. 100 Ohm output resistance, so the edge also slows
* with its load (17 ps RC with the lane phases' 170 fF).
.subckt phase_buf vdd vss en inp inn out
alim %vd(inp inn) %vd(en vss) %vd(vss vss) %vd(o vss) pb_lim
rout o out 100
.model pb_lim climit(in_offset=0.15 gain=6 upper_delta=0 lower_delta=0 limit_range=0.1 fraction=TRUE)
.ends
