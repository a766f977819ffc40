Real-number model
=================

biquad_model (model/biquad.sv) is a SystemVerilog model of the biquad core for the chip's
simulations and for records too long for the transistors. Once a clock period it solves the
charge balance of the switched-capacitor network over the capacitance between every pair of
its nets, taken from the extracted sc_network, with each OTA's DC gain and its incomplete
settling in each phase's load. It runs in Icarus Verilog 13 (``iverilog -g2012`` with
logic/timescale.sv).

======= ========= ==================================================================
port    type      function
======= ========= ==================================================================
clk     logic     p1 while high, p2 while low
vin     real      filter input
vcm     real      signal ground
v1      real      output of integrator 1 at the end of p2
vout    real      filter output; from 1 ps after a falling clk edge it holds the value
                  that the next rising edge reads
======= ========= ==================================================================

Parameters are read at time zero from the file named by ``+model_params=PATH``, one
``name value`` a line, with ``#`` starting a comment. A missing file, a missing name, a name
given twice or a line that is not a name and a number stops the run with ``$fatal``. No
parameter has a default.

Circuit
-------

Integrator 1 (v1) integrates in p2 and holds in p1. Integrator 2 (vout) integrates in p1 and
holds through p2. K2 takes vin on its bottom plate left2 in p1, with its top plate on right56
or on a net of its own, right2, which joins x2 in p1. Both plates float through p2, so K2
delivers C2 (vin(n) - vin(n-1)) in p1 alone and nothing outside reaches the integrators in p2.
The model reads the nets of K2 from the parameters, so either top plate serves. Each net is
held as follows:

========= ======================== ========================
net       p1                       p2
========= ======================== ========================
vin       the input                the input
v1        OTA 1 output             OTA 1 output
vout      OTA 2 output             OTA 2 output
x1        virtual ground 1         virtual ground 1
x2        virtual ground 2         virtual ground 2
right14   vcm                      virtual ground 1
right56   virtual ground 2         vcm
right2    virtual ground 2         floating
left1     vin                      vcm
left2     vin                      floating
left4     vout                     vcm
left5     v1                       vcm
left6     vout                     vcm
vcm       fixed                    fixed
========= ======================== ========================

vcm stands for every fixed net (vss, vdd, vcm and the clock lines). Each floating net also gets
1 zF to vcm, because two plates floating together with nothing else on them leave their
common level undefined. It moves no figure.

Equations
---------

Voltages are taken about vcm. In each phase the nets on one virtual ground form a group, and
each floating net is a group of its own. A group's charge, the sum over its nets i and all
nets j of C_ij (V_i - V_j), is fixed for the phase, and is taken from the voltages the nets
held when the phase began. With an OTA of DC gain A the virtual ground settles to x = -v/A.
That gives one linear equation a group, and the phase's outputs follow from them.

Each loop is a single pole. At the end of a phase an output keeps the residue
exp(-2 pi f_u beta T) of its step from the value it had at the start of the phase, where f_u
is the OTA's unity-gain frequency in that phase's load and T is the phase time. The feedback
factor beta is the capacitance from the OTA's virtual ground to its own output nets over all
the capacitance from that virtual ground to other nets. For the arrays alone it is:

============== ===================================================
loop           beta
============== ===================================================
OTA 1 in p2    ca / (ca + c1 + c4)
OTA 1 in p1    ca / ca
OTA 2 in p1    (cb + c6) / (cb + c2 + c5 + c6)
OTA 2 in p2    cb / cb
============== ===================================================

