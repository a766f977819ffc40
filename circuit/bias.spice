.subckt bias iref buf_en ib1 ib2 ib_buf vdd vss

* reference
* about 15 kohm, so 10 uA lifts the cascode gates 0.15 V above the mirror gate
xshift iref gate vss sky130_fd_pr__res_high_po w=0.69 l=30
* lvt cascode so its Vgs sits below the mirror's, which leaves the mirror 0.25 V of Vds
xref_cascode gate iref ref_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/Id 10 at L 2 for matching and output resistance
xref ref_drain gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sinks
* each a copy of the reference pair
xsink1_cascode ib1 iref drain1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink1 drain1 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2_cascode ib2 iref drain2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2 drain2 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_buf_cascode ib_buf iref switched vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* series switch inside the cascode, where its 10 mV drop costs no compliance
xsink_buf_switch switched buf_en drain_buf vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_buf drain_buf gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cw_iref iref vss 10f
cw_gate gate vss 10f
cw_ib1 ib1 vss 20f
cw_ib2 ib2 vss 20f
cw_ib_buf ib_buf vss 20f
cw_buf_en buf_en vss 5f
.ends
