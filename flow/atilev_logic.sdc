# clock, 1 MHz
set period 1000.0
create_clock -name clk -period $period [get_ports clk]

# tree built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set analog [get_ports {sign_a gate therm[*]}]
set pins   [get_ports {rst en}]
set outs   [all_outputs]

# analog: settled 30 ns before fall
set_input_delay -clock clk -clock_fall -max [expr {$period - 30.0}] $analog
# analog: held 5 ns after fall
set_input_delay -clock clk -clock_fall -min 5.0 $analog

# rst, en: pins on clk fall
# en: asynchronous, two flops; timed plainly
set_input_delay -clock clk -clock_fall -max [expr {$period / 2.0}] $pins
set_input_delay -clock clk -clock_fall -min 1.0 $pins

# outputs: 100 ns outside, 900 ns left
set_output_delay -clock clk -clock_fall -max 100.0 $outs
set_output_delay -clock clk -clock_fall -min 0.0 $outs

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 $outs
