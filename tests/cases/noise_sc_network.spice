* a cut-down sc_network in the form Magic extracts it
.subckt sc_network vin vcm x1 v1 x2 vout p1 p1b p1e p2 p2b p2e vdd vss
X0 left5 p1 v1 vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X1 x1 v1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 v1 x1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 x1 v1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 x2 vout sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 vout x2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X6 right14 left1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 left4 right14 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X8 right14 left4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X9 right2 left2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X10 right56 left5 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X11 right56 left6 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X12 left6 right56 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X13 vss vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 x1 vss 12.5f
.ends

.subckt other x1 v1
X1 x1 v1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends
