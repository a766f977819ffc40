OTA open-loop gain and margin with the output servoed to 0.6 V

.include benches/fixture.spice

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
xdut inp inn out ib1 vdd_ota 0 ota

* dc servo that opens above a millihertz, output at vcm plus out_shift
.param out_shift=0
lservo out servo 1e6
vshift servo inn {out_shift}
cservo inn vcm 1

* one tail unit biased as the ota's own, for the tail's vdsat
* The extracted ota renumbers its devices, so the bench reads vdsat from this copy, whose drain
* follows the tail node.
xtail_copy tail_copy ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
btail tail_copy 0 v=v(xdut.tail)

* worst phase load, fixed because it stands for the capacitor network at its high corner
cload out 0 3.0p

.control
op
let idd = i(vota) * 1e6
let tail_vsd = v(vdd) - v(xdut.tail)
let tail_vdsat = abs(@m.xtail_copy.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin = tail_vsd - tail_vdsat
let iref_margin = v(vdd) - v(iref)
let out_dc = v(out)
let sink = abs(@m.xbias.xsink1.msky130_fd_pr__nfet_01v8[id]) * 1e6
echo "idd_ua = $&idd"
echo "tail_margin_v = $&tail_margin"
echo "iref_margin_v = $&iref_margin"
echo "out_dc_v = $&out_dc"
echo "ib1_ua = $&sink"

ac dec 40 1 10g
let gain = v(out) / (v(inp) - v(inn))
let gain_db = db(gain)
let gain_phase = cph(gain) * 180 / pi
meas ac dc_gain find gain_db at=10
meas ac ugf when gain_db=0
meas ac phase_ugf find gain_phase when gain_db=0
let dc_gain_db = dc_gain
let ugf_mhz = ugf / 1e6
let pm_open_deg = 180 + phase_ugf
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_open_deg = $&pm_open_deg"
.endc
.end
