# BUDGETS (ns, pF)
set clk_period 10.0
set bench_input_max 2.0     ;# start, range and rst_n from the bench's flops
set comp_input_max 6.5      ;# up-shifter 1.5, latch 3 and down-shifter 2 after the edge
set input_min 0.1
set output_max 2.0
set output_min 0.0
set port_load 0.010

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load $port_load [all_outputs]
set_max_fanout 8 [current_design]

# PORTS
# Delays count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set bench_inputs [get_ports {rst_n start range}]
set_input_delay {*}$outside -max $bench_input_max $bench_inputs
set_input_delay {*}$outside -min $input_min $bench_inputs
set_input_delay {*}$outside -max $comp_input_max [get_ports comp]
set_input_delay {*}$outside -min $input_min [get_ports comp]
set_output_delay {*}$outside -max $output_max [all_outputs]
set_output_delay {*}$outside -min $output_min [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
