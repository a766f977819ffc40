* a small extracted sc_network: two units an array, unit of 1 F, a few wires
.subckt ota inp inn out ibias vdd vss
Cw0 out vss 5
.ends ota

.subckt sc_network vin vcm x1 v1 x2 vout p1 p1b p1e p2 p2b p2e vdd vss
X0 x1 v1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 v1 x1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 x2 vout sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 x2 vout sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 x2 vout sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 right14 left1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X6 right14 left4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 right2 left2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X8 right56 left5 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X9 right56 left6 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X10 vss vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X11 left5 p1 v1 vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
Cw0 v1 x1 0.5
Cw1 left1 right14 0.25
Cw2 x1 vss 0.125
Cw3 x2 x1 0.0625
Cw4 v1 vss 2
Cw5 vout v1 four
Cw6 right14 x1 8
Cw7 right14 vss 16
Cw8 left5 x2 32
.ends sc_network
