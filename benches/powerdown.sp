CORBI powerdown: supply current with en low and clk stopped, each block's share beside the total
.include benches/fixture.spice
.include circuit/biquad.spice
.include circuit/corbi.spice
.include benches/gates.spice

* clock = 0 holds clk low, 1 holds it high, 2 runs it at 8 MHz
.param clock=0
.param clock_low={clock == 1 ? vdd : 0}
.param clock_high={clock == 0 ? 0 : vdd}
* a held clock gets one edge in a second, since each pulse edge is a breakpoint that cuts the time step
.param clock_period={clock == 2 ? 125n : 1}

* corbi's instances with one supply source a block, for the shares
.subckt corbi_shares vin vout vcm iref clk rst_n tm0 tm1 en pad vss
+ vdd_bias vdd_clock vdd_ota1 vdd_ota2 vdd_network vdd_mux vdd_buffer vdd_control
xbias iref en buf_en ib1 ib2 ib_buf vdd_bias vss bias
xclock clk p1 p1b p1e p2 p2b p2e vdd_clock vss clkgen
xnetwork vin vcm x1 v1 x2 vout p1 p1b p1e p2 p2b p2e vdd_network vss sc_network
xota1 vcm x1 v1 ib1 vdd_ota1 vss ota
xota2 vcm x2 vout ib2 vdd_ota2 vss ota
xmux v1 vout vcm bufin sel_v1 sel_out sel_vcm vdd_mux vss testmux
xbuffer bufin pad pad buf_en ib_buf vdd_buffer vss testbuf
xcontrol clk rst_n tm0 tm1 en sel_v1 sel_out sel_vcm buf_en vdd_control vss testctl
.ends

* surroundings, each copy with its own
.subckt surroundings vin vcm iref clk vout pad vdd vss
vvcm vcm_source vss {vcm}
rvcm vcm_source vcm 100
vinput input_source vss {vcm}
rin input_source vin 1k
xref iref vdd vss iref_source
vclock raw vss pulse({clock_low} {clock_high} 0 1n 1n 61.5n {clock_period})
xclock raw vss vss vdd vdd clk sky130_fd_sc_hd__buf_4
cadc vout vss 1p
cpad pad vss 20p
rpad pad vss 1meg
.ends

vdd vdd 0 {vdd}
* reset ends with the clock still, and tm0 asks for a test mode that power-down must refuse
vrst rst_n 0 pwl(0 0 0.2u 0 0.201u {vdd})
vtm0 tm0 0 {vdd}
vtm1 tm1 0 0
ven en 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

* the whole ip, whose current is the figure
vcore core_vdd 0 {vdd}
viref iref_source iref 0
xdut vin vout vcm iref clk rst_n tm0 tm1 en pad core_vdd 0 corbi
xaround vin vcm iref_source clk vout pad vdd 0 surroundings

* the same blocks with one supply each
vbias s_vdd_bias 0 {vdd}
vclock s_vdd_clock 0 {vdd}
vota1 s_vdd_ota1 0 {vdd}
vota2 s_vdd_ota2 0 {vdd}
vnetwork s_vdd_network 0 {vdd}
vmux s_vdd_mux 0 {vdd}
vbuffer s_vdd_buffer 0 {vdd}
vcontrol s_vdd_control 0 {vdd}
vs_iref s_iref_source s_iref 0
xshares s_vin s_vout s_vcm s_iref s_clk rst_n tm0 tm1 en s_pad 0
+ s_vdd_bias s_vdd_clock s_vdd_ota1 s_vdd_ota2 s_vdd_network s_vdd_mux s_vdd_buffer s_vdd_control corbi_shares
xs_around s_vin s_vcm s_iref_source s_clk s_vout s_pad vdd 0 surroundings

* a held clock needs 40 us for the floating nodes to come close to their levels; a running clock
* repeats every period, so eight periods from 1.5 us tell its current
.csparam stop={clock == 2 ? 2.5u : 40.5u}
.csparam window={clock == 2 ? 1u : 10u}

