CORBI response: eleven 20 mV tones on whole 50 kHz bins, read where clk starts to rise
.include benches/fixture.spice
.include circuit/biquad.spice
.include circuit/corbi.spice
.include circuit/testctl_ties.spice

vdd vdd 0 {vdd}

* tones at bins 1 4 8 10 12 16 24 30 40 60 70 of the 20 us window
* phases picked by a random search so that the sum peaks at 0.11 V, not 0.22 V
vtone1 source tone4 sin(0 20m 50k 0 0 0)
vtone4 tone4 tone8 sin(0 20m 200k 0 0 316)
vtone8 tone8 tone10 sin(0 20m 400k 0 0 78)
vtone10 tone10 tone12 sin(0 20m 500k 0 0 303)
vtone12 tone12 tone16 sin(0 20m 600k 0 0 305)
vtone16 tone16 tone24 sin(0 20m 800k 0 0 121)
vtone24 tone24 tone30 sin(0 20m 1.2meg 0 0 320)
vtone30 tone30 tone40 sin(0 20m 1.5meg 0 0 58)
vtone40 tone40 tone60 sin(0 20m 2meg 0 0 306)
vtone60 tone60 tone70 sin(0 20m 3meg 0 0 137)
vtone70 tone70 0 sin({vcm} 20m 3.5meg 0 0 158)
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
tran 0.5n 25.2u 0 2n
wrdata response.txt v(clk) v(vout) v(source)
.endc
.end
