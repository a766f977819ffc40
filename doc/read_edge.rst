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
