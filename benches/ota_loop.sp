OTA open-loop unity-gain frequency and margin in the 3.0 pF worst load

* supplies and the bias sink
vsupply vdd 0 {vdd}
vcommon common_source 0 {vcm}
rcommon common_source vcm 100
vinput input_source 0 dc {vcm} ac 1
rinput input_source inp 1k
isink ibias 0 {iref}
rsink ibias 0 10meg

xdut inp inn out ibias vdd 0 ota

* dc servo that opens above a millihertz
lservo out inn 1e6
cservo inn vcm 1

cload out 0 3.0p

.control
op
let out_dc = v(out)
echo "out_dc_v = $&out_dc"

ac dec 40 1 10g
let gain = v(out) / (v(inp) - v(inn))
let gain_db = db(gain)
let gain_phase = cph(gain) * 180 / pi
meas ac low_gain find gain_db at=10
meas ac crossing when gain_db=0
meas ac crossing_phase find gain_phase when gain_db=0
let dc_gain_db = low_gain
let ugf_mhz = crossing / 1e6
let pm_deg = 180 + crossing_phase
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
