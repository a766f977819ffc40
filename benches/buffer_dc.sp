CORBI buffer_dc: test buffer input range, tail headroom of the input pair and static gain error
.include benches/fixture.spice

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
xref iref vdd vss iref_source
ven_src en_raw 0 {vdd}
xen en_raw vss vss vdd vdd buf_en sky130_fd_sc_hd__buf_2

* buffer on its bias, input swept through the mux source resistance
xbias iref vdd buf_en ib1 ib2 ib_buf vdd vss bias
xbuffer in pad pad buf_en ib_buf vdd vss testbuf
vin_src in_src 0 {vcm}
rin in_src in 100
cpad pad 0 20p

* dummy loads on the ota sinks
xload1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save v(in) v(pad) v(xbuffer.tail) v(vdd) @m.xbuffer.xtail.msky130_fd_pr__pfet_01v8[vdsat]

.control
set noaskquit
dc vin_src 0.3 0.9 0.005
let headroom = v(vdd) - v(xbuffer.tail) - abs(@m.xbuffer.xtail.msky130_fd_pr__pfet_01v8[vdsat])
let slope = deriv(v(pad))/deriv(v(in))
let error_pct = 100*abs(slope - 1)

meas dc tail_margin_v min headroom from=0.4 to=0.8
meas dc tail_margin_wide_v min headroom from=0.3 to=0.9
meas dc dc_gain_error_pct max error_pct from=0.4 to=0.8
meas dc dc_gain_error_wide_pct max error_pct from=0.3 to=0.9
let offset = v(pad) - v(in)
meas dc offset_at_vcm find offset at=0.6
let offset_mv = 1000*offset_at_vcm
echo "offset_mv = $&offset_mv"
.endc
.end
