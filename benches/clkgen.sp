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
save v(vdd) v(clk) v(p1) v(p1b) v(p1e) v(p2) v(p2b) v(p2e) i(vdd_clk)
tran 0.05n 1.3u 0 0.5n
let level = v(vdd)[0]
let half = level / 2
let low = 0.1 * level
let high = 0.9 * level

* clk edges of the period from 1 us; its source starts to fall 62.5 ns in
meas tran clk_fall when v(clk)=$&half fall=1 td=1u
meas tran clk_read when v(clk)=$&low rise=1 td=$&clk_fall
meas tran clk_rise when v(clk)=$&half rise=1 td=$&clk_fall
let source_fall = 1062.5n

* phase edges, each search from 10 ns ahead of its clk edge
let after_fall = clk_fall - 10n
let after_rise = clk_read - 10n
meas tran p1e_off when v(p1e)=$&half fall=1 td=$&after_fall
meas tran p1_off when v(p1)=$&half fall=1 td=$&after_fall
meas tran p1b_off when v(p1b)=$&half rise=1 td=$&after_fall
meas tran p1_open when v(p1)=$&low fall=1 td=$&after_fall
meas tran p1b_open when v(p1b)=$&high rise=1 td=$&after_fall
meas tran p2e_on when v(p2e)=$&half rise=1 td=$&after_fall
meas tran p2_on when v(p2)=$&half rise=1 td=$&after_fall
meas tran p2b_on when v(p2b)=$&half fall=1 td=$&after_fall
meas tran p2e_leave when v(p2e)=$&high fall=1 td=$&after_rise
meas tran p2e_off when v(p2e)=$&half fall=1 td=$&after_rise
meas tran p2_off when v(p2)=$&half fall=1 td=$&after_rise
meas tran p2b_off when v(p2b)=$&half rise=1 td=$&after_rise
meas tran p1e_on when v(p1e)=$&half rise=1 td=$&after_rise
meas tran p1_on when v(p1)=$&half rise=1 td=$&after_rise
meas tran p1b_on when v(p1b)=$&half fall=1 td=$&after_rise
meas tran p1e_next when v(p1e)=$&half fall=1 td=$&p1e_on
meas tran p1_next when v(p1)=$&half fall=1 td=$&p1_on

* two whole periods
meas tran supply avg i(vdd_clk) from=1u to=1.25u

* late phase off to the other early phase on, early before late, read edge to p2e leaving its top
let gap12 = p2e_on - max(p1_off, p1b_off)
let gap21 = p1e_on - max(p2_off, p2b_off)
let lead1 = min(p1_off, p1b_off) - p1e_off
let lead2 = min(p2_off, p2b_off) - p2e_off
let width1 = min(p1e_next - p1e_on, p1_next - p1_on)
let width2 = min(p2e_off - p2e_on, p2_off - p2_on)
let nonoverlap_ns = min(gap12, gap21) / 1n
let nonoverlap_max_ns = max(gap12, gap21) / 1n
let early_lead_ns = min(lead1, lead2) / 1n
let read_delay_ns = (p2e_leave - clk_read) / 1n
let phase_width_ns = min(width1, width2) / 1n
let clkgen_ua = -supply / 1u

* edges after clk at half level, and p1 fully open after the clk source starts to fall
let p1e_off_ns = (p1e_off - clk_fall) / 1n
let p1_off_ns = (p1_off - clk_fall) / 1n
let p2e_on_ns = (p2e_on - clk_fall) / 1n
let p2_on_ns = (p2_on - clk_fall) / 1n
let p2e_off_ns = (p2e_off - clk_rise) / 1n
let p2_off_ns = (p2_off - clk_rise) / 1n
let p1e_on_ns = (p1e_on - clk_rise) / 1n
let p1_on_ns = (p1_on - clk_rise) / 1n
let p1_open_ns = (max(p1_open, p1b_open) - source_fall) / 1n

echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "early_lead_ns = $&early_lead_ns"
echo "read_delay_ns = $&read_delay_ns"
echo "phase_width_ns = $&phase_width_ns"
echo "clkgen_ua = $&clkgen_ua"
echo "p1e_off_ns = $&p1e_off_ns"
echo "p1_off_ns = $&p1_off_ns"
echo "p2e_on_ns = $&p2e_on_ns"
echo "p2_on_ns = $&p2_on_ns"
echo "p2e_off_ns = $&p2e_off_ns"
echo "p2_off_ns = $&p2_off_ns"
echo "p1e_on_ns = $&p1e_on_ns"
echo "p1_on_ns = $&p1_on_ns"
echo "p1_open_ns = $&p1_open_ns"
.endc
.end