.option method=gear
.control
save i(vcore) i(viref) i(vbias) i(vclock) i(vota1) i(vota2) i(vnetwork) i(vmux) i(vbuffer)
+ i(vcontrol) i(vs_iref) v(vdd) v(xdut.sel_v1) v(xdut.sel_out) v(xdut.sel_vcm) v(xdut.buf_en)
+ v(xdut.ib1) v(xdut.ib2) v(xdut.ib_buf) v(xdut.xbias.gate) v(xdut.xbias.cascode)
+ @m.xshares.xbias.xref_cascode.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xshares.xbias.xsink1_cascode.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xshares.xbias.xsink2_cascode.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xshares.xbias.xsink_buf_cascode.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10n $&stop 0 500n
let from = stop - window

* tm0 asks for observe mode, so an output that leaves its reset level means en did not hold testctl
meas tran supply_top max v(vdd)
foreach output sel_v1 sel_out sel_vcm buf_en
  meas tran level_$output max v(xdut.$output) from=0.6u to=$&stop
  let upset = level_{$output} gt 0.5*supply_top
  if upset
    echo "error: testctl's $output left its reset level with en low"
    quit 1
  end
end

* A mirror gate left floating passes a current that falls for tens of microseconds, so no run of
* finite length gives its figure from the current; its distance from its rail is printed instead.
let gate_from_rail = 0
foreach node ib1 ib2 ib_buf
  meas tran gate_$node avg v(xdut.$node) from=$&from to=$&stop
  let gate_from_rail = max(gate_from_rail, supply_top - gate_{$node})
end
foreach node gate cascode
  meas tran bias_$node avg v(xdut.xbias.$node) from=$&from to=$&stop
  let gate_from_rail = max(gate_from_rail, bias_{$node})
end
echo "gate_from_rail_v = $&gate_from_rail"

* each block's share, from the copy with one supply a block; each sink's current is its cascode's
meas tran iref_pin avg i(vs_iref) from=$&from to=$&stop
meas tran bias avg i(vbias) from=$&from to=$&stop
meas tran sink_reference avg @m.xshares.xbias.xref_cascode.msky130_fd_pr__nfet_01v8_lvt[id] from=$&from to=$&stop
meas tran sink1 avg @m.xshares.xbias.xsink1_cascode.msky130_fd_pr__nfet_01v8_lvt[id] from=$&from to=$&stop
meas tran sink2 avg @m.xshares.xbias.xsink2_cascode.msky130_fd_pr__nfet_01v8_lvt[id] from=$&from to=$&stop
meas tran sink_buffer avg @m.xshares.xbias.xsink_buf_cascode.msky130_fd_pr__nfet_01v8_lvt[id] from=$&from to=$&stop
meas tran ota1 avg i(vota1) from=$&from to=$&stop
meas tran ota2 avg i(vota2) from=$&from to=$&stop
meas tran network avg i(vnetwork) from=$&from to=$&stop
meas tran clkgen avg i(vclock) from=$&from to=$&stop
meas tran testmux avg i(vmux) from=$&from to=$&stop
meas tran testbuf avg i(vbuffer) from=$&from to=$&stop
meas tran testctl avg i(vcontrol) from=$&from to=$&stop
let shares = iref_pin - bias - ota1 - ota2 - network - clkgen - testmux - testbuf - testctl
foreach share iref_pin sink_reference sink1 sink2 sink_buffer
  let share_na = {$share} * 1e9
  echo {$share}_na = $&share_na
end
foreach share bias ota1 ota2 network clkgen testmux testbuf testctl
  let share_na = -{$share} * 1e9
  echo {$share}_na = $&share_na
end
let shares_na = shares * 1e9
echo "shares_na = $&shares_na"

* the figure: current into corbi's supply and its iref pin
meas tran core avg i(vcore) from=$&from to=$&stop
meas tran pin avg i(viref) from=$&from to=$&stop
let total = pin - core
let total_ua = total * 1e6
echo "powerdown_ua = $&total_ua"

* The copy repeats corbi's instances, so its sum must match the whole ip's current.
let mismatch = abs(shares - total) gt 0.05 * total + 1e-10
if mismatch
  echo "error: the blocks' shares add up to $&shares_na nA, which is not corbi's current"
  quit 1
end
.endc
.end
