OTA input offset in unity gain

.include benches/fixture.spice

* supplies and references
vsupply vdd 0 {vdd}
vcommon common_source 0 {vcm}
rcommon common_source vcm 100

* bias with the buffer sink cut
xreference iref vdd 0 iref_source
xtie 0 0 vdd vdd tie_high buf_en sky130_fd_sc_hd__conb_1
xbias iref vdd buf_en ib1 ib2 ib_buf vdd 0 bias
xother_ota ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbuffer_diode ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* follower
xdut vcm out out ib1 vdd 0 ota
cload out 0 3.0p

.control
op
let vos = (v(out) - v(vcm)) * 1000
echo "vos_mv = $&vos"
.endc
.end
