* filter bench body, shared by the decks with and without the controller's gates
vdd vdd 0 {vdd}
vtone1 source tone2 sin(0 50m 50k)
vtone2 tone2 tone3 sin(0 50m 500k)
vtone3 tone3 tone4 sin(0 50m 2meg)
vtone4 tone4 0 sin({vcm} 50m 3meg)
rin source vin 1k
vrst rst_n 0 {vdd}
vtm0 tm0 0 0
vtm1 tm1 0 0
ven en 0 {vdd}
xdut vin vout vcm iref clk rst_n tm0 tm1 en pad vdd 0 corbi
xsurround vcm iref clk vout pad vdd 0 surround

.option method=gear
.control
save v(clk) v(vout) v(source) v(iref) v(vdd) v(xdut.v1) v(xdut.p1e) v(xdut.p2e)
tran 0.5n 25.2u 0 2n
wrdata filter.txt v(clk) v(vout) v(source)
wrdata settling.txt v(clk) v(xdut.v1) v(vout) v(xdut.p1e) v(xdut.p2e)
meas tran iref_level avg v(iref) from=5u to=25u
meas tran supply_level avg v(vdd) from=5u to=25u
let iref_margin = supply_level - iref_level
echo "iref_margin_v = $&iref_margin"
.endc
