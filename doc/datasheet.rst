CORBI datasheet
===============

CORBI is a second-order Butterworth low-pass filter for one I or Q path of the zero-IF baseband
of a 2.4 GHz Bluetooth Low Energy receiver, on SKY130. It is a switched-capacitor
Fleischer-Laker biquad with a 500 kHz cutoff, clocked at 8 MHz from a 1.8 V supply, with a DC
gain of exactly 1 (inverting about vcm). Two integrators, each a two-stage Miller OTA with an
lvt PMOS input pair, share one common-centroid array of 148 cap_mim_m3_1 units. A test mode,
set by two pins, puts the first integrator's output, the filter output or vcm on a 20 pF tester
pad through a unity-gain buffer.

The filter output is valid at one clock edge. vout is read where clk starts to rise, at the end
of p2, and the converter that follows must sample it there. It may track vout only while clk is
low and must not start to track until p1 and p1e have opened (1.5 ns after clk falls at tt,
2.4 ns at ss_cold).

Pins
----

=========  =========  ======================================================================
pin        direction  function
=========  =========  ======================================================================
vin        input      filter input, 0.3 V to 0.9 V, driven through 1 kohm
vout       output     filter output, read where clk starts to rise; 1 pF sampling load
vcm        input      signal ground, 0.6 V through 100 ohm
iref       input      reference current, 10 uA into the pin
clk        input      8 MHz clock, 50 % duty
rst_n      input      asynchronous reset of the test controller, active low
tm0, tm1   input      test-mode pins, asynchronous
pad        output     tester pad, 20 pF; high impedance in normal mode
vdd, vss   supply     1.62 V to 1.98 V
=========  =========  ======================================================================

Operating conditions
--------------------

=========================  ===========  ===========  ===========
condition                  min          typ          max
=========================  ===========  ===========  ===========
supply vdd                 1.62 V       1.8 V        1.98 V
temperature                -40 C        27 C         125 C
clock                                   8 MHz
vcm                                     0.6 V
iref                                    10 uA
output swing about vcm                               0.6 Vpp
load on vout                            1 pF
load on pad                             20 pF
=========================  ===========  ===========  ===========

The three corners of every figure are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, resistors and capacitors low).
Rows that name temperatures are also run at -40 C, 27 C and 125 C at each corner.

Electrical characteristics
--------------------------

Each figure is the least, typical and greatest value of its row over the three corners (and
temperatures or mismatch samples where the row has them). "extracted" means the drawn ota and
sc_network were extracted (capacitance only) and the other blocks simulated from their
schematics with estimated wire loads. "model" means the real-number model with parameters from
block runs of the extracted ota and sc_network at the same corner.

.. include:: tables/characteristics.rst

Frequency response
------------------

.. image:: filter_response.png

The points are the response bench, eleven 20 mV tones read at the read edge on the transistors
with the extracted core at each corner. The dotted curves are the real-number model at the same
corners, with its parameters from block runs (``make model-records``), and the dashed curve is
the coefficient script's response at the read edge. At 2 MHz the transistors read 25.06 dB to
25.27 dB of attenuation, against 24.6 dB from the coefficients. Above 2 MHz the response rises
again towards half the clock rate, and inputs near 8 MHz alias into the band with about
0.93 dB of loss (model records at tt, ss_cold and ff_hot), so an anti-alias filter ahead of
CORBI must reject them. The runs are listed in doc/tables/plots.rst.

THD
---

.. image:: thd_spectrum.png

vout for a 0.6 Vpp output at 100 kHz, read at the read edge over 160 samples (thd, tt,
extracted core). The THD is -80.0 dBc.

Start-up
--------

.. image:: startup.png

The supply ramps from 0 V to 1.8 V in 2 us with the clock and iref present. At 14 us vin is
driven to vdd, which sends vout to a rail, and at 16 us it is released (startup, tt, extracted
core). The light trace is the continuous vout, with the charge kicks of each p1, and the dark
trace is vout at the read edge.

Noise
-----

The output noise at the read edge is an estimate, since ngspice has no periodic noise analysis.
It adds the kT/C of each switched capacitor group and each OTA's noise in each phase, each
carried to the read edge by the charge equations. It reads 353 uV to 458 uV over the corners
against the 200 uV of the specification's stretch row, so that row is missed. kT/C gives 91 uV
at tt, and OTA 2's own noise in its hold phase gives 277 uV, the largest term (noise,
extracted core, doc/noise.rst). A transient with seeded noise sources for the OTAs read
175.0 uV against 182.1 uV estimated for the same sources (tt, schematic).

Real-number model
-----------------

The model (model/biquad.sv) evaluates the charge balance of each integrator once a phase, with
the capacitors of the extracted arrays, each OTA's DC gain and its incomplete settling in each
phase's load. The corbi-level model (model/corbi.sv) adds testctl's RTL and a model of the test
path, and has corbi's pins. The rnm and model benches take its parameters from block runs at the
same corner (doc/model.rst).

.. include:: tables/model_agreement.rst

Test modes
----------

=========  ==================  ===================
tm1 tm0    mode                pad shows
=========  ==================  ===================
0 0        normal              high impedance
0 1        observe integrator  v1
1 0        observe output      vout
1 1        calibrate           vcm
=========  ==================  ===================

The pins are synchronised to clk and a code is taken once it has been stable for two clock
cycles, so a skew between the pins of up to two cycles never selects an intermediate mode. A
new code opens every mux gate, enables the buffer and closes the new gate eight cycles later.

Test procedure
--------------

1. Set tm1 and tm0 to the code of the wanted mode.
2. Wait at least 4 us after the last pin change. The pad may start from either rail.
3. Measure the pad.
4. Set code 11 and wait 4 us. The reading minus vcm is the buffer offset, which is subtracted
   from the readings of codes 01 and 10.
5. Set both pins low to return to normal. The pad is then high impedance and the buffer draws
   no current.

Layout
------

.. image:: biquad_layout.png

The biquad core measures 248.5 um x 161.6 um. It holds the two OTAs (91.5 um x 50.2 um each)
beside the capacitor array with its dummy ring and switch row (147.8 um x 161.6 um).
