Clock generator
===============

Design
------

clkgen turns the 8 MHz clock into the two non-overlapping phases of the biquad. Each phase has
an early version (p1e, p2e) for the NMOS switches on vcm and the virtual grounds, and a late
version with its complement (p1 and p1b, p2 and p2b) for the lvt transmission gates on signal
nodes. p1 is high while clk is high and p2 while clk is low, each delayed behind its clk edge.
The block is 40 transistors and five nfet gate capacitors of the kit, with no standard cell,
and it is hand-written in circuit/clkgen.spice.

An inverter loaded by an nfet gate makes clk_bar from clk, and a second inverter makes
clk_true. Two cross-coupled NOR gates form raw1 from clk_bar and raw2 from clk_true, and each
gate also takes a hold input from the other phase, so that a phase cannot start until the other
late phase has fallen. In each phase a minimum inverter inverts raw into early_bar, which feeds
the early driver (p1e or p2e) and a delay inverter whose output, late, carries an nfet gate
capacitor. A minimum inverter sharpens late into late_bar, which feeds the late driver (p1 or
p2), and the complement driver (p1b or p2b) takes its input from the late output. late_bar also
feeds a second delay inverter with a larger gate capacitor, whose output is the hold input of
the other NOR gate.

When clk falls, clk_bar rises after the delay of its gate load and raw1 falls, so p1e opens
2.0 ns after clk crosses half its level (tt). late1 then discharges through a minimum nfet, so p1
and p1b open about 1 ns later. hold2 discharges in turn, and once it passes the NOR threshold
raw2 rises and p2e, p2 and p2b close. When clk rises, clk_bar falls after the same delay, so
p2e leaves its top level 2.6 ns after the read edge (clk at 10 % rising, tt). That keeps every
switch of the filter still until the ADC that follows has sampled vout and its sampling kick
has died away. p2 and p2b follow p2e, and p1e, p1 and p1b close after hold1 has discharged.

The clock input delays both edges alike, so it moves each phase as a whole and leaves the phase
widths alone. The other delay stages are asymmetric. The edge that sets a budget runs through a
minimum nfet into a gate capacitor, while the other edge runs through a wider pfet, so that a
late phase closes soon after its early one and the phase width stays above 55 ns.

Ports
-----

====== ========= ===================================================================
port   direction function
====== ========= ===================================================================
clk    input     8 MHz clock from the corbi pin
p1e    output    early phase 1, gates of the right-plate switches of K1, K4 and K5, K6
p1     output    late phase 1, nfet gates of the K1, K4, K5 and K6 transmission gates
p1b    output    complement of p1, pfet gates of the same transmission gates
p2e    output    early phase 2, gates of the vcm and x1 switches of phase 2
p2     output    late phase 2, no switch load in sc_network
p2b    output    complement of p2, no switch load in sc_network
vdd    supply    1.62 V to 1.98 V
vss    supply    ground
====== ========= ===================================================================

Sizing by hand
--------------

Each budget is set by one minimum nfet (0.42/0.15) discharging a gate capacitor from vdd to the
next stage's threshold near half the supply, so a delay is about C (vdd/2) / I, with I the
nfet's current averaged between full and half drain voltage. The kit's models give 284 uA at
ff, 1.98 V, -40 C and 117 uA at ss, 1.62 V, -40 C (303 uA and 124 uA at full drain voltage),
and a 4 um by 4 um nfet_01v8 gate 127 fF at vdd with about 1 % change over the corners (one
operating point and one AC point a corner, in a copy of the project).

=============== ===================== ======== ================ =========================
stage           device and load       C (fF)   estimate (ns),   sets
                                               ff / ss, -40 C
