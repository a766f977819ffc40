Real-number model
=================

biquad_model (model/biquad.sv) is a SystemVerilog model of the biquad core for the chip's
simulations and for records too long for the transistors. Once a clock period it solves the
charge balance of the switched-capacitor network over the capacitance between every pair of
its nets, taken from the extracted core, with each OTA's DC gain and its incomplete settling in
each phase's load over the time in which every switch of that phase is closed. It runs in
Icarus Verilog 13 (``iverilog -g2012`` with logic/timescale.sv).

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

vcm stands for every fixed net (vss, vdd, vcm, the OTAs' bias nets and the clock lines). Each floating net also gets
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
is the OTA's unity-gain frequency in that phase's load and T is the phase's window, the time
in which every switch of the phase is closed (phase1_s for p1, phase2_s for p2). The feedback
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
difference, like K2, and so does vin's pull through the wiring on the floating plates of K2.
The extracted core has 0.45 fF, 0.13 fF and 0.34 fF from vin to x1, x2 and right14, and 2.5 fF
from vin to left2. A copy of the model that closes p2 at the rising edge, with vin taken there,
reads with the parameters of the model bench at tt the same gain at 500 kHz, 0.013 dB more at
2 MHz and 0.18 dB more at 3 MHz (-46.566 dB against -46.743 dB). With the three couplings to
the virtual grounds set to zero in both, the copy still reads 0.11 dB more at 3 MHz, which is
the part through K2's floating plates. The copy is not kept, because it needs vin to move ahead
of clk at a shared instant, the event order that the close at the falling edge avoids (design
note Model read value and event order).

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
phase1_s                  window of p1, in which p1, p1b and p1e are all closed (OTA 2
                          integrates, OTA 1 holds)
phase2_s                  window of p2, in which p2e is closed (OTA 1 integrates, OTA 2
                          holds)
========================= =============================================================

The rnm bench (tools/rnm.tcl) makes them at its corner from runs on the netlists that signoff
supplies. It first runs the clkgen bench (benches/clkgen.sp) at the corner's own temperature,
with clkgen driving the extracted sc_network, and takes window1_ns and window2_ns as phase1_s
and phase2_s. The run fails if either is missing, printed twice, not a number, or outside 1 ns
to 62.5 ns. A second ngspice run measures one MIM unit, the ADC's 22 um x 22 um sampling
capacitor, and the extracted OTA's input capacitance with its output servoed to vcm.

The core reader (model::core_capacitance) takes the capacitance between the model's nets from
the extracted core, biquad_core, whose extraction holds sc_network, both OTAs and the wiring
between them. The network's inner nets appear there as xnetwork_left1 and so on, and are read
as the model's nets. Every net inside an OTA (xota1_*, xota2_*) and every fixed net (vss, vdd,
vcm, ib1, ib2 and the clock lines) is taken as vcm. Each MIM unit of an array counts on its
array's pair of nets and each extracted wire on its own pair. The OTAs' MIM units (Cc) are left
out, and the wiring of the netlist's extracted ota subcircuit is taken out once for each
instance, with its pins mapped to the instance's nets, because the OTA block runs below use the
extracted ota and already hold that wiring. The reader fails on a MIM device that is not a
5 um x 5 um unit, a unit between nets that are no array, an array without a unit, a net the
model does not know, a capacitor line that is not a name, two nets and a number, a netlist
without biquad_core or ota, and OTA wiring that exceeds the core's on any pair. The OTA input
capacitance is added from x1 and x2 to vcm. The switches' junction and overlap capacitance is
not in the extraction and is left out.

Only the wires outside the core stay as estimates: cw_v1 and cw_vout of the corbi level,
15 fF each, in the OTA loads. At tt the core gives 14.4 fF and 21.4 fF of wiring from x1 and x2
to quiet nets between the blocks, where 5 fF had been estimated, and 4.5 fF and 13.2 fF on v1
and vout, where the biquad level had estimated 10 fF each. The core's wiring and the windows
together move the rnm figures at tt by 0.0001 dB at 500 kHz and 0.004 dB at 2 MHz (rnm, tt,
commits 737de1d and 7b8f670).

