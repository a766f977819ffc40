CORBI switch_sweep: on-resistance of the signal transmission gates of sc_network
.include benches/fixture.spice

vdd vdd 0 {vdd}

* phases held with the signal gates and the vcm resets closed together
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1e 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vp2e p2e 0 {vdd}

* every signal port sits 10 mV above vcm and the level is swept
vlevel level 0 0.6
vvcm level vcm 0
vstep_vin vin level 10m
vstep_v1 v1 level 10m
vstep_vout vout level 10m
vstep_x1 x1 level 0
vstep_x2 x2 level 0

xnet vin vcm x1 v1 x2 vout p1 p1b p1e p2 p2b p2e vdd 0 sc_network

* nothing resets left2, so a bench-only source holds it at vcm and carries the current of the k2 gate
vprobe_k2 xnet.left2 vcm 0

.control
save v(vin) v(v1) v(vout) v(xnet.left1) v(xnet.left4) v(xnet.left5) v(xnet.left6) v(xnet.left2) i(vprobe_k2)
+ @m.xnet.xk1_tn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnet.xk1_tp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xnet.xk4_tn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnet.xk4_tp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xnet.xk5_tn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnet.xk5_tp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xnet.xk6_tn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnet.xk6_tp.msky130_fd_pr__pfet_01v8_lvt[id]
dc vlevel 0.25 0.95 0.01

* resistance per gate, drop over the sum of both device currents
let r1 = (v(vin) - v(xnet.left1)) / (abs(@m.xnet.xk1_tn.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xnet.xk1_tp.msky130_fd_pr__pfet_01v8_lvt[id]))
let r4 = (v(vout) - v(xnet.left4)) / (abs(@m.xnet.xk4_tn.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xnet.xk4_tp.msky130_fd_pr__pfet_01v8_lvt[id]))
let r5 = (v(v1) - v(xnet.left5)) / (abs(@m.xnet.xk5_tn.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xnet.xk5_tp.msky130_fd_pr__pfet_01v8_lvt[id]))
let r6 = (v(vout) - v(xnet.left6)) / (abs(@m.xnet.xk6_tn.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xnet.xk6_tp.msky130_fd_pr__pfet_01v8_lvt[id]))
let r2 = (v(vin) - v(xnet.left2)) / abs(i(vprobe_k2))

* array capacitance at this corner from one unit of each array
* unit counts of k1, k4, k2, k5 and k6 as generated in sc_network
op
let c1 = 9 * @c.xnet.xk1_1.c1[capacitance]
let c2 = 2 * @c.xnet.xk2_1.c1[capacitance]
let c4 = 9 * @c.xnet.xk4_1.c1[capacitance]
let c5 = 29 * @c.xnet.xk5_1.c1[capacitance]
let c6 = 28 * @c.xnet.xk6_1.c1[capacitance]

let worst_r = max(max(max(vecmax(dc1.r1), vecmax(dc1.r4)), max(vecmax(dc1.r5), vecmax(dc1.r6))), vecmax(dc1.r2))
let worst_rc = max(max(max(vecmax(dc1.r1) * c1, vecmax(dc1.r4) * c4), max(vecmax(dc1.r5) * c5, vecmax(dc1.r6) * c6)), vecmax(dc1.r2) * c2)
let ron_kohm = worst_r / 1e3
let ron_c_ns = worst_rc / 1e-9
let ron_k1_kohm = vecmax(dc1.r1) / 1e3
let ron_k4_kohm = vecmax(dc1.r4) / 1e3
let ron_k5_kohm = vecmax(dc1.r5) / 1e3
let ron_k6_kohm = vecmax(dc1.r6) / 1e3
let ron_k2_kohm = vecmax(dc1.r2) / 1e3
let ron_c_k2_ns = vecmax(dc1.r2) * c2 / 1e-9
let unit_ff = c1 / 9 / 1e-15
echo "ron_kohm = $&ron_kohm"
echo "ron_c_ns = $&ron_c_ns"
echo "ron_k1_kohm = $&ron_k1_kohm"
echo "ron_k4_kohm = $&ron_k4_kohm"
echo "ron_k5_kohm = $&ron_k5_kohm"
echo "ron_k6_kohm = $&ron_k6_kohm"
echo "ron_k2_kohm = $&ron_k2_kohm"
echo "ron_c_k2_ns = $&ron_c_k2_ns"
echo "unit_ff = $&unit_ff"
.endc
.end
