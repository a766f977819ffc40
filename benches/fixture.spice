* bench fixtures outside the ip

* reference current with its output compliance
* the pmos mirror drops out within about 0.3 V of vdd, as a real reference fed from the same supply would
.subckt iref_source out vdd vss
iset diode vss {iref}
xdiode diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout out diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rpar out vdd 10meg
.ends

* clock from a 1 ns edge through a kit buffer
.subckt clk_drive out vdd vss
vsrc raw vss pulse(0 {vdd} 0 1n 1n 61.5n 125n)
xbuf raw vss vss vdd vdd out sky130_fd_sc_hd__buf_4
.ends

* adc sampling capacitor on vout
* tracks in p2 and samples where clk starts to rise, before clkgen moves any switch of the filter
* tracking starts twelve delay cells (about 4 ns) after clk falls, once p1 and p1e have opened, so the
* 1 pF reset charge it dumps onto vout meets no filter capacitor and settles long before the sample.
* The reset goes to the adc's own reference, never to the filter's vcm pin.
.subckt adc_load in ref clk vdd vss
xdelay_1 clk vss vss vdd vdd late_1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_2 late_1 vss vss vdd vdd late_2 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_3 late_2 vss vss vdd vdd late_3 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_4 late_3 vss vss vdd vdd late_4 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_5 late_4 vss vss vdd vdd late_5 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_6 late_5 vss vss vdd vdd late_6 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_7 late_6 vss vss vdd vdd late_7 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_8 late_7 vss vss vdd vdd late_8 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_9 late_8 vss vss vdd vdd late_9 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_10 late_9 vss vss vdd vdd late_10 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_11 late_10 vss vss vdd vdd late_11 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_12 late_11 vss vss vdd vdd late sky130_fd_sc_hd__dlygate4sd3_1
xtrack clk late vss vss vdd vdd track sky130_fd_sc_hd__nor2_2
xtrack_bar track vss vss vdd vdd track_bar sky130_fd_sc_hd__inv_2

* sampling switch and reset
* the reset follows clk through one delay cell, so it closes after the sample and opens before tracking starts
xtn in track top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp in track_bar top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrn ref late_1 top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap top vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends

* what the chip around corbi provides: vcm through 100 ohm, iref, clk, the adc on vout and the tester pad
* the pad rests at pad_rest through the tester's 1 Mohm when the buffer is off
.subckt surround vcm iref clk vout pad vdd vss params: pad_rest=0
vvcm vcm_source vss {vcm}
rvcm vcm_source vcm 100
xref iref vdd vss iref_source
xclk clk vdd vss clk_drive
vadcref adc_ref vss {vcm}
xadc vout adc_ref clk vdd vss adc_load
cpad pad vss 20p
rpad pad rest 1meg
vrest rest vss {pad_rest}
.ends
