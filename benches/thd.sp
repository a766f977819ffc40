CORBI thd: 0.6 Vpp at 100 kHz on vout, read where clk starts to rise
.include benches/fixture.spice
.include circuit/biquad.spice
.include circuit/corbi.spice
.include circuit/testctl_ties.spice

vdd vdd 0 {vdd}
vtone source 0 sin({vcm} 0.3 100k)
rin source vin 1k
vrst rst_n 0 {vdd}
vtm0 tm0 0 0
vtm1 tm1 0 0
ven en 0 {vdd}
xdut vin vout vcm iref clk rst_n tm0 tm1 en pad vdd 0 corbi
xsurround vcm iref clk vout pad vdd 0 surround

.option method=gear
.control
save v(clk) v(vout) v(source)
tran 0.5n 15.2u 0 2n
wrdata thd.txt v(clk) v(vout) v(source)
.endc
.end