=============== ===================== ======== ================ =========================
late1, late2    0.42/0.15 nfet, 4x4   135      0.47 / 0.93      early lead (0.5 ns)
hold2           0.42/0.15 nfet, 5x8.6 350      1.2 / 2.4        non-overlap (1 ns to 4 ns)
hold1           0.42/0.15 nfet, 5x9.8 400      1.4 / 2.8        non-overlap, other edge
clk_bar         0.42/0.15 nfet and    445      1.6 / 3.1        read delay
                1/0.15 pfet, 5x11
=============== ===================== ======== ================ =========================

The simulated figures below lie within 0.3 ns of these estimates at ff, and up to 0.6 ns above
them at ss for the early lead and the non-overlap and 1.1 ns for the read delay, from the inverters
and drivers in each path. The lengths of the two hold gates were set in simulation so that the
two non-overlaps agree within 0.1 ns. The read delay was set by the THD at ff_hot (see Read
delay and THD below), far above the 0.7 ns that the ADC's sample needs.

The drivers are sized for their loads, which are the switch gates of sc_network and the
estimated wire loads in the subcircuit:

====== ======================================= ========== ==================
output load                                    about (fF) nfet / pfet W (um)
====== ======================================= ========== ==================
p1e    12 um of nfet_01v8 gates, 30 fF wire    55         1 / 2
p1     56 um of nfet_01v8_lvt gates, p1b
       driver, 40 fF wire                      160        2 / 4
p1b    64 um of pfet_01v8_lvt gates at L 0.35,
       40 fF wire                              265        2.6 / 4
p2e    20 um of nfet_01v8 gates, 30 fF wire    70         1 / 2
p2     40 fF wire, p2b driver                  45         0.65 / 1.3
p2b    40 fF wire                              40         0.65 / 1.3
====== ======================================= ========== ==================

The phase edges take 0.2 ns to 1.0 ns from 10 % to 90 %, with one rise and one fall in each
period (waveforms of the clkgen bench at each corner at -40 C and 125 C, in a copy of the
deck). The complement drivers take their input from the late outputs. Driven from late1
instead, p1b took 0.53 ns and 0.62 ns for its two edges at tt, against 0.28 ns and 0.40 ns now.

Figures
-------

The clkgen bench drives clkgen as corbi does, from the fixture's clk_drive (a 1 ns edge through
a kit buffer), and loads it with the extracted sc_network, whose signal ports are held at vcm
through 1 kohm. sc_network is the whole load of the phases, while the OTAs of the core would
add run time and no load. Edges are read at half the supply, except that the read delay runs
from clk at 10 % rising to p2e at 90 % falling. The non-overlap is the time from a late phase
and its complement falling to the other early phase rising, worst of both transitions. Every
figure below is from ``signoff sim signoff/corbi.toml clkgen --samples 0`` at each corner, with
the rows' temperatures (schematic clkgen, extracted sc_network).

=================== ========= ========= ========= ======= ====== =========
run                 non-      non-      early     read    phase  current
                    overlap   overlap   lead      delay   width  (uA)
                    (ns)      max (ns)  (ns)      (ns)    (ns)
=================== ========= ========= ========= ======= ====== =========
tt, -40 C           1.803     1.847     0.928     2.410   58.8   24.4
tt, 27 C            1.789     1.815     0.966     2.611   58.8   25.1
tt, 125 C           1.779     1.790     0.999     2.665   58.7   26.9
ss, 1.62 V, -40 C   3.023     3.057     1.459     4.184   56.4   21.2
ss, 1.62 V, 27 C    2.857     2.918     1.516     4.043   56.3   21.6
ss, 1.62 V, 125 C   2.738     2.751     1.494     3.813   56.6   22.7
ff, 1.98 V, -40 C   1.207     1.283     0.670     1.847   60.1   28.1
ff, 1.98 V, 27 C    1.298     1.309     0.708     1.870   59.9   29.4
ff, 1.98 V, 125 C   1.339     1.364     0.751     2.089   59.7   33.6
row or budget       1 at      4 at      0.5 at    0.7 at  55 at  60 at
                    least     most      least     least   least  most
