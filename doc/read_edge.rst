Read edge and K2
================

vout is read where clk starts to rise at the corbi pin, at 10 % of its top level, which is the
end of p2 and the instant at which the ADC that follows the filter samples. The ADC tracks
only in p2, from after p1 and p1e have opened, so neither of its edges falls while a filter
capacitor is connected to vout. The timing and its figures are in the design note THD and
the ADC's sampling kick.

Integrator 2 integrates in p1 and holds its output through p2. Nothing reaches x2 in p2, so the
read at the end of p2 takes the value that integrator 2 reached at the end of p1, and the read
edge sees the bilinear response, with its zeros at 3.73 MHz for the quantised unit counts
(K1 K5 / K2 = 3.954 against 4 for the ideal coefficients, which would put a double zero at half
the clock rate).

K2 in p1 alone
--------------

K2 (2 units) carries vin into integrator 2. Its bottom plate left2 is joined to vin by an lvt
transmission gate on p1 and p1b, and its top plate right2 to x2 by an NMOS switch on p1e.
Nothing resets it.

============== ======== ======= =========== ================================================
device         from     to      gate        size (W/L in um)
============== ======== ======= =========== ================================================
xk2_tn         vin      left2   p1          nfet_01v8_lvt 4/0.15
xk2_tp         vin      left2   p1b         pfet_01v8_lvt 4/0.35
xk2_x2         right2   x2      p1e         nfet_01v8 4/0.15
============== ======== ======= =========== ================================================

In p1 right2 sits on the virtual ground and left2 follows vin. At the end of p1, p1e opens
right2 first (about 0.8 ns before p1 at tt), which fixes the charge of the floating top plate.
The vin gate then opens onto a plate whose charge can no longer change, so K2 keeps C2 vin(n)
as it stood when p1e opened, the instant at which K1 samples vin too. Both plates float
through p2. In the next p1, left2 returns to vin and right2 to x2, and K2 passes
C2 (vin(n+1) - vin(n)) into integrator 2. Because x2 returns to the same virtual ground in
every p1, the capacitance of right2 to its surroundings holds the same charge at the end of
each p1 and passes none.

The numerator of the response is then K2 (1 - z^-1)^2 + K1 K5 z^-1, which is
K2 (1 + z^-1)^2 when K1 K5 = 4 K2. The quantised units hold that within 1.2 %.

Response
--------

From tools/filter_coefficients.tcl with the quantised units, vout per volt of vin at the read
edge, beside the earlier unswitched K2 (an option of the same script):

========= ================== =================
tone      K2 switched        K2 unswitched
========= ================== =================
50 kHz    0.000 dB           -0.001 dB
500 kHz   -2.978 dB          -3.105 dB
2 MHz     -28.166 dB         -24.571 dB
3 MHz     -43.975 dB         -24.205 dB
========= ================== =================

The core bench drives the drawn core, extracted, from phase sources with clkgen's typical
timing (``signoff run signoff/biquad.toml``, three corners). The filter and thd benches run
corbi with clkgen, the extracted ota and sc_network and the other blocks on their schematics
(``signoff sim``, tt, one run each). All are on the circuit and layout of commit 204e5ef.

=================== ========= ========= ========= ========= =========
figure              core tt   core      core      filter tt thd tt
                              ss_cold   ff_hot
=================== ========= ========= ========= ========= =========
gain_50k_db         -0.005    -0.004    -0.013    -0.004
gain_500k_db        -3.063    -3.054    -3.080    -3.061
atten_2m_db         28.78     28.72     28.92     28.79
atten_3m_db         47.25     46.75     48.11     47.19
settle_drift_mv     0.087     0.014     0.060     0.026
thd_dbc                                                     -81.5
out_swing_vpp                                               0.600
=================== ========= ========= ========= ========= =========

The filter run took 464 s of CPU time and the thd run 389 s. On the layout of commit 935be75,
whose only difference is the place of right2's bus, the core at tt took 141 s (-0.004 dB,
-3.065 dB, 28.78 dB and 47.25 dB), the filter 393 s (-0.004 dB, -3.063 dB, 28.79 dB and
47.32 dB) and thd 401 s (-83.3 dBc).

