# pfd: minimum up/dn width 0.40 ns once the netlist carried diffusion areas

Symptom. benches/blocks/pfd_tt.sp on the xschem netlist gave a minimum (in-phase) up width of
403 ps, at the top of the 250..400 ps the brief asks for. The same sizes in an area-free
prototype had given 326 ps.

Cause. xschem writes each device with the kit template's drain and source areas and perimeters
(ad, as, pd, ps). Their junction capacitance slows every node of the reset loop (QB, the NOR, the
delay inverters, the NAND, A). The L = 0.3 delay pair was chosen on the area-free prototype and
overshot.

Fix. The two delay inverters (Mr3*, Mr4*) went from L = 0.3 to L = 0.2: 340 ps. From here on, delays
are tuned on the xschem netlist only.

Shown fixed. benches/blocks/pfd_tt.sp: pfd_min_width_up_ps = 339.95, pfd_min_width_dn_ps = 341.33;
the slope of up minus dn is 1 through zero.
