CORBI testctl alone: the gate netlist on transistors, code 01 from reset, 10 from 3 us
.include benches/fixture.spice
.include benches/gates.spice

* the chip's clock drive, with 1 pF standing in for clkgen and the adc that share it
vdd vdd 0 {vdd}
xclk clk vdd 0 clk_drive
cclk clk 0 1p
vrst rst_n 0 pwl(0 0 0.5u 0 0.501u {vdd})
vtm1 tm1 0 pwl(0 0 3u 0 3.001u {vdd})
vtm0 tm0 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
* outputs unloaded: this bench checks the order and timing of the gates' states, not their drive
xcontrol clk rst_n tm0 tm1 vdd sel_v1 sel_out sel_vcm buf_en vdd 0 testctl

.option method=gear
.control
save v(vdd) v(sel_v1) v(sel_out) v(sel_vcm) v(buf_en)
tran 0.5n 6u 0 2n
wrdata testctl_alone.txt v(vdd) v(sel_v1) v(sel_out) v(sel_vcm) v(buf_en)
.endc
.end
