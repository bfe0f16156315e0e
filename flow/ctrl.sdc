# hometone_ctrl constraints

# Clock at 25 MHz, the fastest the IP takes
create_clock -name clk -period 40.0 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Comparator decision, up to half a period after the edge
set_input_delay -clock clk -max 20.0 [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# Code, reset and strobe enable, leaving a fifth of the period to the analog side
set_output_delay -clock clk -max 8.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {cmp en}]

# en only clears the synchroniser, asynchronously to clk
set_false_path -from [get_ports en]

# Derate cells and nets by 5% either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05
