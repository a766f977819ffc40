CORBI biquad_core: four tones through the drawn core, phases from sources with clkgen's typical timing
.include benches/fixture.spice
.include circuit/biquad.spice

.param amplitude=50m

vdd vdd 0 {vdd}

* references
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 100
iib1 ib1 0 {iref}
rib1 ib1 0 10meg
iib2 ib2 0 {iref}
rib2 ib2 0 10meg

* tones at 50 kHz, 500 kHz, 2 MHz and 3 MHz, whole periods in the 20 us window
vtone1 tone1 vcm_source sin(0 {amplitude} 50k)
vtone2 tone2 tone1 sin(0 {amplitude} 500k)
vtone3 tone3 tone2 sin(0 {amplitude} 2meg)
vtone4 tone4 tone3 sin(0 {amplitude} 3meg)
rin tone4 vin 1k

* clock and phases, each through a kit buffer
* The sources follow clkgen's 50 % points at tt and 27 C (clkgen bench), each 0.2 ns ahead for
* its buffer, with 0.5 ns edges. p2 and p2b close no switch, and clkgen holds them at vss and vdd.
*   ns after clk    p1e   p1    p1b   p2e
*   falling         2.78  3.77  3.84  5.54
*   rising          4.75  5.27  5.40  3.00
xclock clk vdd 0 clk_drive
vp1e p1e_raw 0 pulse(0 {vdd} 4.97n 0.5n 0.5n 60.19n 125n)
vp1 p1_raw 0 pulse(0 {vdd} 5.49n 0.5n 0.5n 60.66n 125n)
vp1b p1b_raw 0 pulse({vdd} 0 5.62n 0.5n 0.5n 60.60n 125n)
vp2e p2e_raw 0 pulse(0 {vdd} 68.42n 0.5n 0.5n 59.30n 125n)
vp2 p2_raw 0 0
vp2b p2b_raw 0 {vdd}
xbuf_p1e p1e_raw 0 0 vdd vdd p1e sky130_fd_sc_hd__buf_4
xbuf_p1 p1_raw 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_4
xbuf_p1b p1b_raw 0 0 vdd vdd p1b sky130_fd_sc_hd__buf_4
xbuf_p2e p2e_raw 0 0 vdd vdd p2e sky130_fd_sc_hd__buf_4
xbuf_p2 p2_raw 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_4
xbuf_p2b p2b_raw 0 0 vdd vdd p2b sky130_fd_sc_hd__buf_4

xcore vin vcm v1 vout ib1 ib2 p1 p1b p1e p2 p2b p2e vdd 0 biquad_core

* loads: adc sampling capacitor and the test mux inputs
xadc vout vcm_source vdd 0 adc_load
cmux_v1 v1 0 30f
cmux_vout vout 0 30f

.control
save v(vdd) v(clk) v(vout) v(tone4) v(v1) v(p1e) v(p1) v(p2e) v(p2)
tran 0.5n 25.2u 0 2n
let half = v(vdd)[0] / 2

* phase timing at the clk edge after 5 us, as the core saw it
meas tran clk_fall when v(clk)=$&half fall=1 td=5u
let before = clk_fall - 10n
meas tran p1e_off when v(p1e)=$&half fall=1 td=$&before
meas tran p1_off when v(p1)=$&half fall=1 td=$&before
meas tran p2e_on when v(p2e)=$&half rise=1 td=$&before
let early_lead_ns = (p1_off - p1e_off) / 1n
let nonoverlap_ns = (p2e_on - p1_off) / 1n
echo "early_lead_ns = $&early_lead_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"

* vout read at the falling edge of clk, as in the filter bench
wrdata filter.txt v(clk) v(vout) v(tone4)
.endc
.end
