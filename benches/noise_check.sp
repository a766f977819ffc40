CORBI noise check: the clocked leaves with trrandom sources at the ota inputs, vout read where clk starts to rise
.include benches/fixture.spice

* zero-order-hold gaussian steps of 1 ns with sigma^2 = en^2 / (2 ts) give a one-sided density en^2,
* flat to about 150 MHz; en1 and en2 (V/rtHz) come from bench noise_sources through --at, and
* noise_check_held.spice stands in the resistor of the same density for each
.param step=1n
.param sigma1={en1/sqrt(2*step)}
.param sigma2={en2/sqrt(2*step)}

vdd vdd 0 {vdd}
vdd_clk vdd_clk 0 {vdd}
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 100
rin vcm_source vin 1k
xref iref vdd 0 iref_source
xbias iref vdd 0 ib1 ib2 ib_buf vdd 0 bias

xclock clk vdd 0 clk_drive
xgen clk p1 p1b p1e p2 p2b p2e vdd_clk 0 clkgen

vnoise1 nref1 0 trrandom(2 {step} 0 {sigma1} 0)
einject1 inject1 vcm nref1 0 1
vnoise2 nref2 0 trrandom(2 {step} 0 {sigma2} 0)
einject2 inject2 vcm nref2 0 1

* the biquad's instances with its and corbi's wire loads, and the sources at the ota inputs
xnet vin vcm x1 v1 x2 vout p1 p1b p1e p2 p2b p2e vdd 0 sc_network
xota1 inject1 x1 v1 ib1 vdd 0 ota
xota2 inject2 x2 vout ib2 vdd 0 ota
cw_x1 x1 0 5f
cw_x2 x2 0 5f
cw_v1 v1 0 25f
cw_vout vout 0 25f
cw_ib1 ib1 0 10f
cw_ib2 ib2 0 10f

xadc vout vcm_source vdd 0 adc_load

.option method=gear
.control
save v(clk) v(vout) v(vin)
tran 0.5n 30.2u 0 1n
wrdata noise_check.txt v(clk) v(vout) v(vin)
.endc
.end
