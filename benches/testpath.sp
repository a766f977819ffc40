CORBI testpath: gain error from each mux input to the 20 pF pad, and the buffer supply current
.include benches/fixture.spice

.param tone_v1=1 tone_vout=0 tone_vcm=0 select_v1=1 select_vout=0 select_vcm=0 enable=1

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
vdd_buffer vdd_buffer 0 {vdd}
xref iref vdd vss iref_source

* test controller outputs through kit buffers
vsel_v1 sel_v1_raw 0 {vdd*select_v1}
vsel_out sel_out_raw 0 {vdd*select_vout}
vsel_vcm sel_vcm_raw 0 {vdd*select_vcm}
ven en_raw 0 {vdd*enable}
xsel_v1 sel_v1_raw vss vss vdd vdd sel_v1 sky130_fd_sc_hd__buf_2
xsel_out sel_out_raw vss vss vdd vdd sel_out sky130_fd_sc_hd__buf_2
xsel_vcm sel_vcm_raw vss vss vdd vdd sel_vcm sky130_fd_sc_hd__buf_2
xen en_raw vss vss vdd vdd buf_en sky130_fd_sc_hd__buf_2

* filter nodes, each about vcm through a low source impedance
* the selected input carries 0.4 Vpp at 100 kHz, vcm too in the calibrate run
vv1 v1_src 0 sin({vcm} {0.2*tone_v1} 100k)
vvout vout_src 0 sin({vcm} {0.2*tone_vout} 100k)
vvcm vcm_src 0 sin({vcm} {0.2*tone_vcm} 100k)
rv1 v1_src v1 100
rvout vout_src vout 100
rvcm vcm_src vcm 100

* test path on its bias
xbias iref vdd buf_en ib1 ib2 ib_buf vdd vss bias
xmux v1 vout vcm bufin sel_v1 sel_out sel_vcm vdd vss testmux
xbuffer bufin pad pad buf_en ib_buf vdd_buffer vss testbuf
cpad pad 0 20p

* dummy loads on the ota sinks
xload1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save v(v1) v(vout) v(vcm) v(bufin) v(pad) i(vdd_buffer)

.control
set noaskquit

* gain of each select, over three whole periods after 10 us
foreach select v1 vout vcm
  alterparam tone_v1 = 0
  alterparam tone_vout = 0
  alterparam tone_vcm = 0
  alterparam select_v1 = 0
  alterparam select_vout = 0
  alterparam select_vcm = 0
  alterparam tone_$select = 1
  alterparam select_$select = 1
  reset
  tran 10n 40u 0 10n
  let input = v($select)
  let phase = 2*pi*1e5*time
  let input_sin = input*sin(phase)
  let input_cos = input*cos(phase)
  let pad_sin = v(pad)*sin(phase)
  let pad_cos = v(pad)*cos(phase)
  meas tran input_s integ input_sin from=10u to=40u
  meas tran input_c integ input_cos from=10u to=40u
  meas tran pad_s integ pad_sin from=10u to=40u
  meas tran pad_c integ pad_cos from=10u to=40u
  let gain = sqrt(pad_s^2 + pad_c^2)/sqrt(input_s^2 + input_c^2)
  let error = 100*abs(gain - 1)
  let input_amplitude = sqrt(input_s^2 + input_c^2)/15u
  echo "select $select: input amplitude $&input_amplitude V, gain $&gain"
  echo "gain_error_pct = $&error"
  destroy all
end

* buffer supply current, parked on vcm, enabled and then disabled
foreach state 1 0
  alterparam tone_v1 = 0
  alterparam tone_vout = 0
  alterparam tone_vcm = 0
  alterparam select_v1 = 0
  alterparam select_vout = 0
  alterparam select_vcm = 0
  alterparam enable = $state
  reset
  tran 10n 6u 0 10n
  let supply = -i(vdd_buffer)
  meas tran supply_avg avg supply from=4u to=6u
  let supply_ua = 1e6*supply_avg
  if $state eq 1
    echo "idd_on_ua = $&supply_ua"
  else
    echo "idd_off_ua = $&supply_ua"
  end
  destroy all
end
.endc
.end
