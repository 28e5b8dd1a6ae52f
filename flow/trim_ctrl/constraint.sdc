# Trim controller beside the macro, 50 MHz

current_design trim_ctrl

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester, fuse bank and macro pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

set_input_delay -clock clk -max 4.0 [get_ports {rst_n start fuse[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n start fuse[*]}]

# dout is valid 6 ns after the macro's edge and held until the next read's dout, well after the edge
set_input_delay -clock clk -max 6.0 [get_ports {sa_pol[*]}]
set_input_delay -clock clk -min 1.0 [get_ports {sa_pol[*]}]

# tm and trim meet the macro's input flops and sense amplifiers
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
