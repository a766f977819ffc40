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

* settling windows of three steps, each corner a breakpoint, ending where clk_drive's source
* starts to rise (window1, end of p2) and to fall (window2, end of p1), before clk moves any
* switch or the adc samples. By the clkgen bench, p2e falls through half its level 2.6 ns
* (ff, -40 C) to 5.1 ns (ss_cold) after that point, and p1e 2.4 ns to 4.3 ns after it.
.param settle_step=4n max_step=2n
vwindow1 window1 0 pulse(0 1 {5u - 3 * settle_step} {settle_step} {settle_step} {settle_step} 125n)
vwindow2 window2 0 pulse(0 1 {5u + 62.5n - 3 * settle_step} {settle_step} {settle_step} {settle_step} 125n)
.csparam max_step={max_step}

.option method=gear
.control
save v(clk) v(vout) v(source) v(vin) v(iref) v(vdd) v(xdut.v1) v(window1) v(window2)
tran 0.5n 25.2u 0 $&max_step
wrdata filter.txt v(clk) v(vout) v(source)
wrdata settling.txt v(window1) v(xdut.v1) v(window2) v(vout) v(vin)
meas tran iref_level avg v(iref) from=5u to=25u
meas tran supply_level avg v(vdd) from=5u to=25u
let iref_margin = supply_level - iref_level
echo "iref_margin_v = $&iref_margin"
.endc