=================== ========= ========= ========= ======= ====== =========

The non-overlap rows are met with 0.21 ns to spare at ff and -40 C and 0.94 ns at ss_cold. The
current is the average of two whole clock periods from clkgen's own supply. The phase width and
the current are budgets of the plan, printed by the bench but not rows.

Edges at tt (27 C), in ns after clk crosses half its level:

============ ====== ====== ====== ====== ====== ======
clk edge     p1e    p1     p1b    p2e    p2     p2b
============ ====== ====== ====== ====== ====== ======
falling      2.02   3.03   3.29   5.10   5.63   6.08
rising       5.92   6.44   6.65   2.72   3.69   4.13
============ ====== ====== ====== ====== ====== ======

The core bench of biquad.toml drives the extracted core from sources at these times.

The bench ADC
-------------

The ADC of the bench fixture (adc_load) is outside the IP and takes its timing from pulse
sources locked to the fixture's clock. Its sampling edge starts 0.85 ns into the period, while
clk crosses 10 % at the corbi pin 0.52 ns to 0.75 ns into the period over the rows' corners and
temperatures, so the sample always follows the read edge. A DC sweep of the sampling switch
with vout at 0.3 V, 0.6 V and 0.9 V, at -40 C and 125 C of each corner, puts the switch below 1
% of its on-conductance at most 61 % of the way through its 0.5 ns edge (ff, 125 C, 0.3 V),
1.15 ns into the period. That is at most 0.61 ns after the read edge (ff), which sets the 0.7
ns of the read-delay row.

Tracking starts 71 ns into the period, 8.5 ns after clk's source starts to fall. p1 and p1b
reach 10 % and 90 % of the supply 6.50 ns after the source starts to fall at ss, 1.62 V,
-40 C (the latest) and 4.35 ns after it at tt, so tracking starts at least 2.0 ns after the
late phase has opened. The reset closes at 2 ns, after the sample, and opens at 64 ns,
before tracking starts.

Read delay and THD
------------------