OTA 2 follows vin through K2 in p1 only as fast as its loop, so its output is solved for vin
passed through one pole of time constant 1/(2 pi f_u beta) for p1. The virtual grounds are
then solved from the charges with vin itself, so they hold what the outputs have not
delivered, and the part that right56 takes away at the end of p1 is lost, as in the circuit
(design note Model 2 MHz gap from OTA 2's lag). The model takes vin as a straight line between
updates up to one clock period apart and as held across longer gaps, so a testbench that wants
the lag right updates vin every few nanoseconds (the tone testbench uses 2.5 ns).

Read edge
---------

The read edge is the rising edge of clk, at the end of p2. Since nothing outside reaches the
integrators in p2, the model closes p1 and p2 together at the falling edge: it waits 1 ps so
that a vin changing at that instant is taken whichever process the simulator runs first, takes
vin for K1 and K2, and gives v1 and vout their values at the end of p2. vout then holds through
the rising edge and the following p1, so a bench reads the same value at the edge or anywhere
in p1, in any event order. A process on vin only follows vin for the lag and writes no output.
The failure that this fixes is in the design note Model read value and event order.

In p2 the model holds vin at its value at the falling edge. A capacitance from vin to x1, x2 or
right14, which acts in p2 in the circuit, therefore delivers its charge as a sampled
difference, like K2. With a copy of the model that keeps a vin path in p2, 6.2 fF of such
coupling from vin to x2 beside the switched K2 gives 28.62 dB at 2 MHz and 43.98 dB at 3 MHz,
and 20 fF gives 29.57 dB and 39.55 dB, against 28.17 dB and 43.98 dB for the arrays alone
(ideal OTA, nominal arrays). The extraction of the earlier network put 6.2 fF there, in
parallel with K2, so the drawn network with the switched K2 decides how much of this the model
misses.

Parameters
----------

========================= =============================================================
name                      meaning and source
========================= =============================================================
c_A_B_f                   capacitance between nets A and B, for every pair with a net
                          that is part of a virtual ground or floats (left2, right2,
                          right14, right56, x1, x2), with A before B in the order vcm
                          vin v1 vout left1 left2 left4 left5 left6 right2 right14
                          right56 x1 x2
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
network reader (model::network_capacitance) then counts each MIM unit of an array on its
array's pair of nets, and each extracted wire on its own pair, with the fixed nets taken as
vcm. It fails on a unit that sits on no array's pair and on a net the model does not know. The
OTA input capacitance and the 5 fF estimated wire of the biquad level are added from x1 and x2
to vcm. The switches' junction and overlap capacitance is not in the extraction and is left
out. A second run measures four copies of the extracted OTA, each with its output servoed to
vcm as in ota_ac and loaded by one phase's capacitance: everything on its output nets of that
phase but its virtual ground, the 25 fF of estimated wire, its feedback capacitance in series
with the rest of its virtual ground, and in p2 the ADC on OTA 2. The OTA's 10 uA bias comes
from a bench current source of {iref}.

model/nominal.params holds the unit counts at 53.045 fF a unit on the pairs of the network's
arrays, with 200 dB of gain, 1 THz and no parasitics. It is written by tools/model_nominal.tcl
(``make model-params``) and serves the logic bench and the tests. Its K2 sits on x2 and vin,
the pair that the network's arrays in tools/sc_network_parts.tcl still name. With vin held
through p2 that gives the same response as K2 on right56 or right2, and ``make model-params``
moves it once the arrays name the switched K2.

K6 and its wiring
-----------------

sc_ratio measures K6 from the AC charge into x2 in held p1 over that in held p2. It counts in K6
every capacitance from vout's side in p1 (vout, left4, left6) to x2's side (x2, right56). rnm
prints the same count from the reader's pairs as k6_held_ratio, 0.747058 at tt against
0.747057 from sc_ratio, while the arrays alone give k6_ratio 0.736466 (rnm and sc_ratio, tt,
extracted sc_network of commit 820bc19).

The 22.6 fF of wiring between the two sides does not act as K6 in the switched circuit:

=================== ========= ============================================================
wire                fF        effect when switched
=================== ========= ============================================================
vout, right56       10.9      right56 is reset while vout holds, so each p1 it meets vout
                              unchanged and adds to cb, not to K6
left6, x2           6.8       stays on x2 when left6 returns to vcm, which lifts the held
                              vout by its share of cb
left4, x2           1.5       as left6, x2
left4, right56      3.4       reset at both ends in p2, so it is K6
=================== ========= ============================================================

The model counts each of them where it sits. Put into K6 instead, as sc_ratio counts them, they
would lower the model's 500 kHz gain by 0.14 dB (table below).

Gap to the transistors
----------------------

The earlier model differed from the transistors by 0.17 dB to 0.19 dB at 2 MHz. It counted the
arrays with the wiring in parallel and the wiring from the virtual grounds to the quiet nets,
and left out everything else. The gap was traced by replaying the model on the transistor
record of the model bench at tt, whose transistors still had the unswitched K2 from vin to x2.
For that, a copy of model/biquad.sv kept the vin path of the earlier K2 in p2 and closed p2 at
the rising edge with OTA 2's lag of its hold phase, as the earlier model did. With the earlier
model's view of the network that copy reads the earlier model's gains to 0.0001 dB. The copy is
not kept in the project.

==================================== ================ ================ ================
gain and gap to the transistors (dB) 500 kHz          2 MHz            3 MHz
==================================== ================ ================ ================
transistors                          -3.113           -25.169          -24.908
earlier model, arrays only           -3.136 (-0.023)  -24.990 (+0.179) -24.797 (+0.112)
every capacitance, as switched       -3.108 (+0.005)  -25.166 (+0.003) -24.894 (+0.015)
the same with the K6 wiring in K6    -3.250 (-0.137)  -25.173 (-0.004) -24.877 (+0.031)
==================================== ================ ================ ================

Counted as switched, the wiring takes the gap to 0.005 dB at 500 kHz, 0.003 dB at 2 MHz and
0.015 dB at 3 MHz, so the rest of the 2 MHz gap is traced. At 500 kHz the earlier model's
0.023 dB came from couplings that nearly cancel there. What each of the largest single
couplings adds to the gains, found by taking it out of the full set, is:

================ ====== ========= ========= =========
pair             fF     500 kHz   2 MHz     3 MHz
================ ====== ========= ========= =========
left1, right56   4.32   -0.007    -0.170    -0.103
left1, x1        2.92   +0.004    +0.105    +0.066
v1, x2           5.21   -0.012    -0.094    -0.056
left1, x2        2.16   -0.007    +0.053    +0.032
left5, x1        8.61   -0.045    -0.046    -0.017
vout, x1         8.58   +0.043    +0.012    +0.001
left6, x1        8.17   +0.042    +0.011    +0.000
vout, right56    10.91  -0.001    -0.027    -0.017
left6, x2        6.77   +0.028    +0.005    -0.001
left5, x2        5.20   -0.030    -0.023    -0.009
================ ====== ========= ========= =========

The couplings from left1 matter most at 2 MHz, where the response is a near cancellation
between K2 and K1 K5: 4.3 fF from left1 to right56 is a second sampled path from vin into
integrator 2, 4 % of K2. The replay used the OTA figures of the rnm bench at tt of commit
820bc19. With the OTA loads of the earlier reader the gaps are 0.005 dB, 0.004 dB and 0.017 dB.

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
the filter bench and its 1 kohm source) on a short record: 500 kHz, 2 MHz and 3 MHz at 50 mV,
9.2 us, read over 32 samples from 5 us, so that the tones sit on bins 2, 8 and 12
(model::tone_bins fails on a tone between bins). The model runs the same record. error_db is
the gap between the two 500 kHz gains and is judged by the specification's model agreement
row. error_2m_db and error_3m_db are the same gaps at 2 MHz and 3 MHz. speedup is the CPU time
of the ngspice run over the model's CPU time on the same record. The model's time is averaged
over 20 runs, because one takes about as long as the timer's 10 ms resolution.

