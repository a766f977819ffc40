Settling figures
================

The rows settle_v1 and settle_vout hold the settling error that each integrator leaves on its
output when its integrating phase ends, at most 0.3 mV at every corner. Both figures come from
the filter bench on the extracted core (tools/bench_figures.tcl, settling).

What is read
------------

Integrator 1 integrates in p2. Its only input in p2 is the charge that K1 and K4 sampled in
p1, which arrives as a step when p2e closes, so nothing but the OTA's own settling moves v1
through p2, and the figure is read on v1 itself.

Integrator 2 integrates in p1, and there vin moves vout through K2 by design. The charge on x2
is conserved through p1, so vout follows vin by -C2 / (CB + C6) = -2/66 on top of its own
settling. The figure is read on vout + 2/66 vin, with the ratio taken from the unit counts of
tools/filter_coefficients.tcl. What remains is the error of x2 referred to vout, and the error
that v1 carries over from its hold phase through K5.

Each figure is the rest of an exponential tail. Four samples of the output are taken one step
(4 ns) apart, and the tail is fitted as x(k) = a + b k + c q^k. The straight line takes up what
moves by design, such as the OTA's lag behind vin, and the second differences g1 and g2 remove
it, so q = g2 / g1 and the error left at the last sample is c q^3 = g2 q^2 / (1 - q)^2. q is
taken by its size and held at exp(-1/3), the ratio of a time constant as long as the 12 ns
window, because a slower tail cannot be told apart from the curvature of a slow signal. The
row takes the worst of 160 cycles from 5 us to 25 us.

Windows
-------

Two marker sources of the bench (window1, window2) rise over the first step and fall over the
third. Their corners are breakpoints, so ngspice puts a time point on each sample and shortens
its step next to it. window1 ends where the clk source of the fixture starts to rise, the end
of p2, and window2 where it starts to fall, the end of p1. Nothing inside corbi moves before
the clk source does, so the placement does not depend on clkgen's delays. The bench ADC's
events fall outside both windows.

=================================== ========================= =====================
event                               time after the clk source window
=================================== ========================= =====================
window1 ends                        0 ns after rising         113 ns to 125 ns
ADC samples (switch opens)          0.85 ns after rising
p2e at half level, ff at -40 C      2.6 ns after rising
p2e at half level, tt               3.4 ns after rising
p2e at half level, ss_cold          5.1 ns after rising
window2 ends                        0 ns after falling        50.5 ns to 62.5 ns
ADC reset opens                     1.5 ns after falling
p1e at half level, ff at -40 C      2.4 ns after falling
p1e at half level, tt               2.9 ns after falling
p1e at half level, ss_cold          4.3 ns after falling
ADC starts to track                 8.5 ns after falling
=================================== ========================= =====================

The phase edges are from the clkgen bench at commit 66f1464 (tt at 27 C, ss_cold at -40 C and
ff_hot at -40 C, schematic clkgen with the extracted sc_network as its load). Because each
window ends 2.4 ns to 5.1 ns before its switches open, the figures overstate what is left when
they open. At ss_cold, where the v1 tail has a time constant of 8.1 ns, the v1 figure is about
1.9 times what is left when p2e opens. A faster clkgen brings the two closer.

The earlier figures
-------------------

The rows used to read the drift of v1 and vout over the last 5 ns before p1e and p2e opened.
In p1, vout moves by 2/66 of the change of vin, and the four tones' steepest slope of
1.74 mV/ns gives 0.264 mV in 5 ns, most of the 0.296 mV printed (design review R36). The v1
window ended inside p2e's own edge, and the ADC's kick at the read edge fell inside it
(design review R37). Neither was settling.

Results
-------

The new figures are from one filter run at each corner (``--samples 0``, extracted core) with
the bench and scripts of commit 27b229c. The earlier figures are the worst of the three corners
in the .ci/run of commit 08ec965, and the unchanged bench of commit 66f1464 read 0.232 mV and
0.261 mV at tt.

=========== ================ ========== ========== ========== =======
row         earlier, worst   tt         ss_cold    ff_hot     limit
=========== ================ ========== ========== ========== =======
settle_v1   0.287 mV         0.0081 mV  0.0565 mV  0.0019 mV  0.3 mV
settle_vout 0.296 mV         0.0151 mV  0.0231 mV  0.0236 mV  0.3 mV
=========== ================ ========== ========== ========== =======

With the clock generator redesigned for any clk pulse, the .ci/run of commit f213962 reads
0.0088 mV, 0.0585 mV and 0.0021 mV on v1 and 0.0152 mV, 0.0187 mV and 0.0164 mV on vout at tt,
ss_cold and ff_hot. The window ends follow the clk source, so the redesign moved them by
nothing, and moved the phase edges after them by under 1 ns.

At ss_cold the v1 tail decays by 0.61 per 4 ns, a time constant of 8.1 ns, in every cycle.
Little exponential tail is left on vout beside vin's curvature, so q scatters there from cycle
to cycle.

The same run at ss_cold with the bench's maximum step halved (``--at max_step=1n``) reads
0.0619 mV on v1 and 0.0270 mV on vout, against 0.0565 mV and 0.0231 mV at 2 ns.

The OTA's input capacitance
---------------------------

The error could also be read on the virtual grounds and referred to the outputs by the
feedback factor of each integrating phase from the unit counts, CA / (CA + K1 + K4) = 33/51
and (CB + K6) / (CB + K6 + K5 + K2) = 66/97. In filter runs with x1 and x2 written out
(tt, ss_cold and ff_hot, extracted core, the bench with its saves widened), the tail on v1 was
1.82, 1.99 and 1.71 times the tail on x1, against 51/33 = 1.55. The unit counts leave out the
capacitance of the OTA's input and of the wiring on x1, which is the likely difference, and a
figure on x1 would read up to 22 % low. Reading v1 and vout keeps all of it in.

A slower OTA
------------

Two slips in the OTA were drawn in a copy of the project, each in the schematic and in
layout/ota.tcl so that LVS matches, and the filter bench was run at ss_cold, where the OTAs
settle slowest (extracted core).

=================================== ============ =========== ============== ============
slip                                settle_v1    settle_vout v1 tail        gain 500 kHz
=================================== ============ =========== ============== ============
none                                0.0565 mV    0.0231 mV   8.1 ns         -3.054 dB
two of the five tail units left out 0.288 mV     0.150 mV    10.9 ns        -3.054 dB
Cc at 36 units instead of 18        0.589 mV     0.380 mV    17 ns          -3.046 dB
=================================== ============ =========== ============== ============

The Cc slip fails both rows while every gain row of the same run holds, and it is the planted
fault ota_cc_count (tests/faults/ota_cc_count.patch). Its tail is slower than the window, so q
is held and the figure reads low, since the fitted tail alone gives 1.37 mV. Leaving out two
tail units comes within 4 % of the row, so it is not planted.

Cost
----

Each filter run took 112 s to 121 s of CPU time (``signoff sim``, one thread, user and system
time), against 123 s for the unchanged bench of commit 66f1464 at tt on the same day. The run
with the halved step took 151 s, and the run with the Cc slip 139 s. ota_cc_count reruns settle_v1 at the three
corners, about 400 s of CPU time in all.
