.subckt bias iref en buf_en ib1 ib2 ib_buf vdd vss

* enable
xinv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* lvt pmos, since the pin sits near 1 V at ss_cold, where a regular pmos drops 0.17 V and an nmos
* has little overdrive
xinput cascode en_b iref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down pulls
* long devices, since in normal mode their leakage comes out of the reference current
xoff_cascode cascode en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_mirror gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the nodes between each cascode and its mirror device would float, and the falling gates would
* push them below vss
xoff_ref_drain ref_drain en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_drain1 drain1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_drain2 drain2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_drain_buf drain_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the otas' mirror gates, pulled up here so the drawn ota needs no port
xoff_ib1 ib1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_ib2 ib2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference
* about 15 kohm, so 10 uA lifts the cascode gates 0.15 V above the mirror gate
xshift cascode gate vss sky130_fd_pr__res_high_po w=0.69 l=30
* lvt cascode so its Vgs sits below the mirror's, which leaves the mirror 0.25 V of Vds
xref_cascode gate cascode ref_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/Id 10 at L 2 for matching and output resistance
xref ref_drain gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sinks
* each a copy of the reference pair
xsink1_cascode ib1 cascode drain1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink1 drain1 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2_cascode ib2 cascode drain2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2 drain2 gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_buf_cascode ib_buf cascode switched vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* series switch inside the cascode, where its 10 mV drop costs no compliance
xsink_buf_switch switched buf_en drain_buf vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_buf drain_buf gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cw_iref iref vss 10f
cw_cascode cascode vss 10f
cw_gate gate vss 10f
cw_ib1 ib1 vss 20f
cw_ib2 ib2 vss 20f
cw_ib_buf ib_buf vss 20f
cw_buf_en buf_en vss 5f
cw_en en vss 5f
.ends
