* plarx_top: the whole Plarx PLL below its logic: the oscillator side (plarx_ring, with every load) and
* the detector, pump, vctrl driver and loop filter. Ports are the logic's (plarx_ctrl) outputs and inputs,
* as in the architecture's Logic section, plus the phases and vctrl.
* Each block has its own supply branch through a 0 V ammeter (vi_*; plarx_ring holds the others).
.subckt plarx_top vdd vss ref_clk en_bias en_ring band_byp en_cp pfd_rst div_rst_n vset_en vset2 vset1 vset0
+ band4 band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 s2 s1 s0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb_clk vctrl
vi_pfd  vdd vdd_pfd 0    ; ammeter: pfd
vi_cp   vdd vdd_cp 0     ; ammeter: cp
vi_vs   vdd vdd_vs 0     ; ammeter: vctrl_set
xr    vdd vss en_bias en_ring band_byp vctrl band4 band3 band2 band1 band0 div_rst_n s2 s1 s0
+     ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb_clk ib_cp plarx_ring     ; bias, ring, phases, divider, their loads
xpfd  vdd_pfd vss pfd_rst ref_clk fb_clk up upb dn dnb pfd         ; no dead zone, rst held through standby
xcp   vdd_cp vss en_cp ib_cp up upb dn dnb trim4 trim3 trim2 trim1 trim0 vctrl cp   ; I_cp = trim x 6.5 uA
xvs   vdd_vs vss vset_en vset2 vset1 vset0 vctrl vctrl_set         ; forces vctrl for the search, open otherwise
xlpf  vctrl vss lpf                                                ; C1 || (R2 + C2)
.ends
