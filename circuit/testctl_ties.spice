.subckt testctl clk rst_n tm0 tm1 en sel_v1 sel_out sel_vcm buf_en vdd vss

* outputs held at their reset level, the controller's inputs are left unloaded
xtie_v1 vss vss vdd vdd tie_v1_high sel_v1 sky130_fd_sc_hd__conb_1
xtie_out vss vss vdd vdd tie_out_high sel_out sky130_fd_sc_hd__conb_1
xtie_vcm vss vss vdd vdd tie_vcm_high sel_vcm sky130_fd_sc_hd__conb_1
xtie_en vss vss vdd vdd tie_en_high buf_en sky130_fd_sc_hd__conb_1
.ends
