current_design testctl

create_clock -name clk -period 125.0 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# board side
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# tm0 and tm1 enter only the synchroniser, so no path from them is timed
set_false_path -from [get_ports {tm0 tm1}]

# every flop's D equals its reset value while reset is held, except the synchroniser's first stage, so an unaligned release is safe
# en resets the flops as rst_n does, and the clock is stopped while it is low
set_false_path -from [get_ports {rst_n en}]

# the mux gates and buf_en must follow the clock edge within 20 ns
set_output_delay 105.0 -clock clk [all_outputs]
