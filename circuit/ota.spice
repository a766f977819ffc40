.subckt ota inp inn out ibias vdd vss cc_scale=1 l_out=1 tail_scale=1

* bias mirror
* 10 uA at gm/Id 10.6, so the ibias pin sits about 0.8 V below vdd
xbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* five times the diode for 47 uA, wide to keep Vdsat under 0.15 V at ss_cold
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w={50*tail_scale} l=1 ad={14.5*tail_scale} as={14.5*tail_scale} pd={2*(50*tail_scale+0.29)} ps={2*(50*tail_scale+0.29)}
* fifteen times the diode for 140 uA, which sets gm2 against the 3 pF load
xsource out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58

* input pair, well on the tail
* 75 um^2 for 1.8 mV offset sigma, gm/Id 11.8 at tt and Vsg 0.78 V at ss_cold, L 1.25 for gain at ff_hot
xpair_plus first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpair_minus mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1.25 ad=17.4 as=17.4 pd=120.58 ps=120.58

* mirror load
* 20 um^2 at L 1 rather than 2 for gm/Id 16.5, which moves the mirror pole above 150 MHz
xload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload first mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* second stage
* gm/Id 13.5 at L 1 for gm/gds 160, narrow enough to keep C1 near 0.35 pF
xdriver out first vss vss sky130_fd_pr__nfet_01v8 w={62*l_out} l={l_out} ad={0.29*62*l_out} as={0.29*62*l_out} pd={2*(62*l_out+0.29)} ps={2*(62*l_out+0.29)}

* compensation
* about 2.6 kohm, five times 1/gm2 at tt, puts the zero in the left half-plane near 80 MHz;
* longer, it pulls the zero under the unity-gain frequency and lifts the loop gain to a
* shelf above 0 dB at ss_cold and -40 C (doc/ota_zero_shelf.rst)
xzero first zero vss sky130_fd_pr__res_high_po w=1 l=7
* 18 units, 0.92 pF, for a unity-gain frequency near 50 MHz at ss and 125 C
xcc1 zero out sky130_fd_pr__cap_mim_m3_1 w={5*cc_scale} l=5
xcc2 zero out sky130_fd_pr__cap_mim_m3_1 w={5*cc_scale} l=5
xcc3 zero out sky130_fd_pr__cap_mim_m3_1 w={5*cc_scale} l=5
xcc4 zero out sky130_fd_pr__cap_mim_m3_1 w={5*cc_scale} l=5
xcc5 zero out sky130_fd_pr__cap_mim_m3_1 w={5*cc_scale} l=5
xcc6 zero out sky130_fd_pr__cap_mim_m3_1 w={5*cc_scale} l=5
xcc7 zero out sky130_fd_pr__cap_mim_m3_1 w={5*cc_scale} l=5
xcc8 zero out sky130_fd_pr__cap_mim_m3_1 w={5*cc_scale} l=5
xcc9 zero out sky130_fd_pr__cap_mim_m3_1 w={5*cc_scale} l=5
xcc10 zero out sky130_fd_pr__cap_mim_m3_1 w={5*cc_scale} l=5
xcc11 zero out sky130_fd_pr__cap_mim_m3_1 w={5*cc_scale} l=5
xcc12 zero out sky130_fd_pr__cap_mim_m3_1 w={5*cc_scale} l=5
xcc13 zero out sky130_fd_pr__cap_mim_m3_1 w={5*cc_scale} l=5
xcc14 zero out sky130_fd_pr__cap_mim_m3_1 w={5*cc_scale} l=5
xcc15 zero out sky130_fd_pr__cap_mim_m3_1 w={5*cc_scale} l=5
xcc16 zero out sky130_fd_pr__cap_mim_m3_1 w={5*cc_scale} l=5
xcc17 zero out sky130_fd_pr__cap_mim_m3_1 w={5*cc_scale} l=5
xcc18 zero out sky130_fd_pr__cap_mim_m3_1 w={5*cc_scale} l=5

* estimated wire loads
cw_tail tail vss 10f
cw_first first vss 8f
cw_mirror mirror vss 5f
cw_zero zero vss 6f
cw_out out vss 15f
cw_ibias ibias vss 8f
cw_inp inp vss 4f
cw_inn inn vss 4f
.ends
