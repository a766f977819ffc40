CORBI chip: 100 kHz from vin to the pad after tm1 rises at 3 us, window from 7 us
.include benches/fixture.spice
.include circuit/biquad.spice
.include circuit/corbi.spice

.include benches/testctl_rtl.spice

* pad_rest is the rail the pad starts from; skew delays tm0 behind tm1 for a code that moves both pins
.param pad_rest=0 skew=0 code0=0

vdd vdd 0 {vdd}
vtone source 0 sin({vcm} 0.2 100k)
rin source vin 1k
vrst rst_n 0 pwl(0 0 0.5u 0 0.501u {vdd})
vtm1 tm1 0 pwl(0 0 3u 0 3.001u {vdd})
vtm0 tm0 0 pwl(0 {vdd*code0} {3u+skew} {vdd*code0} {3.001u+skew} 0)
ven en 0 {vdd}
xdut vin vout vcm iref clk rst_n tm0 tm1 en pad vdd 0 corbi
xsurround vcm iref clk vout pad vdd 0 surround pad_rest={pad_rest}

.ic v(pad)={pad_rest}
.option method=gear
.control
* keep the analog benches' trtol of 7, which ngspice would cut to 1 for the d_cosim devices
set xtrtol=7
save v(clk) v(pad) v(source)
tran 0.5n 17.2u 0 2n
wrdata chip.txt v(clk) v(pad) v(source)
.endc
.end
