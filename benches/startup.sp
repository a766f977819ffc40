CORBI startup: supply ramp of 2 us, then vin driven to vdd from 14 us to 16 us
.include benches/fixture.spice
.include circuit/biquad.spice
.include circuit/corbi.spice

.include benches/testctl_rtl.spice

vdd vdd 0 pwl(0 0 2u {vdd})
vin_level source 0 pwl(0 {vcm} 14u {vcm} 14.001u {vdd} 16u {vdd} 16.001u {vcm})
rin source vin 1k
vrst rst_n 0 pwl(0 0 2.5u 0 2.501u {vdd})
vtm0 tm0 0 0
vtm1 tm1 0 0
ven en 0 {vdd}
xdut vin vout vcm iref clk rst_n tm0 tm1 en pad vdd 0 corbi
xsurround vcm iref clk vout pad vdd 0 surround

.option method=gear
.control
* keep the analog benches' trtol of 7, which ngspice would cut to 1 for the d_cosim devices
set xtrtol=7
save v(clk) v(vout) v(source)
tran 0.5n 30u 0 2n uic
wrdata startup.txt v(clk) v(vout) v(source)
.endc
.end
