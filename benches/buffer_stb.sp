CORBI buffer_stb: loop gain of the test buffer as a follower into the 20 pF pad
.include benches/fixture.spice

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
xref iref vdd vss iref_source
vcm_src vcm_src 0 {vcm}
ven_src en_raw 0 {vdd}
xen en_raw vss vss vdd vdd buf_en sky130_fd_sc_hd__buf_2

* buffer on its bias, input held at vcm
xbias iref vdd buf_en ib1 ib2 ib_buf vdd vss bias
xbuffer in fb pad buf_en ib_buf vdd vss testbuf
rvcm vcm_src in 100
cpad pad 0 20p

* dummy loads on the ota sinks
xload1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loop broken between the pad and the follower's feedback input
vloop fb pad dc 0 ac 0
iprobe 0 pad dc 0 ac 0

.control
set noaskquit
op
let offset = v(pad) - v(in)
let supply = -i(vdd)
echo "pad sits $&offset V from the input, supply $&supply A"
if abs(offset) > 0.02
  echo "error: the follower is not in its linear range, so no margin is measured"
  quit 1
end

alter vloop acmag = 1
alter iprobe acmag = 0
ac dec 40 1k 1g
let tv = -v(pad)/v(fb)
set voltage_run = $curplot

alter vloop acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 1g
let ia = -i(vloop)
let tv = {$voltage_run}.tv
let loop = (tv*(1 - ia) - ia)/(tv*ia + 1 + ia)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain find loop_db at=1k
meas ac crossing when loop_db=0 fall=1
meas ac phase_at find loop_deg at=crossing
let margin = 180 + phase_at
let crossing_mhz = crossing/1e6
echo "loop gain $&dc_gain dB at 1 kHz, unity at $&crossing_mhz MHz"
echo "pm_deg = $&margin"
.endc
.end
