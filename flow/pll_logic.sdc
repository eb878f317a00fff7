set ref4_period 25.6
set pclk_period 25.0

# clocks
create_clock -name clk_ref4 -period $ref4_period [get_ports clk_ref4]
create_clock -name pclk -period $pclk_period [get_ports pclk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# register port
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay -clock pclk -max [expr {0.4 * $pclk_period}] $apb_inputs
set_input_delay -clock pclk -min 0 $apb_inputs
set_output_delay -clock pclk -max [expr {0.4 * $pclk_period}] $apb_outputs
set_output_delay -clock pclk -min 0 $apb_outputs

# analog controls
set controls [get_ports {band[*] vco_en cp_en hold park cal clear track_hold lock}]
set_output_delay -clock clk_ref4 -max [expr {0.3 * $ref4_period}] $controls
set_output_delay -clock clk_ref4 -min 0 $controls

# retime samples div_release on the rising reference edge half a reference period after clk_ref4
set_output_delay -clock clk_ref4 -max [expr {$ref4_period - 3.2}] [get_ports div_release]
set_output_delay -clock clk_ref4 -min 0 [get_ports div_release]

# asynchronous inputs
# The taps, the lock flag and the reset reach only synchronisers (band_search's tap flops, sync2 and
# reset_sync), so they get a bound on their wire instead of a clocked check, and no hold check.
set async_inputs [get_ports {tap_i tap_q lock_flag rst_n}]
set_input_delay -clock clk_ref4 0 $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# clock domain crossings
# Control enters clk_ref4 and status enters pclk only through the first stage of a sync2. The bound
# keeps the skew between the bits of each word far under either period.
set control_first [get_pins control_synchroniser.meta*/D]
set status_first [get_pins registers.status_synchroniser.meta*/D]
# an empty list here would widen the exceptions to every path from the clock
if {[llength $control_first] == 0 || [llength $status_first] == 0} {
  error "a synchroniser's first stage is missing from the netlist"
}
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks pclk] -to $control_first
set_false_path -hold -from [get_clocks pclk] -to $control_first
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk_ref4] -to $status_first
set_false_path -hold -from [get_clocks clk_ref4] -to $status_first
