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
* Its switches are timed by sources locked to clk_drive's pulse, since the adc is outside the ip.
* The sampling edge starts 0.85 ns into the period, after clk's 10 % point at every corner, and the
* switch is open 0.3 ns later, before clkgen lets p2e fall. Tracking starts 71 ns into the period,
* 8.5 ns after clk's source starts to fall, once p1 and p1e have opened at every corner, so the
* 1 pF reset charge it dumps onto vout meets no filter capacitor and settles long before the sample.
* The reset goes to the adc's own reference, never to the filter's vcm pin.
.subckt adc_load in ref vdd vss
vtrack track vss pulse({vdd} 0 0.85n 0.5n 0.5n 69.65n 125n)
vtrack_bar track_bar vss pulse(0 {vdd} 0.85n 0.5n 0.5n 69.65n 125n)
* the reset closes after the sample and opens before tracking starts
vreset reset vss pulse(0 {vdd} 2n 0.5n 0.5n 61.5n 125n)
xsampler in ref track track_bar reset vdd vss adc_sampler
.ends

* sampling switch and reset
.subckt adc_sampler in ref track track_bar reset vdd vss
xtn in track top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp in track_bar top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrn ref reset top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
xadc vout adc_ref vdd vss adc_load
cpad pad vss 20p
rpad pad rest 1meg
vrest rest vss {pad_rest}
.ends
