# plarx_ctrl: clocks, ports and crossings for the flow (flow/config.mk) and, after the clock tree, again
# from flow/post_cts.tcl with ::clock_tree_built set. Times in ns, loads in pF.
current_design plarx_ctrl

# ref_clk: the 50 MHz reference; the logic runs on both of its edges (the Gray sample and pfd_rst fall).
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
# fb_clk: the divider's output, f_ring / N. The ring's band tops reach 1492 MHz at tt (tests/cases), so
# fb stays under 125 MHz at N = 12; 6 ns (ring at 2 GHz) bounds it with room at the fast corners.
create_clock -name fb_clk -period 6.0 [get_ports fb_clk]
# spi_sclk is no clock here: the logic oversamples it with ref_clk (two flops, SPI at most 10 MHz).

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
    set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# the sign-off's 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports: a buf_4 outside drives each input; each output drives 10 fF of analog inputs and wire
set in_ports [list rst_n spi_sclk spi_csn spi_mosi standby]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports $in_ports]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {ref_clk fb_clk}]
set_load 0.010 [all_outputs]

# Outputs change on ref_clk (pfd_rst on its falling edge): the analog blocks get 20 % of the period.
set_output_delay -clock ref_clk -max 4.0 [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# rst_n: asserted asynchronously, released through two-flop synchronisers, one a clock (rst_ref_q on
# ref_clk, rst_fb_q on fb_clk). Into their asynchronous pins it is a false path; what they drive is an
# ordinary path of their clock, timed for recovery and removal (OpenSTA's default), the falling-edge
# flops' half period included. The walk stops the flow if rst_n reaches anything else.
proc plarx_rst_loads { net } {
    set loads {}
    foreach pin [get_pins -quiet -of_objects $net -filter "direction == input"] {
        set cell [get_cells -of_objects $pin]
        if { [get_property [get_lib_cells -of_objects $cell] is_buffer] } {
            foreach out [get_pins -of_objects $cell -filter "direction == output"] {
                set loads [concat $loads [plarx_rst_loads [get_nets -of_objects $out]]]
            }
        } else {
            lappend loads $pin
        }
    }
    return $loads
}
set rst_sync {}
foreach cell [get_cells -quiet {rst_ref_q* rst_fb_q*}] {
    # the flops, not the tie cells the flow names after them
    if { [llength [get_pins -quiet -of_objects $cell -filter "name == CLK"]] } { lappend rst_sync $cell }
}
if { [llength $rst_sync] != 4 } {
    error "constraint.sdc: [llength $rst_sync] reset synchroniser flops (rst_ref_q*, rst_fb_q*), not 4"
}
set rst_sync_names {}
foreach cell $rst_sync { lappend rst_sync_names [get_full_name $cell] }
set rst_loads [plarx_rst_loads [get_nets rst_n]]
if { [llength $rst_loads] != 4 } {
    error "constraint.sdc: rst_n reaches [llength $rst_loads] pins, not the synchronisers' 4"
}
foreach pin $rst_loads {
    set cell [get_cells -of_objects $pin]
    if { [lsearch -exact $rst_sync_names [get_full_name $cell]] < 0 ||
         [get_property $pin name] != "RESET_B" } {
        error "constraint.sdc: rst_n reaches [get_full_name $pin], not a synchroniser's RESET_B"
    }
}
set_false_path -from [get_ports rst_n]

# SPI pins and standby are asynchronous inputs into two-flop synchronisers: a bound, no hold check
set async_in [get_ports {spi_sclk spi_csn spi_mosi standby}]
set_input_delay -clock ref_clk 0.0 $async_in
set_max_delay 10.0 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# The Gray count crosses from fb_clk to ref_clk's falling-edge sample: each bit within one fb period,
# so that a sample is never more than one count from the true one. No hold check across the crossing.
set_max_delay 6.0 -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
