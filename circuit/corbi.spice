* corbi top level: bias, clock, biquad, test path and test controller
* testctl comes from the synthesised gate netlist or from its tie-cell stand-in, whichever the bench includes

.subckt corbi vin vout vcm iref clk rst_n tm0 tm1 en pad vdd vss
xbias iref en buf_en ib1 ib2 ib_buf vdd vss bias
xclock clk p1 p1b p1e p2 p2b p2e vdd vss clkgen
xcore vin vcm v1 vout ib1 ib2 p1 p1b p1e p2 p2b p2e vdd vss biquad_core
xmux v1 vout vcm bufin sel_v1 sel_out sel_vcm vdd vss testmux
* follower loop closed here, where buffer_stb breaks it
xbuffer bufin pad pad buf_en ib_buf vdd vss testbuf
xcontrol clk rst_n tm0 tm1 en sel_v1 sel_out sel_vcm buf_en vdd vss testctl

* estimated wire loads between blocks
cw_v1 v1 vss 15f
cw_vout vout vss 15f
cw_bufin bufin vss 10f
cw_ib1 ib1 vss 10f
cw_ib2 ib2 vss 10f
cw_ibbuf ib_buf vss 10f
cw_sel1 sel_v1 vss 5f
cw_sel2 sel_out vss 5f
cw_sel3 sel_vcm vss 5f
cw_bufen buf_en vss 5f
cw_en en vss 10f
.ends
