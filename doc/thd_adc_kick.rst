THD and the ADC's sampling kick
===============================

The first whole-filter runs read vout where clk starts to fall, at the end of p1, where the
ADC that follows the filter took its sample. THD at tt was -56.2 dBc, 1.2 dB inside the
specification's limit of -55 dBc, and almost all of it was second harmonic. The design now
reads vout at the end of p2 instead, where no filter capacitor is connected to vout, and THD
is -73.1 dBc or better at every corner.

Decomposition
-------------

Every run in this section is on the schematic at commit 9750213, with the ADC tracking while
clk is high and vout read where clk starts to fall.

.. list-table::
   :header-rows: 1

   * - run
     - THD
     - HD2
     - HD3
   * - thd, tt
     - -56.2 dBc
     - -56.3 dBc
     - -81.0 dBc
   * - thd, ss_cold
     - -65.2 dBc
     -
     -
   * - thd, ff_hot
     - -57.4 dBc
     -
     -
   * - thd, tt, v1 in place of vout
     -
     - -55.2 dBc
     -
   * - thd, tt, a copy without the ADC on vout
     - -77.6 dBc
     -
     -
   * - thd, tt, a copy with the ADC's clock two kit delay cells late
     - -78.2 dBc
     -
     -
   * - thd, ff_hot, the same copy
     - -76.3 dBc
     -
     -

The figure stayed the same over a 65 us run (thd at tt, longer transient), so it is not a
start-up residue. v1 carries the same HD2 as vout, so the error enters inside the loop and
not at the read. Without the ADC, or with its switch opening after p1e, the distortion falls
by about 20 dB. The delayed clock is a diagnostic only, because that ADC samples during the
kicks of the filter's own late gates.

Saved around the read edge at tt, vout dips 2.05 mV within 0.25 ns of the edge when it sits
at 0.30 V and 0.13 mV when it sits at 0.90 V. That dip is the charge of the ADC's sampling
switch as it opens. clkgen opens p1e on the right plates of K4 and K6 about 0.5 ns later, so
both integrators sample a kick that depends on the signal, and its even part shows as HD2.
After p1e and p1 open, vout is kicked again by -11 mV and then by -18 mV (at 0.90 V) or
-61 mV (at 0.30 V), and recovers before the next sample.

Reading at the end of p2 with the old ADC phase
-----------------------------------------------

An earlier trial read at the end of p2 with the ADC tracking while clk was low (see Read
edge and K2). It was run again at tt on a copy of commit 9750213, with the
fixture's ADC phase turned over and the read edge of the bench figures moved to where clk
starts to rise (10 % of its level).

.. list-table::
   :header-rows: 1

   * - figure
     - earlier trial
     - rerun
   * - gain at 50 kHz
     - +1.95 dB
     - +1.90 dB
   * - gain at 500 kHz
     - -5.58 dB
     - -5.52 dB
   * - attenuation at 2 MHz
     - 27.1 dB
     - 27.0 dB
   * - THD
     - -33.8 dBc
     - -34.1 dBc (HD2 -34.3 dBc, 0.73 Vpp)

In that trial the ADC closed its switch on the falling edge of clk, while K4 and K6 still
sampled vout. Its capacitor, reset to the ADC's own reference, dumped 1 pF x (vout - 0.6 V)
onto vout. Fitted over the 160 edges of the rerun (filter, tt), vout moved by
-0.35 x (vout - 0.6 V) within 0.5 ns of the edge, and p1e opened 0.64 ns after it. K4 and K6
were cut off while about a third of the signal was missing from vout, and that lost charge
is the +1.9 dB at 50 kHz and the low gain at 500 kHz (design review, R17, works the case for
K4 alone). The rerun reads 0.28 mV of late drift where the earlier trial printed 5.06 mV. The
level of the clk edge at which that trial read is not recorded, so the two drifts are not
compared further.

Fix
---

Neither ADC edge may now fall while a filter capacitor is connected to vout. The ADC tracks
in p2, the second integrator's hold phase, and samples where clk starts to rise, before
clkgen moves any switch. Its track start waits twelve kit delay cells after clk falls, so its
reset charge lands after p1 and p1e have opened and has about 58 ns to settle. Its reset
switch follows clk through the first delay cell, so it closes after the sample and opens
before tracking starts. No device of the filter changed.

When clkgen moved to transistors, the delay cells gave way to pulse sources locked to the
fixture's clock, with the same order of edges (design note Clock generator, section "The
bench ADC"). The figures below are those of the kit-cell timing.

The edges below come from a 1.3 us thd deck with the phases saved, one run at each corner on
a copy of the project (schematic), measured at half the supply from the read points of clk.