model/biquad_split_tb.sv drives the model with the clock and vin in processes of their own
and writes the table of model/biquad_tb.sv. ``+order=clock_first`` or ``+order=vin_first``
puts one behind the other with #0 where both move at one instant. tests/test_model.tcl runs
it in both orders on the filter bench's record with a finite OTA, and every gain must agree
with the model's own testbench within 0.001 dB.

Results
-------

Every figure comes from ``signoff sim signoff/corbi.toml BENCH --corner tt --samples 0 -j 1``
with the extracted ota and sc_network. The transistors of these runs still have the
unswitched K2 from vin to x2, so the model bench's gaps at 2 MHz and 3 MHz compare two
different circuits and are not final. The model takes K2 on x2 and vin as the switched K2
(Read edge). ss_cold and ff_hot were not run.

================================= ===========
figure                            tt
================================= ===========
unit capacitor (fF)               53.05
OTA input capacitance (fF)        167.9
ca, cb (fF)                       1854, 2130
k6 over cb, arrays                0.7365
K6 as sc_ratio counts it          0.7471
OTA DC gain (dB)                  75.0
OTA 1 f_u, p2 and p1 (MHz)        49.7, 45.4
OTA 2 f_u, p1 and p2 (MHz)        44.9, 48.0
rnm gain_500k_db (model gain)     -2.988
rnm atten_2m_db                   28.52
model, 500 kHz, model (dB)        -2.990
model, 500 kHz, transistors (dB)  -3.113
error_db (model agreement)        0.123
model, 2 MHz, model (dB)          -28.52
model, 2 MHz, transistors (dB)    -25.17
error_2m_db                       3.35
model, 3 MHz, model (dB)          -45.69
model, 3 MHz, transistors (dB)    -24.91
error_3m_db                       20.78
transistor CPU time (s)           250.5
model CPU time (s)                0.073
speedup                           3456
================================= ===========

