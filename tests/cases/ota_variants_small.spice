.subckt ota inp inn out ibias vdd vss
xtail1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpair_plus1 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=1.25 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpair_minus1 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=1.25 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdriver1 out first vss vss sky130_fd_pr__nfet_01v8 w=15.5 l=2 ad=4.495 as=4.495 pd=31.58 ps=31.58
xzero first zero vss sky130_fd_pr__res_high_po_1p41 l=10.14
xcc1 zero out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
