CORBI clkgen: phase timing and current into the switch gates of sc_network
.include benches/fixture.spice

* supplies, clkgen on its own source for its current
vdd vdd 0 {vdd}
vdd_clk vdd_clk 0 {vdd}

xclock clk vdd 0 clk_drive
xgen clk p1 p1b p1e p2 p2b p2e vdd_clk 0 clkgen

* sc_network as the load, its signal ports held at vcm through 1 kohm
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 100
rvin vcm_source vin 1k
rx1 vcm_source x1 1k
rv1 vcm_source v1 1k
rx2 vcm_source x2 1k
rvout vcm_source vout 1k
xnet vin vcm x1 v1 x2 vout p1 p1b p1e p2 p2b p2e vdd 0 sc_network

.option method=gear
.control
save v(vdd) v(clk) v(p1) v(p1b) v(p1e) v(p2e) i(vdd_clk)
tran 0.05n 1.3u 0 0.5n
let level = v(vdd)[0]
let half = level / 2
let low = 0.1 * level
let high = 0.9 * level

* the clk source starts to fall at 1062.5 ns, to rise at 1125 ns and to fall again at 1187.5 ns
* p2 and p2b close no switch, so every figure is timed on p1, p1b, p1e and p2e
let source_fall = 1062.5n
let source_rise = 1125n
let source_next = 1187.5n
meas tran clk_fall when v(clk)=$&half fall=1 td=$&source_fall
meas tran clk_read when v(clk)=$&low rise=1 td=$&source_rise
meas tran clk_rise when v(clk)=$&half rise=1 td=$&source_rise

* phase edges at half level
meas tran p1e_off when v(p1e)=$&half fall=1 td=$&source_fall
meas tran p1_off when v(p1)=$&half fall=1 td=$&source_fall
meas tran p1b_off when v(p1b)=$&half rise=1 td=$&source_fall
meas tran p2e_on when v(p2e)=$&half rise=1 td=$&source_fall
meas tran p2e_off when v(p2e)=$&half fall=1 td=$&source_rise
meas tran p1e_on when v(p1e)=$&half rise=1 td=$&source_rise
meas tran p1_on when v(p1)=$&half rise=1 td=$&source_rise
meas tran p1b_on when v(p1b)=$&half fall=1 td=$&source_rise

* every switch of phase 1 open, for the adc's tracking start
meas tran p1e_open when v(p1e)=$&low fall=1 td=$&source_fall
meas tran p1_open when v(p1)=$&low fall=1 td=$&source_fall
meas tran p1b_open when v(p1b)=$&high rise=1 td=$&source_fall

* windows with every switch of a phase closed: p1 and p1e above 90 %, p1b below 10 %, p2e above 90 %
meas tran p2e_closed when v(p2e)=$&high rise=1 td=$&source_fall
meas tran p2e_leave when v(p2e)=$&high fall=1 td=$&source_rise
meas tran p1e_closed when v(p1e)=$&high rise=1 td=$&source_rise
meas tran p1_closed when v(p1)=$&high rise=1 td=$&source_rise
meas tran p1b_closed when v(p1b)=$&low fall=1 td=$&source_rise
meas tran p1e_leave when v(p1e)=$&high fall=1 td=$&source_next
meas tran p1_leave when v(p1)=$&high fall=1 td=$&source_next
meas tran p1b_leave when v(p1b)=$&low rise=1 td=$&source_next

* two whole periods
meas tran supply avg i(vdd_clk) from=1u to=1.25u

* last switch of one phase open to the first of the other closed, each transition
let gap12 = p2e_on - max(max(p1e_off, p1_off), p1b_off)
let gap21 = min(min(p1e_on, p1_on), p1b_on) - p2e_off
let nonoverlap_ns = min(gap12, gap21) / 1n
let nonoverlap_max_ns = max(gap12, gap21) / 1n
let gap12_ns = gap12 / 1n
let gap21_ns = gap21 / 1n
let early_lead_ns = (min(p1_off, p1b_off) - p1e_off) / 1n
let read_delay_ns = (p2e_leave - clk_read) / 1n
let clkgen_ua = -supply / 1u

let window1_start = max(max(p1e_closed, p1_closed), p1b_closed)
let window1_end = min(min(p1e_leave, p1_leave), p1b_leave)
let window1_ns = (window1_end - window1_start) / 1n
let window2_ns = (p2e_leave - p2e_closed) / 1n
let window1_start_ns = (window1_start - source_rise) / 1n
let window1_end_ns = (window1_end - source_next) / 1n
let window2_start_ns = (p2e_closed - source_fall) / 1n
let window2_end_ns = (p2e_leave - source_rise) / 1n

* edges after clk at half level; the input skew is how much later the rising clk edge reaches p2e
* than the falling edge reaches p1e
let p1e_off_ns = (p1e_off - clk_fall) / 1n
let p1_off_ns = (p1_off - clk_fall) / 1n
let p1b_off_ns = (p1b_off - clk_fall) / 1n
let p2e_on_ns = (p2e_on - clk_fall) / 1n
let p2e_off_ns = (p2e_off - clk_rise) / 1n
let p1e_on_ns = (p1e_on - clk_rise) / 1n
let p1_on_ns = (p1_on - clk_rise) / 1n
let p1b_on_ns = (p1b_on - clk_rise) / 1n
let input_skew_ns = p2e_off_ns - p1e_off_ns
let p1_open_ns = (max(max(p1e_open, p1_open), p1b_open) - source_fall) / 1n

echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "early_lead_ns = $&early_lead_ns"
echo "read_delay_ns = $&read_delay_ns"
echo "window1_ns = $&window1_ns"
echo "window2_ns = $&window2_ns"
echo "window1_start_ns = $&window1_start_ns"
echo "window1_end_ns = $&window1_end_ns"
echo "window2_start_ns = $&window2_start_ns"
echo "window2_end_ns = $&window2_end_ns"
echo "input_skew_ns = $&input_skew_ns"
echo "clkgen_ua = $&clkgen_ua"
echo "p1e_off_ns = $&p1e_off_ns"
echo "p1_off_ns = $&p1_off_ns"
echo "p1b_off_ns = $&p1b_off_ns"
echo "p2e_on_ns = $&p2e_on_ns"
echo "p2e_off_ns = $&p2e_off_ns"
echo "p1e_on_ns = $&p1e_on_ns"
echo "p1_on_ns = $&p1_on_ns"
echo "p1b_on_ns = $&p1b_on_ns"
echo "p1_open_ns = $&p1_open_ns"
.endc
.end
