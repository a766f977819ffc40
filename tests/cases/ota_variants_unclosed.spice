.subckt ota inp inn out ibias vdd vss
xtail1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.9 as=1.45 pd=11.16 ps=0.58
