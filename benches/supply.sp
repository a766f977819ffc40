CORBI supply: current into corbi in normal mode with the test controller's gates, 5 us to 7 us
.include benches/fixture.spice
.include circuit/biquad.spice
.include circuit/corbi.spice

.include benches/gates.spice

vdd vdd 0 {vdd}
vtone source 0 sin({vcm} 0.1 100k)
rin source vin 1k
vrst rst_n 0 pwl(0 0 0.5u 0 0.501u {vdd})
vtm0 tm0 0 0
vtm1 tm1 0 0
vcore core_vdd 0 {vdd}
xdut vin vout vcm iref clk rst_n tm0 tm1 pad core_vdd 0 corbi
xsurround vcm iref clk vout pad vdd 0 surround

.option method=gear
.control
save i(vcore)
tran 0.5n 7u 0 2n
meas tran idd_avg avg i(vcore) from=5u to=7u
let idd = -idd_avg*1000
echo "idd_ma = $&idd"
.endc
.end