THD at ff_hot depends on how long p2e waits after the ADC's sample. The ADC's switch kicks vout
as it opens (2.05 mV at 0.30 V with the earlier drive of its gates, design note THD and the
ADC's sampling kick), and with p2e opening soon after, the kick left HD2 in vout. The path of
the kick into the charge that p2e ends was not traced. THD at the default tolerance spreads by
up to 3 dB with timing details that move no charge (moving the ADC's sampling edge from 0.8 ns
to 0.85 ns changed -78.8 dBc into -75.5 dBc at tt), so these runs use reltol 1e-4 in copies of
the thd deck:

========================================= ======= ========= ========= ========= =========
circuit                                   corner  read      THD       HD2       HD3
                                                  delay     (dBc)     (dBc)     (dBc)
                                                  (ns)
========================================= ======= ========= ========= ========= =========
kit-cell clkgen, ADC on kit delay cells   ff_hot  -         -72.9     -73.9     -80.6
kit-cell clkgen, ADC on sources           ff_hot  -         -77.1     -81.5     -80.1
long-channel input nfet, no input gate    ff_hot  1.02      -71.7     -72.5     -80.5
input gate 5x7                            ff_hot  1.33      -72.9     -74.0     -80.5
input gate 5x11 (committed)               ff_hot  2.09      -75.5     -77.8     -80.5
kit-cell clkgen, ADC on kit delay cells   tt      -         -79.9     -80.6     -90.2
input gate 5x11 (committed)               tt      2.61      -82.5     -84.9     -87.8
========================================= ======= ========= ========= ========= =========

The read delays are those of the clkgen bench at the corner's own temperature.

The kit-cell clkgen opens p2e about 0.6 ns after clk starts to rise at ff_hot, so the ADC on
sources samples as p2e opens there, which the timing rule forbids, and its low HD2 is not a
design. The transistor clkgen with a long-channel input nfet and no input gate, committed
first, read 1.2 dB worse than the circuit before the change at ff_hot. With p1e opened 0.4 ns
later it read the same (-71.6 dBc), so the settling of OTA2 in p1 was not the cause. The
committed input gate delays both clk edges by about 1 ns more at ff, which buys 4 dB at ff_hot.

Whole filter
------------

The whole filter with this clkgen and the ADC on sources, extracted ota and sc_network, one run
each with ``--samples 0``, beside the typical values of the kit-cell clkgen from the release
.ci/run of commit 2a35ff9 (the datasheet's table of characteristics):

====================== ========== ========== ========== ============ ==================
figure                 tt         ss_cold    ff_hot     kit cells,   limit
                                                        tt
====================== ========== ========== ========== ============ ==================
gain at 50 kHz         -0.002 dB  -0.005 dB  -0.007 dB  -0.007 dB    -0.5 dB to 0.5 dB
gain at 500 kHz        -3.106 dB  -3.100 dB  -3.111 dB  -3.100 dB    -3.5 dB to -2.5 dB
attenuation at 2 MHz   25.31 dB   25.26 dB   25.38 dB   25.17 dB     at least 22 dB
drift in the last 5 ns 0.208 mV   0.208 mV   0.210 mV   0.224 mV     at most 0.6 mV
vdd minus iref         0.893 V    0.660 V    1.130 V    0.893 V      at least 0.3 V
THD                    -74.9 dBc  -71.3 dBc  -73.0 dBc  -80.0 dBc    at most -55 dBc
====================== ========== ========== ========== ============ ==================

The release run read -70.6 dBc of THD at worst (ss_cold). The THD row of these runs is at the
default tolerance, with the spread described above.

The core bench (biquad.toml, tt, extracted core) reads -3.122 dB at 500 kHz and +0.016 dB at
50 kHz, with an early lead of 1.08 ns and 1.97 ns from p1 to p2e from its sources at the times
above. With sources at the timing of the clkgen committed first it read -3.108 dB and
-0.005 dB. powerup at tt, which holds clkgen on the ramped supply beside testctl's gates, reads
0.617 V against 0.616 V before, and the model bench at tt reads 0.022 dB between the model and
the transistors at 500 kHz.

Simulation cost
---------------

The transistor clkgen has 45 devices, 40 transistors and five gate capacitors, where the
kit-cell clkgen had 25 cells. A 3 us filter run at tt (a copy of the filter bench with tran to
3 us and ngspice's rusage, extracted core, one thread) gives:

================================================ ======== ======== ========== ========
circuit                                          accepted rejected iterations analysis
                                                 points   points              time (s)
================================================ ======== ======== ========== ========
kit-cell clkgen, ADC on twelve kit delay cells   7,767    2,912    50,807     75.0
first timed transistor clkgen, ADC on sources    5,175    1,240    23,706     17.5
complements from the late outputs, hold gates
raised                                           5,222    1,258    23,970     13.0
long-channel input nfet, no input gate           5,409    1,394    25,575     13.9
committed (5x11 input gate)                      5,805    1,709    28,130     11.8
================================================ ======== ======== ========== ========

All five ran on the same day on the same machine, beside other jobs, so each time carries the
machine's load of the moment. The first took 75 s where the design note CPU time records 121 s for the
same circuit and the same 7,767 points, so the machine was about 1.6 times faster that day. The
25 us filter run at tt took 123 s of user CPU and thd at tt 126 s (``/usr/bin/time`` around
``signoff sim -j 1``), the filter at ss_cold 98 s and at ff_hot 103 s, thd at ss_cold 104 s and
at ff_hot 107 s, the core bench at tt 81 s, and the model bench's 9.2 us transistor run 38 s by
its own count.

Not run
-------

startup, supply, chip and the filter's mismatch samples were not run with this clkgen, nor were
the crossings. clkgen has no layout.