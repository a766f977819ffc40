* the small core with k2 between right2 and left2, and right2 wired to x2
.subckt ota inp inn out ibias vdd vss
X0 zero out sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 out vss 5
Cw1 inn inp 0.25
Cw2 inn tail 0.5
Cw3 out zero 1
Cw4 out ibias 2
.ends ota

.subckt biquad_core vin vcm v1 vout ib1 ib2 p1 p1b p1e p2 p2b p2e vdd vss
X0 x1 v1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 v1 x1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 x2 vout sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 x2 vout sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 x2 vout sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 xnetwork_right14 xnetwork_left1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X6 xnetwork_right14 xnetwork_left4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 xnetwork_right2 xnetwork_left2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X8 xnetwork_right56 xnetwork_left5 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X9 xnetwork_left6 xnetwork_right56 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X10 vss vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X11 vcm vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X12 xnetwork_left5 p1 v1 vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
Cw0 v1 x1 0.5
Cw1 xnetwork_left1 xnetwork_right14 0.25
Cw2 x1 vss 0.125
Cw3 x2 x1 0.0625
Cw4 v1 vss 2
Cw5 vout v1 4
Cw6 xnetwork_right56 vout 8
Cw7 x2 xnetwork_left6 16
Cw8 xnetwork_left4 xnetwork_right56 0.5
Cw9 x1 p2e 0.03125
Cw10 xnetwork_left2 vin 1
Cw11 xnetwork_right14 vss 16
Cw12 xnetwork_left5 x2 32
Cw13 p1 p1b 64
Cw14 xnetwork_right2 x2 0.75
X13 xota1_zero v1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X14 vout xota2_zero sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw14 v1 vss 5
Cw15 x1 vcm 0.25
Cw16 x1 xota1_tail 0.5
Cw17 v1 xota1_zero 1
Cw18 v1 ib1 2
Cw19 vout vss 5
Cw20 x2 vcm 0.25
Cw21 xota2_tail x2 0.5
Cw22 vout xota2_zero 1
Cw23 vout ib2 2
Cw24 xota1_first x2 0.0078125
.ends biquad_core