The 50 kHz gain stays within 0.015 dB of 0 dB, so no charge is lost. The 3 MHz attenuation
reads 3 dB to 4 dB above the coefficients. With K2 unswitched, THD at tt was -77.9 dBc on the
schematic (design note THD and the ADC's sampling kick). The whole filter was not run at
ss_cold or ff_hot.

Gate size
---------

The vin gate has only the 2-unit array to charge. ``make switch-sweep`` holds left2 at vcm
with a bench-only source, which carries the gate's current, and sweeps the signal from 0.25 V
to 0.95 V (schematic).

================== ============== ==============
run                on-resistance  ron times C2
================== ============== ==============
tt                 0.87 kohm      0.09 ns
ss, 1.62 V, -40 C  5.75 kohm      0.70 ns
ss, 1.62 V, 125 C  2.89 kohm      0.35 ns
ff_hot             0.42 kohm      0.04 ns
================== ============== ==============

The ff_hot line is a run of the same bench outside the make target. The budget is 2 ns at
every corner.

Top plate on its own node
-------------------------

K2's top plate could have shared right56 with K5 and K6, which joins x2 on p1e and is reset to
vcm on p2e. Then the top plate sits at vcm through p2 while left2 floats, so the charge that
the vin gate leaves on left2 as it opens stays on K2 and reaches x2 in the next p1. That charge
depends on vin. sc_network alone on its schematic at tt, with phases from sources with
clkgen's typical timing, vin held at 0.3 V to 0.9 V and x1, x2, v1 and vout held at vcm, put
2.02 fF to 5.03 fF into x2 each period with the top plate on right56, and 3.46 fF to 3.55 fF
with it on right2, where the constant part comes from the other switches. Through the charge
equations of tools/noise_estimate.tcl, with a parabola through 0.3 V, 0.6 V and 0.9 V, a
0.6 Vpp output at 100 kHz would carry about -59 dBc of second harmonic from this alone on
right56 and about -86 dBc on right2. right2 floats through p2 with left2, so the gate's charge
cannot change K2's.

Earlier read edges
------------------

Before it settled here, the read edge moved as follows.

Read at the end of p1
~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~

The other edge was first run once with the ADC tracking while clk was low and vout read at
the rising edge of clk. The whole filter at tt read +1.95 dB at 50 kHz, -5.58 dB at 500 kHz,
27.1 dB at 2 MHz and 5.06 mV of drift in the last 5 ns, and THD was -33.8 dBc (filter and
thd at tt, with the fixture's ADC phase and the read edge of the bench figures turned over in
a copy of the project). That ADC started to track at the falling edge of clk, and its reset
charge reached vout 0.5 ns before p1e ended the sampling of K4 and K6. A rerun of that trial
and the fix, an ADC that starts to track only after p1 and p1e have opened, are in the design
note THD and the ADC's sampling kick.

With K2 still unswitched, vout followed vin through K2 for the half period before this edge,
so the coefficient script gave -3.105 dB at 500 kHz and 24.6 dB at 2 MHz for it, against
-2.98 dB and 28.2 dB at the end of p1, and the transistors read -3.09 dB and 24.9 dB at tt
(filter, tt, schematic). The design note The stopband at the read edge keeps that failure and
its fix.

Simulator step across the read edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With vout interpolated at the read edge, one of five mismatch samples at tt printed 0.70 mV
of drift in the last 5 ns, over the 0.6 mV of the project's row adc_kick_settled (filter,
tt, five samples, schematic). At that edge ngspice stepped from 0.58 ns to 0.69 ns after the
pulse start, across the 10 % crossing of clk at 0.60 ns, and the second point already held
3.3 mV of the ADC's own pedestal, which starts as the ADC's switch opens near half the clk
level. The straight line between the two points put 0.54 mV of that pedestal on the read.
The other edges of that run moved 0.25 mV at most, most of it vin through the unswitched K2.

The bench figures now take every signal at the last simulated point at or before each read
edge. The corner of the clock's pulse source puts a simulated point at most about 0.6 ns
before the crossing, and vout moves by less than 0.05 mV per ns in p2, so the held point lies
within 0.03 mV of the sample. The same five
runs then read 0.211 mV to 0.240 mV. The test filter-coarse-step holds it: on a 1 ns grid a
5 mV kick that starts 0.4 ns into the edge reads as 0.5 mV when interpolated and as none
when held.
