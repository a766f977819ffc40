Read edge on the switching kick
===============================

With vout read at the falling edge of p1, the whole filter at tt read +0.56 dB at 50 kHz, a
mean output 47 mV under vcm, 51 mV of drift in the last 5 ns and -34 dBc of THD (filter and
thd, tt). At that edge the K4, K5 and K6 gates open on vout and v1, and vout dips by about
40 mV for 3 ns. The sample interpolated at half of p1 therefore fell inside the kick, and the
kick depends on the signal.

The read edge is now the falling edge of clk at the corbi pin, which is where the ADC that
follows the filter samples vout. clkgen delays p1e by about 0.5 ns and p1 by about 1.3 ns
behind that edge, so vout is read before any switch of the filter moves. Reading the same runs
1.3 ns to 2 ns earlier gives -0.05 dB to +0.02 dB at 50 kHz, -2.92 dB at 500 kHz, 27.8 dB to
28.0 dB at 2 MHz and -52.5 dBc to -56.5 dBc of THD.

The other edge was run once (design review R6). With the ADC tracking while clk is low and
vout read at the rising edge of clk, the end of p2, the whole filter at tt read +1.95 dB at
50 kHz, -5.58 dB at 500 kHz, 27.1 dB at 2 MHz and 5.06 mV of drift in the last 5 ns, and
THD was -33.8 dBc (filter and thd at tt, with the fixture's ADC phase and the read edge of
tools/bench_figures.tcl turned over in a copy of the project). The coefficient script predicts
-3.11 dB at 500 kHz and 24.6 dB at 2 MHz for that edge with settled integrators, so the
transistors do not settle there as the ADC takes its sample. The cause was not analysed
further; the read edge stays at the falling edge of clk.

Read at the start of the clk edge
---------------------------------

With vout read where clk crosses half its level, the filter at ff_hot printed 2.15 mV of
drift in the last 5 ns against the 0.6 mV of the project's row adc_kick_settled (filter,
ff_hot, 0.5 ns largest step). The waveform shows vout still to within 0.1 mV over those 5 ns,
then a jump of 3.4 mV inside the clk edge itself: at ff_hot the kit buffer's edge at the corbi
pin falls from 1.84 V to 0.56 V in 0.09 ns, and the edge coupled onto vout before clk reached
half its level (the path of that coupling was not traced). The sample interpolated
at the half-level crossing took part of it, and how much depended on the simulator's step.

What the clk edge couples onto vout after the ADC's sample is the ADC's sampling pedestal,
not the filter's settling. The read edge is therefore taken where clk starts to fall, at 90 %
of its top level, before the edge disturbs vout and still before clkgen moves any switch of
the filter. Read so, the same runs give -0.10 dB at 50 kHz, -2.88 dB at 500 kHz, 27.8 dB at
2 MHz and 0.36 mV of drift at ff_hot, and -0.02 dB, -2.96 dB, 27.9 dB and 0.11 mV at
ss_cold (filter at ss_cold, 2 ns largest step). The test filter-edge-kick holds the 90 %
level: a 5 mV kick 0.3 ns into the edge reads as 5 mV of drift at half level and as none
at 90 %.
