.subckt testbuf in fb pad en ibias vdd vss

* enable
* en low pulls the mirror gate to vdd and the output gate to vss, so both output devices are off and the pad floats
xinv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff_bias ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_stage2 gate2 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias mirror
* wide and short against vdsat, so the tail keeps its headroom at 0.8 V and ss_cold
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair in its own well on the tail
* short and wide so that vsg stays near 0.61 V at ss_cold (5 uA a side, weak inversion)
xpair_inn mirror fb tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpair_inp gate2 in tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
* lvt loads at low density hold the pair drains near 0.45 V, so the pair stays saturated at 125 C
xload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload gate2 mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage, 200 uA for about 2 mS, which puts the output pole well above 5 MHz in 20 pF
* the driver has exactly 40 times the load density, so both pair drains sit at one voltage and the offset does not move with the input
xout_a pad gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xout_b pad gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsource_a pad ibias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xsource_b pad ibias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xsource_c pad ibias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xsource_d pad ibias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* miller compensation
* about 2 kohm, just above 1/gm2, so the zero sits in the left half plane
xzero gate2 comp vss sky130_fd_pr__res_high_po w=1.41 l=8
* 2.2 pF in all with gm1 near 75 uS gives 5 MHz and 4 V/us
xcomp_a comp pad sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcomp_b comp pad sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* estimated wire loads
cw_in in vss 10f
cw_fb fb vss 10f
cw_tail tail vss 10f
cw_mirror mirror vss 5f
cw_gate2 gate2 vss 10f
cw_ibias ibias vss 10f
cw_pad pad vss 30f
.ends
