CORBI alias: 50 kHz and four tones above half the clock rate, read where clk starts to rise
.include benches/fixture.spice
.include circuit/biquad.spice
.include circuit/corbi.spice
.include circuit/testctl_ties.spice

vdd vdd 0 {vdd}

* 8.2, 7.5, 6 and 11 MHz land on bins 4, 10, 40 and 60 of the 20 us window
vtone1 source alias4 sin(0 50m 50k)
valias4 alias4 alias10 sin(0 50m 8.2meg)
valias10 alias10 alias40 sin(0 50m 7.5meg)
valias40 alias40 alias60 sin(0 50m 6meg)
valias60 alias60 0 sin({vcm} 50m 11meg)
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
wrdata alias.txt v(clk) v(vout) v(source)
.endc
.end
