current_design cal_ctrl

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# cmp comes from the comparator latch, clocked one period before it is sampled and decided
# within 10 ns; 20 ns leaves room for the controller's own clock-to-output delay
# settled comes from the window detector on the preamplifier output and gets the same budget
# rst_n is timed as a synchronous input, so that recovery and removal of its release are checked
set input_ports [get_ports {cmp settled rst_n}]
set_input_delay -max 20.0 -clock clk $input_ports
set_input_delay -min 0.0 -clock clk $input_ports
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $input_ports

# every output must settle within 10 ns of its edge, so that the analog blocks see the trial's
# steps at the edges they were timed for; cmp_rst is launched on the falling edge
set output_ports [get_ports {code[*] inj cmp_clk done fail}]
set_output_delay -max [expr {$clk_period - 10.0}] -clock clk $output_ports
set_output_delay -min 0.0 -clock clk $output_ports
set_output_delay -max [expr {$clk_period - 10.0}] -clock clk -clock_fall [get_ports cmp_rst]
set_output_delay -min 0.0 -clock clk -clock_fall [get_ports cmp_rst]
# wires to the analog blocks and their switch gates
set_load 0.05 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
