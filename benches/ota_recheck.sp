OTA margin and gain against Cc, output-stage length and first-stage current

.include benches/fixture.spice
.include benches/ota_sweep.spice

* supplies and references
vsupply vdd 0 {vdd}
vota vdd vdd_ota 0
vcommon common_source 0 {vcm}
rcommon common_source vcm 100
vinput input_source 0 dc {vcm} ac 1
rinput input_source inp 1k

* bias with the buffer sink cut
xreference iref vdd 0 iref_source
xtie 0 0 vdd vdd tie_high buf_en sky130_fd_sc_hd__conb_1
xbias iref vdd buf_en ib1 ib2 ib_buf vdd 0 bias
xother_ota ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbuffer_diode ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* device under test
xdut inp inn out ib1 vdd_ota 0 ota_sweep

* dc servo that opens above a millihertz
lservo out inn 1e6
cservo inn vcm 1

* worst phase load, fixed because it stands for the capacitor network at its high corner
cload out 0 3.0p

.control
* nominal
ac dec 20 1 10g
let gain_db = db(v(out) / (v(inp) - v(inn)))
let gain_phase = cph(v(out) / (v(inp) - v(inn))) * 180 / pi
meas ac low_gain find gain_db at=10
meas ac crossing when gain_db=0
meas ac crossing_phase find gain_phase when gain_db=0
let ugf = crossing / 1e6
let margin = 180 + crossing_phase
echo "gain_db_nominal = $&low_gain"
echo "ugf_mhz_nominal = $&ugf"
echo "pm_deg_nominal = $&margin"

* cc minus
alterparam ota_sweep cc_scale=0.889
reset
ac dec 20 1 10g
let gain_db = db(v(out) / (v(inp) - v(inn)))
let gain_phase = cph(v(out) / (v(inp) - v(inn))) * 180 / pi
meas ac low_gain find gain_db at=10
meas ac crossing when gain_db=0
meas ac crossing_phase find gain_phase when gain_db=0
let ugf = crossing / 1e6
let margin = 180 + crossing_phase
echo "gain_db_cc_minus = $&low_gain"
echo "ugf_mhz_cc_minus = $&ugf"
echo "pm_deg_cc_minus = $&margin"

* cc plus
alterparam ota_sweep cc_scale=1.111
reset
ac dec 20 1 10g
let gain_db = db(v(out) / (v(inp) - v(inn)))
let gain_phase = cph(v(out) / (v(inp) - v(inn))) * 180 / pi
meas ac low_gain find gain_db at=10
meas ac crossing when gain_db=0
meas ac crossing_phase find gain_phase when gain_db=0
let ugf = crossing / 1e6
let margin = 180 + crossing_phase
echo "gain_db_cc_plus = $&low_gain"
echo "ugf_mhz_cc_plus = $&ugf"
echo "pm_deg_cc_plus = $&margin"

* l out minus
alterparam ota_sweep cc_scale=1
alterparam ota_sweep l_out=0.75
reset
ac dec 20 1 10g
let gain_db = db(v(out) / (v(inp) - v(inn)))
let gain_phase = cph(v(out) / (v(inp) - v(inn))) * 180 / pi
meas ac low_gain find gain_db at=10
meas ac crossing when gain_db=0
meas ac crossing_phase find gain_phase when gain_db=0
let ugf = crossing / 1e6
let margin = 180 + crossing_phase
echo "gain_db_l_out_minus = $&low_gain"
echo "ugf_mhz_l_out_minus = $&ugf"
echo "pm_deg_l_out_minus = $&margin"

* l out plus
alterparam ota_sweep l_out=1.5
reset
ac dec 20 1 10g
let gain_db = db(v(out) / (v(inp) - v(inn)))
let gain_phase = cph(v(out) / (v(inp) - v(inn))) * 180 / pi
meas ac low_gain find gain_db at=10
meas ac crossing when gain_db=0
meas ac crossing_phase find gain_phase when gain_db=0
let ugf = crossing / 1e6
let margin = 180 + crossing_phase
echo "gain_db_l_out_plus = $&low_gain"
echo "ugf_mhz_l_out_plus = $&ugf"
echo "pm_deg_l_out_plus = $&margin"

* tail minus
alterparam ota_sweep l_out=1
alterparam ota_sweep tail_scale=0.8
reset
ac dec 20 1 10g
let gain_db = db(v(out) / (v(inp) - v(inn)))
let gain_phase = cph(v(out) / (v(inp) - v(inn))) * 180 / pi
meas ac low_gain find gain_db at=10
meas ac crossing when gain_db=0
meas ac crossing_phase find gain_phase when gain_db=0
let ugf = crossing / 1e6
let margin = 180 + crossing_phase
echo "gain_db_tail_minus = $&low_gain"
echo "ugf_mhz_tail_minus = $&ugf"
echo "pm_deg_tail_minus = $&margin"

* tail plus
alterparam ota_sweep tail_scale=1.2
reset
ac dec 20 1 10g
let gain_db = db(v(out) / (v(inp) - v(inn)))
let gain_phase = cph(v(out) / (v(inp) - v(inn))) * 180 / pi
meas ac low_gain find gain_db at=10
meas ac crossing when gain_db=0
meas ac crossing_phase find gain_phase when gain_db=0
let ugf = crossing / 1e6
let margin = 180 + crossing_phase
echo "gain_db_tail_plus = $&low_gain"
echo "ugf_mhz_tail_plus = $&ugf"
echo "pm_deg_tail_plus = $&margin"
.endc
.end
