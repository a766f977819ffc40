* testctl as its RTL in Icarus, for the long whole-circuit benches
* The kit's flip-flops need reltol 1e-4 in ngspice to hold their state (doc/testctl_flop_upset.rst),
* which triples a whole-circuit run, so chip and startup run the RTL through d_cosim instead.
* Its outputs drive the analog blocks through kit buffer cells, so the mux and the buffer see real
* edges from the supply. testctl_alone still runs the gates on transistors at every corner, and
* supply and powerup keep them.
.subckt testctl clk rst_n tm0 tm1 en sel_v1 sel_out sel_vcm buf_en vdd vss

* pins into the rtl
abridge_in [clk rst_n tm0 tm1 en] [clk_d rst_n_d tm0_d tm1_d en_d] pins_in
.model pins_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}

* rtl compiled by make logic
actl [clk_d rst_n_d tm0_d tm1_d en_d] [sel_v1_d sel_out_d sel_vcm_d buf_en_d] rtl
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/testctl.vvp"]

* kit buffers on the outputs
abridge_out [sel_v1_d sel_out_d sel_vcm_d buf_en_d] [sel_v1_a sel_out_a sel_vcm_a buf_en_a] pins_out
.model pins_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
xdrive_v1 sel_v1_a vss vss vdd vdd sel_v1 sky130_fd_sc_hd__buf_2
xdrive_out sel_out_a vss vss vdd vdd sel_out sky130_fd_sc_hd__buf_2
xdrive_vcm sel_vcm_a vss vss vdd vdd sel_vcm sky130_fd_sc_hd__buf_2
xdrive_en buf_en_a vss vss vdd vdd buf_en sky130_fd_sc_hd__buf_2
.ends
