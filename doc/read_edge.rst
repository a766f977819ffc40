Read edge on the switching kick
===============================

vout is read where clk starts to rise at the corbi pin, at 10 % of its top level, which is the
end of p2 and the instant at which the ADC that follows the filter samples. The ADC tracks
only in p2, from after p1 and p1e have opened, so neither of its edges falls while a filter
capacitor is connected to vout. The timing and its figures are in the design note THD and
the ADC's sampling kick. The read edge moved twice before, as follows.

Read at the end of p1
---------------------

With vout read at the falling edge of p1, the whole filter at tt read +0.56 dB at 50 kHz, a
mean output 47 mV under vcm, 51 mV of drift in the last 5 ns and -34 dBc of THD (filter and
thd, tt). At that edge the K4, K5 and K6 gates open on vout and v1, and vout dips by about
40 mV for 3 ns. The sample interpolated at half of p1 therefore fell inside the kick, and the
kick depends on the signal.

The read edge then became the falling edge of clk at the corbi pin, where the ADC sampled
vout while it tracked in p1. clkgen delays p1e by about 0.5 ns and p1 by about 1.3 ns behind
that edge, so vout was read before any switch of the filter moved. Reading the same runs
1.3 ns to 2 ns earlier gave -0.05 dB to +0.02 dB at 50 kHz, -2.92 dB at 500 kHz, 27.8 dB to
28.0 dB at 2 MHz and -52.5 dBc to -56.5 dBc of THD.

At that edge THD stayed near -56 dBc at tt, because the ADC's switch opened 0.5 ns before p1e
and K4 and K6 sampled its kick. The design note THD and the ADC's sampling kick keeps the
decomposition.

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
not the filter's settling. The read edge was therefore taken where clk starts to fall, at
90 % of its top level. Read so, the same runs gave -0.10 dB at 50 kHz, -2.88 dB at 500 kHz,
27.8 dB at 2 MHz and 0.36 mV of drift at ff_hot, and -0.02 dB, -2.96 dB, 27.9 dB and 0.11 mV
at ss_cold (filter at ss_cold, 2 ns largest step). The rising edge is read at 10 % for the
same reason, and the test filter-edge-kick holds it: a 5 mV kick 0.3 ns into the rising edge
reads as 5 mV of drift at half level or at 90 %, and as none at 10 %.

Read at the end of p2
---------------------

The other edge was first run once with the ADC tracking while clk was low and vout read at
the rising edge of clk. The whole filter at tt read +1.95 dB at 50 kHz, -5.58 dB at 500 kHz,
27.1 dB at 2 MHz and 5.06 mV of drift in the last 5 ns, and THD was -33.8 dBc (filter and
thd at tt, with the fixture's ADC phase and the read edge of the bench figures turned over in
a copy of the project). That ADC started to track at the falling edge of clk, and its reset
charge reached vout 0.5 ns before p1e ended the sampling of K4 and K6. A rerun of that trial
and the fix, an ADC that starts to track only after p1 and p1e have opened, are in the design
note THD and the ADC's sampling kick.

At the end of p2, vout has followed vin through K2 for half a period, so the coefficient
script predicts -3.105 dB at 500 kHz and 24.6 dB at 2 MHz for this edge, against -2.98 dB and
28.2 dB at the end of p1. The transistors read -3.09 dB and 24.9 dB at tt (filter, tt,
schematic).

Simulator step across the read edge
-----------------------------------

With vout interpolated at the read edge, one of five mismatch samples at tt printed 0.70 mV
of drift in the last 5 ns, over the 0.6 mV of the project's row adc_kick_settled (filter,
tt, five samples, schematic). At that edge ngspice stepped from 0.58 ns to 0.69 ns after the
pulse start, across the 10 % crossing of clk at 0.60 ns, and the second point already held
3.3 mV of the ADC's own pedestal, which starts as the ADC's switch opens near half the clk
level. The straight line between the two points put 0.54 mV of that pedestal on the read.
The other edges of that run moved 0.25 mV at most, most of it vin through K2.

The bench figures now take every signal at the last simulated point at or before each read
edge. The corner of the clock's pulse source puts a simulated point at most about 0.6 ns
before the crossing, and vout moves by less than 0.05 mV per ns in p2, so the held point lies
within 0.03 mV of the sample. The same five
runs then read 0.211 mV to 0.240 mV. The test filter-coarse-step holds it: on a 1 ns grid a
5 mV kick that starts 0.4 ns into the edge reads as 0.5 mV when interpolated and as none
when held.
