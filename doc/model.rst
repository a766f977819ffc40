Real-number model
=================

biquad_model (model/biquad.sv) is a SystemVerilog model of the biquad core for the chip's
simulations and for records too long for the transistors. It evaluates the charge balance of
each integrator once a phase, with the capacitors of the extracted arrays, each OTA's DC gain
and its incomplete settling in that phase's load. It runs in Icarus Verilog 13
(``iverilog -g2012`` with logic/timescale.sv).

======= ========= ==================================================================
port    type      function
======= ========= ==================================================================
clk     logic     p1 while high, p2 while low
vin     real      filter input
vcm     real      signal ground
v1      real      output of integrator 1
vout    real      filter output; from a rising clk edge it holds the value read there
======= ========= ==================================================================

Parameters are read at time zero from the file named by ``+model_params=PATH``, one
``name value`` a line, with ``#`` starting a comment. A missing file, a missing name, a name
given twice or a line that is not a name and a number stops the run with ``$fatal``. No
parameter has a default.

Equations
---------

Voltages are taken about vcm. Each integrator's virtual ground carries a charge q, summed over
the capacitor plates on that node, which only a switch can change. With an OTA of DC gain A
the virtual ground settles to x = -v/A, and the output follows from the charge balance of
the phase.

Integrator 1 transfers in p2, when right14 joins x1 with the charge that k1 and k4 took at
the end of p1 (q14 = -c1 u1 - c4 w4, where u1 is vin and w4 is vout at the end of p1)::

    q1 + q14 = ca (x1 - v1) + (cx1 + c1 + c4 + cr14) x1

It holds in p1, with x1 alone::

    q1 = ca (x1 - v1) + cx1 x1

Integrator 2 integrates in p1, when right56 joins x2. k5 and k6 arrive empty from their reset
in p2, and k2 carries the vin of the moment (u)::

    q2 = (cb + c6) (x2 - vout) + c2 (x2 - u) + c5 (x2 - v1) + (cx2 + cr56) x2

It holds in p2, where k2 still carries vin::

    q2 = cb (x2 - vout) + c2 (x2 - u) + cx2 x2

vin is sampled at both phase ends. At the falling clk edge the model closes p1 with the vin
of that instant, which k1 also keeps. At the rising edge, the read edge, it closes p2 with
the vin of that instant. OTA 2's output follows the continuous vin through k2 only as fast as
its loop, so in the output equations of integrator 2 u is vin passed through one pole of time
constant 1/(2 pi f_u beta) for that phase. The charge that k2 holds uses vin itself, and the
difference stands on x2 (design note Model 2 MHz gap from OTA 2's lag). The model takes vin as
a straight line between updates up to one clock period apart and as held across longer gaps,
so a testbench that wants the lag right updates vin every few nanoseconds (the tone testbench
uses 2.5 ns). Between the edges vout follows vin by the equation of the phase, as the
circuit's output does, and v1 shows its settled value for p2.

Each loop is a single pole. At the end of a phase an output keeps the residue
exp(-2 pi f_u beta T) of its step from the value it had at the start of the phase, where f_u is
the OTA's unity-gain frequency in that phase's load, T is the phase time and beta is the
feedback factor of the phase:

============== ===================================================
loop           beta
============== ===================================================
OTA 1 in p2    ca / (ca + cx1 + c1 + c4 + cr14)
OTA 1 in p1    ca / (ca + cx1)
OTA 2 in p1    (cb + c6) / (cb + c2 + c5 + c6 + cx2 + cr56)
OTA 2 in p2    cb / (cb + c2 + cx2)
============== ===================================================

The virtual ground at the end of the phase then follows from q and the outputs, and when p1e
or p2e opens, right56 or right14 leaves with its share of the charge. Charge left on x1 or x2
by an unfinished transfer is therefore completed in the hold phase, as in the circuit. The
ADC's 1 pF on vout draws its charge from OTA 2's output, not from x2, so it enters only
through OTA 2's load in p2.

Parameters
----------

========================= =============================================================
name                      meaning and source
========================= =============================================================
ca_f, cb_f                integrating arrays: MIM units by net pair times the unit
                          capacitance, plus the extracted wiring in parallel
c1_f, c2_f, c4_f,         branch arrays, the same way
c5_f, c6_f
cx1_f, cx2_f              fixed load on x1 and x2: extracted wiring to vss, vdd, vcm and
                          the other quiet nets, the 5 fF estimated wire of the biquad
                          level, and the OTA input capacitance
cr14_f, cr56_f            wiring of right14 and right56 to the quiet nets
gain1_int_db ...          each OTA's DC gain in the load of each phase (int: its
gain2_hold_db             integrating phase, hold: the other)
ugf1_int_hz ...           each OTA's unity-gain frequency in the same loads
ugf2_hold_hz
phase_s                   settling time of each phase, 55 ns, the least phase width of the
                          plan
========================= =============================================================

