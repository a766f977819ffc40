* drawn core, the top cell of the biquad layout
.subckt biquad_core vin vcm v1 vout ib1 ib2 p1 p1b p1e p2 p2b p2e vdd vss
xnetwork vin vcm x1 v1 x2 vout p1 p1b p1e p2 p2b p2e vdd vss sc_network
xota1 vcm x1 v1 ib1 vdd vss ota
xota2 vcm x2 vout ib2 vdd vss ota
.ends

* the core with estimated wire loads, for the schematic benches
* it repeats the core's instances rather than calling biquad_core, because the x1 and x2 loads need those inner nets
.subckt biquad vin vcm v1 vout ib1 ib2 p1 p1b p1e p2 p2b p2e vdd vss
xnetwork vin vcm x1 v1 x2 vout p1 p1b p1e p2 p2b p2e vdd vss sc_network
xota1 vcm x1 v1 ib1 vdd vss ota
xota2 vcm x2 vout ib2 vdd vss ota

* estimated wire loads
cw_x1 x1 vss 5f
cw_x2 x2 vss 5f
cw_v1 v1 vss 10f
cw_vout vout vss 10f
cw_ib1 ib1 vss 10f
cw_ib2 ib2 vss 10f
.ends
