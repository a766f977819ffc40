.subckt clkgen clk p1 p1b p1e p2 p2b p2e vdd vss

* clock input
* the 55 um^2 gate delays both clk edges alike, so p2e opens well after the adc on vout has
* sampled at the read edge and its kick has died away
* both edges move together, which leaves the phase widths as they were
xclk_bar_n clk_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclk_bar_p clk_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk_bar_cap vss clk_bar vss vss sky130_fd_pr__nfet_01v8 w=5 l=11 ad=1.45 as=1.45 pd=10.58 ps=10.58
* minimum inverter
xclk_true_n clk_true clk_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclk_true_p clk_true clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* cross-coupled nor pair
* each gate waits for the other late phase to fall
* series pfets at twice the nfet width
xnor1_clk_n raw1 clk_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor1_hold_n raw1 hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor1_hold_p stack1 hold1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnor1_clk_p raw1 clk_bar stack1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnor2_clk_n raw2 clk_true vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor2_hold_n raw2 hold2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor2_hold_p stack2 hold2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnor2_clk_p raw2 clk_true stack2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* phase 1
* minimum inverter
xearly1_bar_n early1_bar raw1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xearly1_bar_p early1_bar raw1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* p1e drives 12 um of nfet gates and 30 fF of wire, about 55 fF
xp1e_n p1e early1_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1e_p p1e early1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a minimum nfet discharges the 16 um^2 gate below, which sets the early lead when the phase ends
* the wide pfet recharges it quickly, so the late phase closes soon after the early one
xlate1_n late1 early1_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlate1_p late1 early1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xlate1_cap vss late1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum inverter, which sharpens the slow edge of late1
xlate1_bar_n late1_bar late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlate1_bar_p late1_bar late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* p1 drives 56 um of lvt nfet gates, the p1b driver and 40 fF of wire, about 160 fF
xp1_n p1 late1_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1_p p1 late1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* p1b drives 64 um of lvt pfet gates at L 0.35 and 40 fF of wire, about 265 fF
* it takes p1 as its input, which is sharper than late1
xp1b_n p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
xp1b_p p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a minimum nfet discharges the 43 um^2 gate below, which sets the non-overlap from p1 to p2e
xhold2_n hold2 late1_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold2_p hold2 late1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhold2_cap vss hold2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=8.6 ad=1.45 as=1.45 pd=10.58 ps=10.58

* phase 2
* as phase 1
xearly2_bar_n early2_bar raw2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xearly2_bar_p early2_bar raw2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* p2e drives 20 um of nfet gates and 30 fF of wire, about 70 fF
xp2e_n p2e early2_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2e_p p2e early2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlate2_n late2 early2_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlate2_p late2 early2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xlate2_cap vss late2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate2_bar_n late2_bar late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlate2_bar_p late2_bar late2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* p2 and p2b drive only their 40 fF of wire, since no switch of sc_network closes on them
xp2_n p2 late2_bar vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp2_p p2 late2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xp2b_n p2b p2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp2b_p p2b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
* a larger gate than hold2's, which evens the two non-overlaps
xhold1_n hold1 late2_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold1_p hold1 late2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhold1_cap vss hold1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=9.8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* estimated wire loads
cw_clk clk vss 10f
cw_p1 p1 vss 40f
cw_p1b p1b vss 40f
cw_p1e p1e vss 30f
cw_p2 p2 vss 40f
cw_p2b p2b vss 40f
cw_p2e p2e vss 30f
.ends