The rnm figures are from commit 820bc19. The model bench ran once, on the same code before it
was committed, with a model that did not yet have right2. The committed model replays its
model figures to within 1e-9 dB, and the transistor figures do not depend on the model. The
model's 2 MHz and 3 MHz attenuations exceed the bilinear 28.17 dB and 43.98 dB of the unit
counts by 0.35 dB and 1.7 dB. The extracted arrays alone, with an ideal OTA, give 28.26 dB and
44.35 dB, since the 6.2 fF of wiring beside K2's two units counts as part of K2. Near the
notch at 3 MHz single couplings move the attenuation by up to 1.3 dB (left1 to right56, with
an ideal OTA), so the 3 MHz figure waits on the drawn network with the switched K2. The p1 loads are higher than the
earlier reader's (2.38 pF against 2.16 pF on OTA 1, 2.52 pF against 2.19 pF on OTA 2), because
the wiring of left5 and left6 now counts on the outputs.

Records
-------

``make model-records CORNER=tt`` runs the rnm bench at the corner and then the model's long
records with its parameters: the frequency response from 10 kHz to 3.99 MHz in 10 kHz bins
(build/model/response_CORNER.txt, lines of frequency in Hz and gain in dB), the image
response to inputs at 8 MHz - f and 8 MHz + f read at f, and a 4096-sample spectrum. Each
writes doc/tables/model_CORNER.rst, or the failure if a run fails. The tables for tt, ss_cold
and ff_hot in doc/tables are this model's, with the switched K2, from the rnm runs of commit
08ec965. With both input branches sampling vin, an input near 8 MHz reaches the read edge at
the gain of its alias, where the earlier unswitched K2 had given about 0.93 dB of loss.

Planted fault
-------------

tests/faults/k5_count_slip.patch types k5's unit count from n4 instead of n5 in the
coefficient script, so k5 gets 9 units in place of 29. The ratio check ran on n5 before the
slip, so the script still types out the netlist, the layout script draws the same 9 units and
LVS passes. The rnm bench reads the short array from the extraction, and its 500 kHz gain falls
to -14.48 dB (rnm, tt, patched copy of commit 820bc19) against -3.5 dB to -2.5 dB. One unit
more or less in k6 moves the gain by only 0.3 dB to 0.5 dB, which the row cannot tell from the
design. The patch still applies to the tree (``patch -p1 --dry-run``).
