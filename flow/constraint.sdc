# Trim search constraints

current_design trim_search

# Clock
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# Derate on cells and wires
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Clocked ports
set io_delay [expr {0.2 * $clk_period}]
set_input_delay -max $io_delay -clock clk [get_ports {start rst_n}]
set_input_delay -min 0.0 -clock clk [get_ports {start rst_n}]
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# The pulse is asynchronous and only reaches the first synchroniser stages,
# so its wire is bounded to half a period and has no hold check.
set_input_delay 0.0 -clock clk [get_ports pulse]
set_max_delay -ignore_clock_latency [expr {0.5 * $clk_period}] -from [get_ports pulse]
set_false_path -hold -from [get_ports pulse]