A third run measures four copies of the extracted OTA, each with its output servoed to vcm as
in ota_ac and loaded by one phase's capacitance: everything on its output nets of that phase
but its virtual ground, the 15 fF of estimated wire, its feedback capacitance in series with the
rest of its virtual ground, and in p2 the ADC on OTA 2. The OTA's 10 uA bias comes from a bench
current source of {iref}.

model/nominal.params holds the unit counts at 53.045 fF a unit on the pairs of the network's
arrays, with 200 dB of gain, 1 THz, no parasitics and both windows at 55 ns, the plan's least
phase width. It is written by tools/model_nominal.tcl (``make model-params``) and serves the
logic bench and the tests, which take no corner, so the plan's floor stands in for the clkgen
bench there. Its K2 sits on left2 and right2, as in the network's arrays.

K6 and its wiring
-----------------

sc_ratio measures K6 from the AC charge into x2 in held p1 over that in held p2. It counts in K6
every capacitance from vout's side in p1 (vout, left4, left6) to x2's side (x2, right56). rnm
prints the same count from the reader's pairs as k6_held_ratio. On sc_network alone it read
0.747058 at tt against 0.747057 from sc_ratio (rnm and sc_ratio, tt, commit 820bc19). From the
extracted core it reads 0.747295, the rest being wiring between the blocks, while the arrays
alone give k6_ratio 0.736539 (rnm, tt, commit 7b8f670).

The 22.6 fF of wiring between the two sides in sc_network (commit 820bc19) does not act as K6 in
the switched circuit:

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

Gap to the transistors with the unswitched K2
---------------------------------------------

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

Gap at 3 MHz
------------

At 3 MHz the response is a near cancellation between K2 and K1 K5, and vout is 47 dB below vin,
so an effect of 0.1 % of K2's path moves the figure by tenths of a decibel. The gap at tt
(0.45 dB, model bench) was traced with short runs that change one thing. Each transistor run
edits a copy of the model bench's transistor deck at tt (commit 7b8f670) and runs it under
signoff's ngspice start-up file. A run with the three tones at zero gives the record's own
start-up residue, which is taken out of the matching run as a complex bin. Each model run
replays the model bench's record with the run's parameters, changed as stated. None of the
copies is kept.

==================================================== ============ ==========
transistor run, model at -46.743 dB                  3 MHz (dB)   moves (dB)
==================================================== ============ ==========
as in the model bench                                -47.195
start-up residue taken out                           -47.115      +0.080
3 MHz tone alone                                     -47.109      +0.006
1 ohm source in place of 1 kohm                      -47.133      -0.018
ADC removed                                          -47.076      +0.039
OTA 2 a single pole of 74.97 dB and 44.95 MHz        -47.312      -0.145
the same at 89.9 MHz                                 -47.913      -0.601
about one more Ron in every switch                   -47.378      -0.263
the same in the K5, K6 and right56 switches only     -47.335      -0.220
the same in K2's three switches only                 -47.120      -0.005
every switch four times as wide, residue left in     -49.111      -1.916
==================================================== ============ ==========

========================================================= ============ ==========
model run, transistors at -47.195 dB                      3 MHz (dB)   moves (dB)
========================================================= ============ ==========
as in the model bench                                     -46.743
vin kept in p2 (the copy of section Read edge)            -46.566      +0.176
switches' junction and overlap capacitance added          -46.716      +0.027
OTA 2's f_u without limit                                 -47.476      -0.733
OTA 2's f_u doubled                                       -47.167      -0.424
OTA 2's lag at 7.47 ns, the transistors' in held p1       -46.452      +0.291
========================================================= ============ ==========

The single-pole OTA 2 is a transconductor into a resistor and capacitor with a buffered,
clamped output and the OTA's device input capacitance, and its row moves against a control run
with the same bench-only inductors that give both integrators an operating point (-47.167 dB).
Its 89.9 MHz row moves against the 44.95 MHz one. One more Ron is 200 ohm for each 4 um nfet
finger and 1.5 kohm for each pfet finger, in series. The capacitance added to the model is
what an AC run of the extracted switches alone, all open, finds from each net to the fixed
nets: 4.3 fF on left2, 3.0 fF on right2, 6.0 fF on right14, 9.0 fF on right56, 3.0 fF on x1
and 9.0 fF on x2. The lag of 7.47 ns is the group delay from vin to vout of the extracted
circuit with the clock held in p1, against the model's 5.75 ns (1/(2 pi f_u beta)), and 8.42 ns
from the source through its 1 kohm.

