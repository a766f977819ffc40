.subckt clkgen clk p1 p1b p1e p2 p2b p2e vdd vss

* clock input
* the phases lag clk by one delay cell so that the adc on vout, which samples on the rise of clk, is done before p2e opens
xclk_delay clk vss vss vdd vdd clk_late sky130_fd_sc_hd__clkdlybuf4s50_1
xclk_bar clk_late vss vss vdd vdd clk_bar sky130_fd_sc_hd__inv_2
xclk_true clk_bar vss vss vdd vdd clk_true sky130_fd_sc_hd__inv_2

* cross-coupled gates, each held off until the other late phase has fallen
xgate1 clk_bar hold1 vss vss vdd vdd raw1 sky130_fd_sc_hd__nor2_2
xgate2 clk_true hold2 vss vss vdd vdd raw2 sky130_fd_sc_hd__nor2_2

* non-overlap delay, four cells in each feedback path for at least 1 ns at ff_hot
xhold2_a p1 vss vss vdd vdd hold2_a sky130_fd_sc_hd__clkdlybuf4s50_1
xhold2_b hold2_a vss vss vdd vdd hold2_b sky130_fd_sc_hd__clkdlybuf4s50_1
xhold2_c hold2_b vss vss vdd vdd hold2_c sky130_fd_sc_hd__clkdlybuf4s50_1
xhold2_d hold2_c vss vss vdd vdd hold2 sky130_fd_sc_hd__clkdlybuf4s25_1
xhold1_a p2 vss vss vdd vdd hold1_a sky130_fd_sc_hd__clkdlybuf4s50_1
xhold1_b hold1_a vss vss vdd vdd hold1_b sky130_fd_sc_hd__clkdlybuf4s50_1
xhold1_c hold1_b vss vss vdd vdd hold1_c sky130_fd_sc_hd__clkdlybuf4s50_1
xhold1_d hold1_c vss vss vdd vdd hold1 sky130_fd_sc_hd__clkdlybuf4s25_1

* early phases
xearly1_a raw1 vss vss vdd vdd early1_bar sky130_fd_sc_hd__inv_2
xearly1_b early1_bar vss vss vdd vdd p1e sky130_fd_sc_hd__inv_4
xearly2_a raw2 vss vss vdd vdd early2_bar sky130_fd_sc_hd__inv_2
xearly2_b early2_bar vss vss vdd vdd p2e sky130_fd_sc_hd__inv_4

* late phases, two delay cells behind the early ones so they fall at least 0.5 ns later at ff_hot
xlate1_a raw1 vss vss vdd vdd late1_a sky130_fd_sc_hd__clkdlybuf4s50_1
xlate1_b late1_a vss vss vdd vdd late1 sky130_fd_sc_hd__clkdlybuf4s50_1
xlate1_bar late1 vss vss vdd vdd late1_bar sky130_fd_sc_hd__inv_2
xdrive1 late1_bar vss vss vdd vdd p1 sky130_fd_sc_hd__inv_4
xdrive1_bar late1 vss vss vdd vdd p1b sky130_fd_sc_hd__inv_4
xlate2_a raw2 vss vss vdd vdd late2_a sky130_fd_sc_hd__clkdlybuf4s50_1
xlate2_b late2_a vss vss vdd vdd late2 sky130_fd_sc_hd__clkdlybuf4s50_1
xlate2_bar late2 vss vss vdd vdd late2_bar sky130_fd_sc_hd__inv_2
xdrive2 late2_bar vss vss vdd vdd p2 sky130_fd_sc_hd__inv_4
xdrive2_bar late2 vss vss vdd vdd p2b sky130_fd_sc_hd__inv_4

* estimated wire loads
cw_clk clk vss 10f
cw_raw1 raw1 vss 5f
cw_raw2 raw2 vss 5f
cw_hold1 hold1 vss 5f
cw_hold2 hold2 vss 5f
cw_p1 p1 vss 40f
cw_p1b p1b vss 40f
cw_p1e p1e vss 30f
cw_p2 p2 vss 40f
cw_p2b p2b vss 40f
cw_p2e p2e vss 30f
.ends