.. list-table::
   :header-rows: 1

   * - edge
     - tt
     - ss_cold
     - ff_hot
   * - p1e opens, after clk starts to fall
     - 0.64 ns
     - 0.95 ns
     - 0.54 ns
   * - p1 opens
     - 1.42 ns
     - 2.17 ns
     - 1.18 ns
   * - p2 closes
     - 3.79 ns
     - 6.14 ns
     - 3.05 ns
   * - ADC starts to track
     - 4.82 ns
     - 4.33 ns
     - 3.64 ns
   * - ADC samples, after clk starts to rise
     - 0.10 ns
     - 0.13 ns
     - 0.09 ns
   * - p2e opens
     - 0.72 ns
     - 1.12 ns
     - 0.59 ns

The ADC's track start falls 1.9 ns or more after p1 opens at every corner. At ss_cold it
comes before p2 closes, which is harmless because p2 puts no capacitor on vout. At the
crossings ss at 125 C (1.62 V) and ff at 1.62 V and 125 C, the same deck puts the track start
4.89 ns and 5.10 ns after clk falls and the opening of p1 at 2.12 ns and 1.57 ns, and thd
reads -78.7 dBc and -79.3 dBc there (one schematic run each, outside the signoff corners).

With a 0.6 Vpp output the dump moves vout by up to +177 mV (at 0.3 V) or -146 mV (at
0.9 V) just after tracking starts. Since cb holds the second integrator's charge and x2 is
held by the loop, nothing is lost, and vout moves by less than 0.09 mV in the last 10 ns
before the read edge (thd at tt, ss_cold and ff_hot).

Results after the fix, whole filter on the schematic, one run each (filter and thd,
``--samples 0``, circuit of commit 7358434). The figures are those of the bench post script
that takes vout at the last simulated point at or before the read edge (see Read edge and
K2):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - gain at 50 kHz
     - -0.006 dB
     - -0.007 dB
     - -0.007 dB
     - within 0.05 dB of 0 dB (charge check)
   * - gain at 500 kHz
     - -3.09 dB
     - -3.10 dB
     - -3.10 dB
     - -3.5 dB to -2.5 dB
   * - attenuation at 2 MHz
     - 24.9 dB
     - 24.9 dB
     - 25.0 dB
     - at least 22 dB
   * - drift in the last 5 ns
     - 0.240 mV
     - 0.234 mV
     - 0.222 mV
     - at most 0.6 mV
   * - THD
     - -77.9 dBc
     - -73.1 dBc
     - -75.4 dBc
     - at most -55 dBc
   * - HD2
     - -79.7 dBc
     - -77.5 dBc
     - -82.6 dBc
     -
   * - HD3
     - -91.4 dBc
     - -76.1 dBc
     - -79.2 dBc
     -

The same thd deck without the ADC on vout reads -77.8 dBc at tt (HD2 -79.5 dBc, HD3
-84.3 dBc, thd at tt on a copy of the project with the ADC left out), so the ADC no longer
adds distortion. v1, saved in a thd run at tt and read at the same edge, carries HD2 of
-95.1 dBc and THD of -85.0 dBc (a copy of the project with v1 written out), where it carried
the HD2 of vout before the fix.

Most of the drift is not settling. In p2 vout follows vin through the unswitched K2 branch,
and the three 50 mV tones move it by up to 0.21 mV in 5 ns. Five mismatch samples at tt read
0.211 mV to 0.240 mV of drift, -3.100 dB to -3.089 dB at 500 kHz and -0.011 dB to
-0.002 dB at 50 kHz (filter, tt, five samples).

The 2 MHz attenuation at this edge
----------------------------------

In p2 the charge that K2 passes into x2 moves vout by -K2 times the change of vin, so a
read at the end of p2 sees H(p2) = H(p1) e^(-jwT/2) - K2 (1 - e^(-jwT/2)), with H(p1) the
response at the end of p1 and T the clock period. With the quantised units this gives
-3.105 dB at 500 kHz and 24.57 dB at 2 MHz (the unswitched_k2_db column of
tools/filter_coefficients.tcl), and the transistors read -3.09 dB and 24.9 dB at tt. The design
review of the changed plan quotes 31.6 dB at 2 MHz for this edge from the plan's equations.
Those equations do not give it, nor does any sign or half-period choice of the K2 term (the
four choices give 22.9 dB to 29.3 dB), so 24.6 dB stands.

The margin of 2.9 dB is flat over the corners, and the 2 MHz figure barely depends on K2
(24.52 dB to 24.55 dB for K2 10 % low or high). A read earlier in p2 would gain attenuation (27.5 dB
30 ns into p2, from the same equation) but needs an ADC clock built from a long delay chain,
whose delay moves with the corner. It was not tried.

Not run
-------

With this timing the extracted core (not drawn yet), the chip, startup and supply benches,
and the filter bench at the crossings were not run. ota_stb ran at every corner (see the
design review table, R13). The noise estimate, which holds the ADC on vout in held p2 now,
reads 466 uV at tt (noise, tt, schematic), against 577 uV with the ADC in held p1. It
remains over the 200 uV stretch row, and ss_cold and ff_hot were not rerun.
