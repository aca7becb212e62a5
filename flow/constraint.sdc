# bgr_cal constraints, 100 kHz clock
current_design bgr_cal

set period 10000.0
create_clock -name clk -period $period [get_ports clk]

# cmp from the comparator stage
set_input_delay -max [expr {0.5 * $period}] -clock clk [get_ports cmp]
# cmp only moves in answer to a trim change, at least 100 ns after the edge
set_input_delay -min 100.0 -clock clk [get_ports cmp]

# trim and cal to the op-amp's buffers
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {cal done trim[*]}]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk cmp rst_n}]

# por_n comes from the analog start-up circuit, asynchronous to clk. We leave
# its release untimed because the first edge after it only moves step[0], so
# a late release costs one settling cycle and nothing else.
set_false_path -from [get_ports rst_n]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