Of the 0.45 dB, 0.08 dB is the short record's start-up residue, which the model does not have.
The switches' on-resistance, which the model's instant charge balance leaves out, lowers the
transistors' gain. Its share sits almost all in OTA 2's loop in p1, where right56 meets x2
through a switch and K5 and K6 meet v1 and vout through theirs, and one more Ron there lowers
the gain by 0.22 dB. Taken as linear, removing it would bring the transistors 0.22 dB nearer
the model, which leaves 0.15 dB. Two further effects that the model leaves out work the other
way: OTA 2's own response puts the transistors 0.15 dB above a single pole of the model's gain
and f_u, and vin acting in p2 would lift the model by 0.18 dB. What remains untraced at tt is
therefore between 0.15 dB and about 0.5 dB, depending on how far these single moves add. The
source's 1 kohm, the ADC, the other two tones and the switches' device capacitance each move
the figure by 0.04 dB or less, and the wider switches are no clean test, since clkgen then
drives four times the gate load. The growth of the gap from ss_cold (0.25 dB) to ff_hot
(0.91 dB) as OTA 2 gets slower is not traced. The transistors' 3 MHz figure is 1.4 times as
sensitive to OTA 2's speed as the model's, even with a single-pole OTA, which points at the
same loop of OTA 2 with its switches. Runs of the same decks without signoff's start-up file
(without ngbehavior=hsa) read up to 0.4 dB apart at 3 MHz, so none of them is used.

Benches
-------

Both benches are command benches of signoff/corbi.toml and run once a corner.

rnm makes the parameters, compiles the model into its own run folder and drives it with the
filter bench's record (50 kHz, 500 kHz and 2 MHz at 50 mV, 160 read samples from 5 us). Its
figures are read from the same read edges as the filter bench's, with the procs of
tools/bench_figures.tcl and tools/waveform.tcl. gain_500k_db is judged by the
specification's model gain row. Its cells are ota, sc_network, biquad_core, clkgen and the
kit's buffer of the clock fixture. signoff's table calls its row "met on the schematic",
because clkgen runs from its SPICE netlist. A run takes about 12 s of CPU time, 8 s of it in
the clkgen bench.

model makes the same parameters and model, then simulates the whole filter on transistors
(corbi with tie cells in place of testctl, the extracted core, the fixture of the filter bench
and its 1 kohm source) on a short record: 500 kHz, 2 MHz and 3 MHz at 50 mV, 9.2 us, read over
32 samples from 5 us, so that the tones sit on bins 2, 8 and 12 (model::tone_bins fails on a
tone between bins). The model runs the same record. error_db is the gap between the two 500 kHz
gains and is judged by the specification's model agreement row. error_2m_db and error_3m_db
are the same gaps at 2 MHz and 3 MHz. A run takes about 53 s of CPU time, 40 s of it in the
transistor record.

speedup is transistor_cpu_s over model_short_cpu_s. Both cover the same 9.2 us record from
time zero and each includes its program's start: ngspice reading the netlist and finding the
operating point, and vvp loading the model and reading its parameters. The model's time is
averaged over 20 runs, because one takes about as long as the timer's 10 ms resolution. CPU
times on a shared machine vary with its load, so the ratio is that of one run.

model/biquad_split_tb.sv drives the model with the clock and vin in processes of their own
and writes the table of model/biquad_tb.sv. ``+order=clock_first`` or ``+order=vin_first``
puts one behind the other with #0 where both move at one instant. tests/test_model.tcl runs
it in both orders on the filter bench's record with a finite OTA, and every gain must agree
with the model's own testbench within 0.001 dB.

Results
-------

Every figure comes from the rnm and model benches in the .ci/run of commit f213962, with the
extracted core and ota and the schematic clkgen. The rnm figures of each corner are the same in
both benches' runs.

