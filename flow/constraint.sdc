current_design ricbo_bist

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# MACRO READ DATA
# q leaves the macro about 2.5 ns after the rising edge at the slow corner and
# is sampled on the falling edge. The minimum of 1.0 ns is an estimate for the
# fast corner.
set_input_delay -clock clk -max 2.5 [get_ports {q[*]}]
set_input_delay -clock clk -min 1.0 [get_ports {q[*]}]

# MACRO CONTROLS
# a, we, test and d are launched on the falling edge and captured by the
# macro's input flops on the next rising edge. The 2.0 ns covers their setup
# and the wiring to them.
set macro_inputs [get_ports {a[*] we test d[*]}]
set_output_delay -clock clk -max 2.0 $macro_inputs
set_output_delay -clock clk -min 0.0 $macro_inputs

# TEST PORTS
set test_inputs [get_ports {rst_n start pattern}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $test_inputs
set_input_delay -clock clk -min 0.5 $test_inputs
set test_outputs [get_ports {fail_map[*] done}]
set_output_delay -clock clk -max [expr {0.2 * $period}] $test_outputs
set_output_delay -clock clk -min 0.0 $test_outputs
