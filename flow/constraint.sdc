# pll_ctrl on the reference and on the divider's output

set reference_period 8.0
set divider_period 6.3

create_clock -name clk_ref -period $reference_period [get_ports clk_ref]
create_clock -name clk_div -period $divider_period [get_ports clk_div]
set_clock_uncertainty 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# crossings
# Every path between the clocks ends in a synchroniser, and the Gray count's bits must land within one divider
# period of each other, so both directions are bounded by that period without clock latency and have no hold check.
set_max_delay $divider_period -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_max_delay $divider_period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_div]

# asynchronous inputs
# The PFD's flags and the reset are synchronised inside.
set_false_path -from [get_ports {late early rst_n}]

# register port
set_input_delay [expr {0.3 * $reference_period}] -clock clk_ref [get_ports {psel penable pwrite paddr* pwdata*}]
set_output_delay [expr {0.3 * $reference_period}] -clock clk_ref [get_ports {prdata* pready pslverr}]

# analog controls, settled within a reference cycle
set_output_delay 0 -clock clk_ref [get_ports {en hold shift icp* band* locked cal_done cal_fail}]

# p at the divider
# The divider's cells take p in a window after each rising edge of clk_div, measured on transistors by
# benches/p_window.py. FLOW_CORNER picks the window of one corner for the timing of one Liberty corner. The flow
# itself repairs both corners in one session with the narrower window of the two.
source $::env(P_WINDOW_TCL)
switch -- [expr {[info exists ::env(FLOW_CORNER)] ? $::env(FLOW_CORNER) : ""}] {
  slow { set windows {ss} }
  fast { set windows {ff} }
  ""   { set windows {ss ff} }
  default { error "FLOW_CORNER is $::env(FLOW_CORNER), not slow or fast" }
}
set settle [tcl::mathfunc::min {*}[lmap corner $windows { set p_window($corner,settle_ns) }]]
set hold [tcl::mathfunc::max {*}[lmap corner $windows { set p_window($corner,hold_ns) }]]
set_output_delay -max [expr {$divider_period - $settle}] -clock clk_div [get_ports {p[*]}]
set_output_delay -min [expr {-$hold}] -clock clk_div [get_ports {p[*]}]
