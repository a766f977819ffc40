.subckt ota inp inn out ibias vdd vss

* bias mirror
* one pfet_01v8 unit of 10/1 in one finger; the diode, tail and output source are 1, 5 and 15 units
* 10 uA at gm/Id 10.6, so the ibias pin sits about 0.8 V below vdd
xbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* five units for 47 uA, wide to keep Vdsat under 0.15 V at ss_cold
xtail1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail4 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail5 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* fifteen units for 140 uA, which sets gm2 against the 3 pF load
xsource1 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource2 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource3 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource4 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource5 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource6 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource7 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource8 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource9 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource10 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource11 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource12 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource13 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource14 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource15 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, well on the tail
* 75 um^2 a side for 1.8 mV offset sigma, gm/Id 11.8 at tt and Vsg 0.78 V at ss_cold, L 1.25 for gain at ff_hot
* four units of 15/1.25 in one finger each a side, common-centroid in the layout
xpair_plus1 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=1.25 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpair_plus2 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=1.25 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpair_plus3 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=1.25 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpair_plus4 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=1.25 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpair_minus1 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=1.25 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpair_minus2 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=1.25 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpair_minus3 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=1.25 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpair_minus4 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=1.25 ad=4.35 as=4.35 pd=30.58 ps=30.58

* mirror load
* 20 um^2 at L 1 rather than 2 for gm/Id 16.5, which moves the mirror pole above 150 MHz
xload_diode1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_diode2 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload1 first mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload2 first mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* second stage
* gm/Id 13.5 at L 1 for gm/gds 160, narrow enough to keep C1 near 0.35 pF; 62/1 in four units
xdriver1 out first vss vss sky130_fd_pr__nfet_01v8 w=15.5 l=1 ad=4.495 as=4.495 pd=31.58 ps=31.58
xdriver2 out first vss vss sky130_fd_pr__nfet_01v8 w=15.5 l=1 ad=4.495 as=4.495 pd=31.58 ps=31.58
xdriver3 out first vss vss sky130_fd_pr__nfet_01v8 w=15.5 l=1 ad=4.495 as=4.495 pd=31.58 ps=31.58
xdriver4 out first vss vss sky130_fd_pr__nfet_01v8 w=15.5 l=1 ad=4.495 as=4.495 pd=31.58 ps=31.58

* compensation
* about 2.6 kohm, five times 1/gm2 at tt, puts the zero in the left half-plane near 80 MHz;
* longer, it pulls the zero under the unity-gain frequency and lifts the loop gain to a
* shelf above 0 dB at ss_cold and -40 C (doc/ota_zero_shelf.rst)
* drawn at 1.41 um, one of the widths the kit's generator draws, and lengthened to keep 2.6 kohm
xzero first zero vss sky130_fd_pr__res_high_po_1p41 l=10.14
* 18 units, 0.92 pF, for a unity-gain frequency near 50 MHz at ss and 125 C
xcc1 zero out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc2 zero out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc3 zero out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc4 zero out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc5 zero out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc6 zero out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc7 zero out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc8 zero out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc9 zero out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc10 zero out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc11 zero out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc12 zero out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc13 zero out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc14 zero out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc15 zero out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc16 zero out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc17 zero out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc18 zero out sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends
