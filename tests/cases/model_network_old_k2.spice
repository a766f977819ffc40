* the small sc_network with the unit of k2 on x2 and vin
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
X7 x2 vin sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X8 right56 left5 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X9 left6 right56 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X10 vss vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X11 vcm vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X12 left5 p1 v1 vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
Cw0 v1 x1 0.5
Cw1 left1 right14 0.25
Cw2 x1 vss 0.125
Cw3 x2 x1 0.0625
Cw4 v1 vss 2
Cw5 vout v1 4
Cw6 right56 vout 8
Cw7 x2 left6 16
Cw8 left4 right56 0.5
Cw9 x1 p2e 0.03125
Cw10 left2 vin 1
Cw11 right14 vss 16
Cw12 left5 x2 32
Cw13 p1 p1b 64
.ends sc_network
