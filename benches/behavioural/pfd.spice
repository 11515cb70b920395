* pfd (behavioural, XSPICE): two D flip-flops with D = 1 clocked by ref and fb; when both are set,
* an AND with a 300 ps delay clears them (no dead zone: both outputs pulse ~0.35 ns at lock).
* rst high holds up = dn = 0. Delays explicit: bridges 1 ps, flip-flops 40 + 10 ps, OR 10 ps.
.subckt pfd vdd vss rst ref fb up upb dn dnb
aadc [ref fb rst] [dref dfb drst] pfd_adc
aone one pfd_one
aup one dref NULL clr qu qub pfd_ff
adn one dfb NULL clr qd qdb pfd_ff
aand [qu qd] both pfd_and           ; the reset delay
aor [both drst] clr pfd_or
adac [qu qub qd qdb] [up upb dn dnb] pfd_dac
.model pfd_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model pfd_one d_pullup(load=1f)
.model pfd_ff d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=10p fall_delay=10p ic=0)
.model pfd_and d_and(rise_delay=300p fall_delay=10p)
.model pfd_or d_or(rise_delay=10p fall_delay=10p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends
