CORBI wakeup: en rises at 0.5 us after a long power-down, vin held 0.1 V above vcm
.include benches/fixture.spice
.include circuit/biquad.spice
.include circuit/corbi.spice

.include benches/testctl_rtl.spice

* The run starts from the operating point with en low and clk low, which is the state that a
* long power-down leaves. The clock runs from the start and en rises 0.5 us later.
vdd vdd 0 {vdd}
vlevel source 0 {vcm+0.1}
rin source vin 1k
vrst rst_n 0 {vdd}
vtm0 tm0 0 0
vtm1 tm1 0 0
ven en 0 pwl(0 0 0.5u 0 0.501u {vdd})
xdut vin vout vcm iref clk rst_n tm0 tm1 en pad vdd 0 corbi
xsurround vcm iref clk vout pad vdd 0 surround

.option method=gear
.control
* keep the analog benches' trtol of 7, which ngspice would cut to 1 for the d_cosim devices
set xtrtol=7
save v(clk) v(vout) v(en) v(xdut.v1) v(xdut.xbias.gate) v(xdut.ib1) v(xdut.xcore.x1) v(xdut.xcore.x2)
tran 0.5n 8u 0 2n
wrdata wakeup.txt v(clk) v(vout) v(en)
.endc
.end