The rnm bench (tools/rnm.tcl) makes them at its corner from block runs on the netlists that
signoff supplies. A first ngspice run measures one MIM unit, the ADC's 22 um x 22 um sampling
capacitor, and the extracted OTA's input capacitance with its output servoed to vcm. The
arrays and wiring are then summed from the extracted sc_network. The quiet nets are vss,
vdd, vcm, x1, x2, right14 and right56, which sit at vcm or at a virtual ground in every
phase. Coupling from the switched plates (left1, left4, left5, left6), vin, v1 and vout to
anything but their own array's other plate is left out, as are the clock lines and the
switches' junctions. A second run measures four copies of the extracted OTA, each with its
output servoed to vcm as in ota_ac and loaded by one phase's capacitance: its output net's
wiring and the 25 fF of estimated wire, the arrays that hang on the output in that phase,
the feedback array in series with the rest of the virtual-ground node, and in p2 the ADC on
OTA 2. The OTA's 10 uA bias comes from a bench current source of {iref}.

model/nominal.params holds the unit counts at 53.045 fF a unit with 200 dB of gain, 1 THz
and no parasitics. It is written by tools/model_nominal.tcl (``make model-params``) and
serves the logic bench.

Benches
-------

Both benches are command benches of signoff/corbi.toml and run once a corner.

rnm makes the parameters, compiles the model into its own run folder and drives it with the
filter bench's record (50 kHz, 500 kHz and 2 MHz at 50 mV, 160 read samples from 5 us). Its
figures are read from the same read edges as the filter bench's, with the procs of
tools/bench_figures.tcl and tools/waveform.tcl. gain_500k_db is judged by the
specification's model gain row.

model makes the same parameters and model, then simulates the whole filter on transistors
(corbi with tie cells in place of testctl, the extracted ota and sc_network, the fixture of
the filter bench and its 1 kohm source) on a short record: 500 kHz and 2 MHz at 50 mV,
9.2 us, read over 32 samples from 5 us (2 and 8 periods). The model runs the same record.
error_db is the gap between the two 500 kHz gains and is judged by the specification's
model agreement row. error_2m_db is the same gap at 2 MHz. speedup is the CPU time of the
ngspice run over the model's CPU time on the same record. The model's time is averaged over
20 runs, because one takes about as long as the timer's 10 ms resolution.

Results
-------

Every figure below comes from ``signoff sim signoff/corbi.toml BENCH --corner X --samples 0``
at commit 76fbb95, with the extracted ota and sc_network. rnm's
gain is relative to 50 kHz on the filter bench's record. The model bench's gains are absolute,
on its short record, and its transistor runs also hold the schematics of bias, clkgen,
testmux and testbuf.

================================= =========== =========== ===========
figure                            tt          ss_cold     ff_hot
================================= =========== =========== ===========
unit capacitor (fF)               53.05       61.35       45.48
OTA input capacitance (fF)        167.9       150.6       189.2
ca, cb (fF)                       1854, 2130  2128, 2445  1604, 1842
k6 over cb                        0.7365      0.7365      0.7364
OTA DC gain (dB)                  75.0        76.4        66.9
OTA 1 f_u, p2 and p1 (MHz)        49.7, 46.2  70.5, 60.2  41.1, 38.7
OTA 2 f_u, p1 and p2 (MHz)        46.1, 48.0  59.9, 65.4  38.7, 39.8
rnm gain_500k_db (model gain)     -3.129      -3.127      -3.139
rnm atten_2m_db                   24.98       24.87       25.08
model, 500 kHz, model (dB)        -3.136      -3.134      -3.152
model, 500 kHz, transistors (dB)  -3.111      -3.111      -3.115
error_db (model agreement)        0.025       0.023       0.037
model, 2 MHz, model (dB)          -24.99      -24.88      -25.10
model, 2 MHz, transistors (dB)    -25.18      -25.07      -25.26
error_2m_db                       0.186       0.188       0.166
transistor CPU time (s)           216.7       236.4       228.2
model CPU time (s)                0.039       0.038       0.045
speedup                           5556        6303        5127
================================= =========== =========== ===========

Both rows are met at every corner: the model gain lies 0.36 dB or more inside its limits and
the agreement is 0.037 dB at worst against 0.3 dB. The OTA's gain is the same in every load, because
a load capacitor does not change a DC gain. The rnm runs of the planted fault and of the three
corners took about 7 s each.

Records
-------

``make model-records CORNER=tt`` runs the rnm bench at the corner and then the model's long
records with its parameters: the frequency response from 10 kHz to 3.99 MHz in 10 kHz bins
(build/model/response_CORNER.txt, lines of frequency in Hz and gain in dB), the image
response to inputs at 8 MHz - f and 8 MHz + f read at f, and a 4096-sample spectrum. Each
writes doc/tables/model_CORNER.rst, or the failure if a run fails. The tables for tt,
ss_cold and ff_hot hold the parameters of the rnm runs above. Above 2 MHz the response rises
again (-23.0 dB to -23.3 dB at 3.99 MHz), and images near the clock pass with about 0.93 dB of
loss at low f. The filter gives no image rejection of its own, because both of its input
branches sample vin.

Planted fault
-------------

tests/faults/k5_count_slip.patch types k5's unit count from n4 instead of n5 in the
coefficient script, so k5 gets 9 units in place of 29. The ratio check ran on n5 before the
slip, so the script still types out the netlist, the layout script draws the same 9 units and
LVS passes. The rnm bench reads the short array from the extraction, and its 500 kHz gain falls
to -14.8 dB (rnm, tt, patched copy of commit 81577e2 with the model merged) against -3.5 dB to
-2.5 dB. One unit more or less in k6 moves the gain by only 0.3 dB to 0.5 dB, which the row
cannot tell from the design. Storing ca and cb the wrong way round was also tried on a copy
and gives -4.42 dB, but it changes two counts rather than one.
