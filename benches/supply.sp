CORBI supply: current into corbi in normal mode with the test controller's gates, 1.5 us to 2.5 us
.include benches/fixture.spice
.include circuit/biquad.spice
.include circuit/corbi.spice

* testctl's gates at the default tolerance: reltol 1e-4 would take this run past 18 CPU minutes.
* A flop that changed state on its own would move the current, so the run fails if any output
* of testctl leaves its reset level (doc/testctl_flop_upset.rst).
.include build/logic/testctl.spice

vdd vdd 0 {vdd}
vtone source 0 sin({vcm} 0.1 100k)
rin source vin 1k
vrst rst_n 0 pwl(0 0 0.5u 0 0.501u {vdd})
vtm0 tm0 0 0
vtm1 tm1 0 0
vcore core_vdd 0 {vdd}
ven en 0 {vdd}
xdut vin vout vcm iref clk rst_n tm0 tm1 en pad core_vdd 0 corbi
xsurround vcm iref clk vout pad vdd 0 surround

.option method=gear
.control
save i(vcore) v(vdd) v(xdut.sel_v1) v(xdut.sel_out) v(xdut.sel_vcm) v(xdut.buf_en)
tran 0.5n 2.5u 0 2n
meas tran supply_top max v(vdd)
foreach output sel_v1 sel_out sel_vcm buf_en
  meas tran level_$output max v(xdut.$output) from=0.6u to=2.5u
  let upset = level_{$output} gt 0.5*supply_top
  if upset
    echo "error: testctl's $output left its reset level, so the current is not the normal mode's"
    quit 1
  end
end
* eight whole clock periods, from 1 us after reset ends
meas tran idd_avg avg i(vcore) from=1.5u to=2.5u
let idd = -idd_avg*1000
echo "idd_ma = $&idd"
.endc
.end
