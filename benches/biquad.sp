CORBI biquad: four tones through the biquad with its bias and clock generator
.include benches/fixture.spice
.include circuit/biquad.spice

.param amplitude=50m

* supplies, clkgen on its own source for its current
vdd vdd 0 {vdd}
vdd_clk vdd_clk 0 {vdd}

* references
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 100
xref iref vdd 0 iref_source
xbias iref vdd 0 ib1 ib2 ib_buf vdd 0 bias

* tones at 50 kHz, 500 kHz, 2 MHz and 3 MHz, whole periods in the 20 us window
vtone1 tone1 vcm_source sin(0 {amplitude} 50k)
vtone2 tone2 tone1 sin(0 {amplitude} 500k)
vtone3 tone3 tone2 sin(0 {amplitude} 2meg)
vtone4 tone4 tone3 sin(0 {amplitude} 3meg)
rin tone4 vin 1k

* clock
xclock clk vdd 0 clk_drive
xgen clk p1 p1b p1e p2 p2b p2e vdd_clk 0 clkgen

xfilter vin vcm v1 vout ib1 ib2 p1 p1b p1e p2 p2b p2e vdd 0 biquad

* loads: adc sampling capacitor and the test mux inputs
xadc vout vcm_source vdd 0 adc_load
cmux_v1 v1 0 30f
cmux_vout vout 0 30f

.control
save v(vdd) v(clk) v(vout) v(tone4) v(v1) v(p1) v(p1b) v(p1e) v(p2e) i(vdd_clk)
tran 0.5n 25.2u 0 2n
let level = v(vdd)[0]
let half = level / 2
let high = 0.9 * level
let low = 0.1 * level

* edges after 5 us, clk falling then rising, timed on the phases that close switches
meas tran clk_fall when v(clk)=$&half fall=1 td=5u
meas tran clk_rise when v(clk)=$&half rise=1 td=$&clk_fall

* the phases may move before the 50 % point of clk, so each search starts 10 ns ahead
let after_fall = clk_fall - 10n
let after_rise = clk_rise - 10n
meas tran p1e_off when v(p1e)=$&half fall=1 td=$&after_fall
meas tran p1_off when v(p1)=$&half fall=1 td=$&after_fall
meas tran p1b_off when v(p1b)=$&half rise=1 td=$&after_fall
meas tran p2e_on when v(p2e)=$&half rise=1 td=$&after_fall
meas tran p2e_off when v(p2e)=$&half fall=1 td=$&after_rise
meas tran p1e_on when v(p1e)=$&half rise=1 td=$&after_rise
meas tran p1_on when v(p1)=$&half rise=1 td=$&after_rise
meas tran p1b_on when v(p1b)=$&half fall=1 td=$&after_rise

* windows with every switch of a phase closed
meas tran p2e_closed when v(p2e)=$&high rise=1 td=$&after_fall
meas tran p2e_leave when v(p2e)=$&high fall=1 td=$&after_rise
meas tran p1e_closed when v(p1e)=$&high rise=1 td=$&after_rise
meas tran p1_closed when v(p1)=$&high rise=1 td=$&after_rise
meas tran p1b_closed when v(p1b)=$&low fall=1 td=$&after_rise
meas tran p1e_leave when v(p1e)=$&high fall=1 td=$&p1e_closed
meas tran p1_leave when v(p1)=$&high fall=1 td=$&p1_closed
meas tran p1b_leave when v(p1b)=$&low rise=1 td=$&p1b_closed

* clock figures, worst of the two transitions
let gap12 = p2e_on - max(max(p1e_off, p1_off), p1b_off)
let gap21 = min(min(p1e_on, p1_on), p1b_on) - p2e_off
let nonoverlap_ns = min(gap12, gap21) / 1n
let early_lead_ns = (min(p1_off, p1b_off) - p1e_off) / 1n
let window1_ns = (min(min(p1e_leave, p1_leave), p1b_leave) - max(max(p1e_closed, p1_closed), p1b_closed)) / 1n
let window2_ns = (p2e_leave - p2e_closed) / 1n
meas tran clk_supply avg i(vdd_clk) from=5u to=7u
let clkgen_ua = -clk_supply / 1u

* vout read where clk starts to rise, as in the filter bench
wrdata filter.txt v(clk) v(vout) v(tone4)

echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_lead_ns = $&early_lead_ns"
echo "window1_ns = $&window1_ns"
echo "window2_ns = $&window2_ns"
echo "clkgen_ua = $&clkgen_ua"
.endc
.end