================================= ============ ============ ============
figure                            tt           ss_cold      ff_hot
================================= ============ ============ ============
window of p1, phase1_s (ns)       59.65        58.10        60.47
window of p2, phase2_s (ns)       59.44        57.68        59.72
unit capacitor (fF)               53.05        61.35        45.48
OTA input capacitance (fF)        164.6        147.0        186.0
ca, cb (fF)                       1855, 2129   2129, 2445   1605, 1842
k6 over cb, arrays                0.7365       0.7366       0.7365
K6 as sc_ratio counts it          0.7473       0.7459       0.7489
OTA DC gain (dB)                  75.0         76.4         66.9
OTA 1 f_u, p2 and p1 (MHz)        50.0, 45.6   72.3, 59.1   41.3, 38.3
OTA 2 f_u, p1 and p2 (MHz)        44.9, 48.4   57.7, 67.1   37.8, 40.1
rnm gain_500k_db (model gain)     -3.061       -3.050       -3.080
rnm atten_2m_db                   28.73        28.67        28.82
500 kHz, model (dB)               -3.064       -3.053       -3.088
500 kHz, transistors (dB)         -3.061       -3.055       -3.086
error_db (model agreement)        0.003        0.002        0.002
2 MHz, model (dB)                 -28.73       -28.67       -28.83
2 MHz, transistors (dB)           -28.79       -28.72       -28.91
error_2m_db                       0.062        0.050        0.078
3 MHz, model (dB)                 -46.74       -46.45       -47.19
3 MHz, transistors (dB)           -47.18       -46.67       -48.04
error_3m_db                       0.43         0.22         0.84
transistor CPU time (s)           38.6         36.0         37.3
model CPU time (s)                0.082        0.082        0.080
speedup                           474          440          466
================================= ============ ============ ============

The runs of commit 7b8f670, with the clock generator before its pulse-safe redesign, gave
windows of 57.69 ns and 59.46 ns at tt and 54.82 ns and 57.79 ns at ss_cold, and gaps of
0.015 dB, 0.008 dB and 0.003 dB at 500 kHz and 0.45 dB, 0.25 dB and 0.91 dB at 3 MHz. The
redesign moved the transistors' 500 kHz gain at tt from -3.079 dB to -3.061 dB, while the
model, which takes only the windows from the clock generator, moved by under 0.001 dB. The
model reads more gain than the transistors at 2 MHz and 3 MHz at every corner. The gap at
3 MHz, where vout is 47 dB below vin, grows as OTA 2 gets slower, from ss_cold to ff_hot; the
trace below was made on the runs of commit 7b8f670.

Records
-------

``make model-records CORNER=tt`` runs the rnm bench at the corner and then the model's long
records with its parameters: the frequency response from 10 kHz to 3.99 MHz in 10 kHz bins
(build/model/response_CORNER.txt, lines of frequency in Hz and gain in dB), the image
response to inputs at 8 MHz - f and 8 MHz + f read at f, and a 4096-sample spectrum. Each
writes doc/tables/model_CORNER.rst, or the failure if a run fails. The tables for tt, ss_cold
and ff_hot in doc/tables are from the rnm runs of commit 9f59038, with the phase windows and the
core's wiring. With both input branches sampling vin, an input near 8 MHz reaches the read edge at
the gain of its alias, where the earlier unswitched K2 had given about 0.93 dB of loss.

Planted fault
-------------

tests/faults/k5_count_slip.patch types k5's unit count from n4 instead of n5 in the
coefficient script, so k5 gets 9 units in place of 29. The ratio check ran on n5 before the
slip, so the script still types out the netlist, the layout script draws the same 9 units and
LVS passes. The fault's build redraws sc_network and the core, the rnm bench reads the short
array from the core's extraction, and its 500 kHz gain falls to -14.57 dB (rnm, tt, patched
copy of commit 9f59038) against -3.5 dB to -2.5 dB. One unit
more or less in k6 moves the gain by only 0.3 dB to 0.5 dB, which the row cannot tell from the
design. The patch still applies to the tree (``patch -p1 --dry-run``).
