# After the flow's final report (routed, extracted, both corners loaded): the figures that flow/run.py prints,
# one "name value" a line in REPORTS_DIR/plarx_figures.txt. Slack in ns, area in um2, power in W.
set out [open $::env(REPORTS_DIR)/plarx_figures.txt w]
foreach corner {slow fast} {
    puts $out "setup_$corner [sta::worst_slack -max -corner $corner]"
    puts $out "hold_$corner [sta::worst_slack -min -corner $corner]"
}
# power at the slow corner with OpenSTA's default activity: every input toggles 0.1 times a clock period,
# clocks at their SDC frequencies (ref_clk 50 MHz, fb_clk 167 MHz: an upper bound), internal nets propagated
puts $out "power_slow_w [lindex [sta::design_power [sta::find_scene slow]] 3]"
# core cell area: every standard cell but the fillers and the well taps
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [$master isFiller] || [$master getType] == "CORE_WELLTAP" } { continue }
    set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
}
puts $out "area_um2 $area"
close $out
