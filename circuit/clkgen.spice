.subckt clkgen clk p1 p1b p1e p2 p2b p2e vdd vss

* clock input
* On either clk edge the phase that ends is stopped well before the other may start, however
* short the pulse. stop2 rises as soon as stop2_bar starts to fall and falls only once
* stop2_bar is nearly up, and nor1 lets phase 1 start only once stop1 is below 40 % of vdd.
* The gate loads set the read delay, which keeps p2e closed until the adc on vout has sampled
* and v1 has recovered from that edge.
xstop1_n stop1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstop1_p stop1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xstop1_cap vss stop1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=13 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstop2_bar_n stop2_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstop2_bar_p stop2_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstop2_bar_cap vss stop2_bar vss vss sky130_fd_pr__nfet_01v8 w=5 l=13 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstop2_n stop2 stop2_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstop2_p stop2 stop2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled nor pair
* each gate waits for the other phase's hold to fall
xnor1_stop_n raw1 stop1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor1_hold_n raw1 hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor1_hold_p stack1 hold1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnor1_stop_p raw1 stop1 stack1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnor2_stop_n raw2 stop2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor2_hold_n raw2 hold2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor2_hold_p stack2 hold2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnor2_stop_p raw2 stop2 stack2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* phase 1
xearly1_bar_n early1_bar raw1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xearly1_bar_p early1_bar raw1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* p1e: 16 um of nfet gates, about 80 fF with wire
xp1e_n p1e early1_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1e_p p1e early1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* early lead
xlate1_n late1 early1_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlate1_p late1 early1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xlate1_cap vss late1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=3.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate1_bar_n late1_bar late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlate1_bar_p late1_bar late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* p1: 60 um of lvt nfet gates, about 140 fF with wire
xp1_n p1 late1_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1_p p1 late1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* p1b beside p1, through its own inverter
xlate1_true_n late1_true late1_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlate1_true_p late1_true late1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* p1b: 68 um of lvt pfet gates at l 0.35, about 130 fF with wire
xp1b_n p1b late1_true vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
xp1b_p p1b late1_true vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* hold2 arms as soon as early1_bar falls and is released only once p1 and p1b have fallen.
* The wide pfet outdrives the nfet until late1_bar follows.
xhold2_n hold2 late1_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold2_early_p hold2 early1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold2_late_p hold2 late1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold2_cap vss hold2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=7.6 ad=1.45 as=1.45 pd=10.58 ps=10.58

* phase 2
xearly2_bar_n early2_bar raw2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xearly2_bar_p early2_bar raw2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* p2e: 20 um of nfet gates, about 75 fF with wire
xp2e_n p2e early2_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2e_p p2e early2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* p2e is the last switch of phase 2 to open, so hold1 is taken from the early path
xhold1_n hold1 early2_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold1_p hold1 early2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold1_cap vss hold1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=7 ad=1.45 as=1.45 pd=10.58 ps=10.58
* No switch closes on p2 or p2b. They are held, so their lines shield p1e from p2e in sc_network.
xp2_tie p2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2b_tie p2b vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
cw_clk clk vss 10f
cw_p1 p1 vss 40f
cw_p1b p1b vss 40f
cw_p1e p1e vss 30f
cw_p2 p2 vss 40f
cw_p2b p2b vss 40f
cw_p2e p2e vss 30f
.ends
