CORBI powerdown_entry: every node's range from en falling, entered from normal mode with vout near 0.9 V
.include benches/fixture.spice
.include circuit/biquad.spice
.include circuit/corbi.spice

.include benches/testctl_rtl.spice

* the clock runs for 6 us and stops low, or high with stop_high=1, each on a whole phase;
* en falls 0.2 us later and the run ends 40 us after that
.param level=-0.3 stop_high=0

vdd vdd 0 {vdd}
vlevel source 0 {vcm+level}
rin source vin 1k
vrst rst_n 0 {vdd}
vtm0 tm0 0 0
vtm1 tm1 0 0
ven en 0 pwl(0 {vdd} 6.2u {vdd} 6.201u 0)
xdut vin vout vcm iref clk rst_n tm0 tm1 en pad vdd 0 corbi

* the chip's side, with the clock stopped by a gate in the clock's low or high half
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 100
xref iref vdd 0 iref_source
vrun raw 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
bstop gated 0 v = time < 5.97u ? v(raw) : (time > 6.03u ? {stop_high*vdd} : 0)
xclock gated 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
cadc vout 0 1p
cpad pad 0 20p
rpad pad 0 1meg

.option method=gear
.control
* keep the analog benches' trtol of 7, which ngspice would cut to 1 for the d_cosim devices
set xtrtol=7
save all
tran 1n 46.2u 0 20n

* each node's least, greatest and last level from en falling to the end
foreach node vout xdut.v1 xdut.xcore.x1 xdut.xcore.x2
+ xdut.xcore.xnetwork_left1 xdut.xcore.xnetwork_left2 xdut.xcore.xnetwork_left4
+ xdut.xcore.xnetwork_left5 xdut.xcore.xnetwork_left6 xdut.xcore.xnetwork_right14
+ xdut.xcore.xnetwork_right2 xdut.xcore.xnetwork_right56
+ xdut.ib1 xdut.xcore.xota1_tail xdut.xcore.xota1_mirror xdut.xcore.xota1_first xdut.xcore.xota1_zero
+ xdut.ib2 xdut.xcore.xota2_tail xdut.xcore.xota2_mirror xdut.xcore.xota2_first xdut.xcore.xota2_zero
+ iref xdut.xbias.en_b xdut.xbias.cascode xdut.xbias.gate xdut.xbias.ref_drain xdut.xbias.drain1
+ xdut.xbias.drain2 xdut.xbias.switched xdut.xbias.drain_buf
+ xdut.ib_buf xdut.xbuffer.en_b xdut.xbuffer.tail xdut.xbuffer.mirror xdut.xbuffer.gate2
+ xdut.xbuffer.comp pad xdut.bufin xdut.xmux.park xdut.xmux.park_a xdut.xmux.park_b
+ xdut.xmux.sel_v1_b xdut.xmux.sel_out_b xdut.xmux.sel_vcm_b
+ clk xdut.xclock.clk_bar xdut.xclock.clk_true xdut.xclock.raw1 xdut.xclock.raw2 xdut.xclock.stack1
+ xdut.xclock.stack2 xdut.xclock.hold1 xdut.xclock.hold2 xdut.xclock.late1 xdut.xclock.late2
+ xdut.p1 xdut.p1b xdut.p1e xdut.p2 xdut.p2b xdut.p2e
+ xdut.sel_v1 xdut.sel_out xdut.sel_vcm xdut.buf_en
  meas tran low min v($node) from=6.2u to=46.2u
  meas tran high max v($node) from=6.2u to=46.2u
  meas tran last find v($node) at=46.2u
  echo "node $node $&low $&high $&last"
end

* the input pairs' wells sit on their tails: each drain's height above its well
let ota1_first = v(xdut.xcore.xota1_first) - v(xdut.xcore.xota1_tail)
let ota1_mirror = v(xdut.xcore.xota1_mirror) - v(xdut.xcore.xota1_tail)
let ota2_first = v(xdut.xcore.xota2_first) - v(xdut.xcore.xota2_tail)
let ota2_mirror = v(xdut.xcore.xota2_mirror) - v(xdut.xcore.xota2_tail)
let buffer_gate2 = v(xdut.xbuffer.gate2) - v(xdut.xbuffer.tail)
let buffer_mirror = v(xdut.xbuffer.mirror) - v(xdut.xbuffer.tail)
foreach drain ota1_first ota1_mirror ota2_first ota2_mirror buffer_gate2 buffer_mirror
  meas tran high max $drain from=6.2u to=46.2u
  echo "well $drain $&high"
end
.endc
.end
