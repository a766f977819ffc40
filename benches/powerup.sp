CORBI powerup: testctl's gates from the supply ramp through the end of reset, normal mode
.include benches/fixture.spice
.include benches/gates.spice

* the blocks that testctl drives and that share its clock, on the ramped supply
vdd vdd 0 pwl(0 0 2u {vdd})
xref iref vdd 0 iref_source
xclk clk vdd 0 clk_drive
vvcm vcm 0 {vcm}
vrst rst_n 0 pwl(0 0 2.5u 0 2.501u {vdd})
vtm0 tm0 0 0
vtm1 tm1 0 0
xcontrol clk rst_n tm0 tm1 vdd sel_v1 sel_out sel_vcm buf_en vdd 0 testctl
xclock clk p1 p1b p1e p2 p2b p2e vdd 0 clkgen
xbias iref vdd buf_en ib1 ib2 ib_buf vdd 0 bias
xmux vcm vcm vcm bufin sel_v1 sel_out sel_vcm vdd 0 testmux
xbuffer bufin pad pad buf_en ib_buf vdd 0 testbuf
cpad pad 0 20p

* ota bias sinks loaded as in the core
xload1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.option method=gear
.control
save v(vdd) v(sel_v1) v(sel_out) v(sel_vcm) v(buf_en)
tran 0.5n 2.7u 0 2n uic
wrdata powerup.txt v(vdd) v(sel_v1) v(sel_out) v(sel_vcm) v(buf_en)
.endc
.end
