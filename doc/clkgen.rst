Clock generator
===============

Design
------

clkgen turns the 8 MHz clock into the two non-overlapping phases of the biquad. Each phase has
an early version (p1e, p2e) for the NMOS switches on vcm and the virtual grounds, and a late
version with its complement (p1 and p1b, p2 and p2b) for the lvt transmission gates on signal
nodes. p1 is high while clk is high and p2 while clk is low, each delayed behind its clk edge.
The block is 40 transistors and four nfet gate capacitors of the kit, with no standard cell,
and it is hand-written in circuit/clkgen.spice.

An inverter makes clk_bar from clk and a second one makes clk_true. Two cross-coupled NOR
gates form raw1 from clk_bar and raw2 from clk_true, and each gate also takes a hold input
from the other phase, so that a phase cannot start until the other late phase has fallen.
In each phase a minimum inverter inverts raw into early_bar, which feeds the early driver
(p1e or p2e) and a delay inverter whose output, late, carries an nfet gate capacitor. A
minimum inverter sharpens late into late_bar, which feeds the late driver (p1 or p2), and the
complement driver (p1b or p2b) takes its input from the late output. late_bar also feeds a
second delay inverter with a larger gate capacitor, whose output is the hold input of the
other NOR gate.

When clk falls, clk_bar rises through a wide pfet and raw1 falls, so p1e opens 0.36 ns after
clk crosses half its level (tt). late1 then discharges through a minimum nfet, so p1 and p1b
open about 1 ns later. hold2 discharges in turn, and once it passes the NOR threshold raw2
rises and p2e, p2 and p2b close. When clk rises, clk_bar falls through a long-channel nfet,
so p2e leaves its top level 1.2 ns after the read edge (clk at 10 % rising, tt). That keeps
every switch of the filter still until the ADC that follows has sampled vout. p2 and p2b
follow p2e, and p1e, p1 and p1b close after hold1 has discharged.

Each delay stage is asymmetric. The edge that sets a budget runs through a minimum nfet into
a gate capacitor, while the other edge runs through a wider pfet, so that a late phase closes
soon after its early one and the phase width stays above 55 ns.

Ports
-----

====== ========= ===================================================================
port   direction function
====== ========= ===================================================================
clk    input     8 MHz clock from the corbi pin
p1e    output    early phase 1, gates of the K1, K4 and K5, K6 right-plate switches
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

Each budget is set by one minimum nfet (0.42/0.15) discharging a gate capacitor from vdd to
the next stage's threshold near half the supply, so a delay is about C (vdd/2) / I, with I
the nfet's current averaged between full and half drain voltage. The kit's models give 284 uA
at ff, 1.98 V, -40 C and 117 uA at ss, 1.62 V, -40 C (303 uA and 124 uA at full drain
voltage), the 0.42/5.5 nfet of the clock input 19 uA and 8 uA, and a 4 um by 4 um
nfet_01v8 gate 127 fF at vdd with about 1 % change over the corners (one operating point and
one AC point a corner, in a copy of the project).

=============== ===================== ======== ================ =========================
stage           device and load       C (fF)   estimate (ns),   sets
                                               ff / ss, -40 C
=============== ===================== ======== ================ =========================
late1, late2    0.42/0.15 nfet, 4x4   135      0.47 / 0.93      early lead (0.5 ns)
hold2           0.42/0.15 nfet, 5x8.6 350      1.2 / 2.4        non-overlap (1 ns to 4 ns)
hold1           0.42/0.15 nfet, 5x9.8 400      1.4 / 2.8        non-overlap, other edge
clk_bar falling 0.42/5.5 nfet         10       0.5 / 1.0        read delay (0.7 ns)
=============== ===================== ======== ================ =========================

The simulated figures below lie within 0.3 ns of these estimates at ff and up to about 0.5 ns
above them at ss, from the inverters and drivers in each path. The lengths of the two hold
gates were set in simulation so that the two non-overlaps agree within 0.1 ns.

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

The phase edges take 0.2 ns to 1.0 ns from 10 % to 90 % (clkgen bench, every corner). The
complement drivers take their input from the late outputs. Driven from late1 instead, p1b took
0.53 ns and 0.62 ns for its two edges at tt, against 0.27 ns and 0.39 ns now.

Figures
-------

The clkgen bench drives clkgen as corbi does, from the fixture's clk_drive (a 1 ns edge
through a kit buffer), and loads it with the extracted sc_network, whose signal ports are held
at vcm through 1 kohm. sc_network is the whole load of the phases, while the OTAs of the core
would add run time and no load. Edges are read at half the supply, except that the read delay
runs from clk at 10 % rising to p2e at 90 % falling. The non-overlap is the time from a late
phase and its complement falling to the other early phase rising, worst of both transitions.
Every figure below is from ``signoff sim signoff/corbi.toml clkgen --samples 0`` at each
corner, with the rows' temperatures (schematic clkgen, extracted sc_network).

=================== ========= ========= ========= ======= ====== =========
run                 non-      non-      early     read    phase  current
                    overlap   overlap   lead      delay   width  (uA)
                    (ns)      max (ns)  (ns)      (ns)    (ns)
=================== ========= ========= ========= ======= ====== =========
tt, -40 C           1.729     1.839     0.940     1.073   58.7   19.4
tt, 27 C            1.798     1.805     0.963     1.205   58.5   20.0
tt, 125 C           1.783     1.790     0.996     1.320   58.4   21.2
ss, 1.62 V, -40 C   3.005     3.029     1.475     1.475   56.3   17.0
ss, 1.62 V, 27 C    2.886     2.934     1.516     1.707   56.2   17.3
ss, 1.62 V, 125 C   2.696     2.728     1.484     1.744   56.4   18.1
ff, 1.98 V, -40 C   1.214     1.280     0.662     0.791   59.9   22.1
ff, 1.98 V, 27 C    1.310     1.313     0.694     0.897   59.6   23.0
ff, 1.98 V, 125 C   1.342     1.370     0.748     1.019   59.4   26.6
row or budget       1 at      4 at      0.5 at    0.7 at  55 at  60 at
                    least     most      least     least   least  most
=================== ========= ========= ========= ======= ====== =========

The non-overlap rows are met with 0.21 ns to spare at ff and -40 C and 0.97 ns at ss_cold.
The current is the average of two whole clock periods from clkgen's own supply. The phase
width and the current are budgets of the plan, printed by the bench but not rows.

Edges at tt (27 C), in ns after clk crosses half its level:

============ ====== ====== ====== ====== ====== ======
clk edge     p1e    p1     p1b    p2e    p2     p2b
============ ====== ====== ====== ====== ====== ======
falling      0.36   1.36   1.62   3.42   3.94   4.38
rising       4.49   5.01   5.22   1.28   2.24   2.68
============ ====== ====== ====== ====== ====== ======

The core bench of biquad.toml drives the extracted core from sources at these times.

The bench ADC
-------------

The ADC of the bench fixture (adc_load) is outside the IP and takes its timing from pulse
sources locked to the fixture's clock. Its sampling edge starts 0.85 ns into the period, while
clk crosses 10 % at the corbi pin 0.52 ns to 0.76 ns into the period over the rows' corners
and temperatures, so the sample always follows the read edge. A DC sweep of the sampling
switch with vout at 0.3 V, 0.6 V and 0.9 V, at -40 C and 125 C of each corner, puts the switch
below 1 % of its on-conductance at most 61 % of the way through its 0.5 ns edge (ff, 125 C,
0.3 V), 1.15 ns into the period. That is at most 0.60 ns after the read edge (ff), which the
0.7 ns read-delay row covers, and p2e leaves its top at least 0.79 ns after the read edge.

Tracking starts 68 ns into the period, 5.5 ns after clk's source starts to fall. p1 and p1b
reach 10 % and 90 % of the supply 3.72 ns after the source starts to fall at ss, 1.62 V,
-40 C (the latest) and 2.70 ns after it at tt, so tracking starts at least 1.78 ns after
the late phase has opened. The reset closes at 2 ns, after the sample, and opens at 64 ns,
before tracking starts.

Whole filter
------------

The whole filter with this clkgen and the ADC on sources, extracted ota and sc_network, one
run each with ``--samples 0``, beside the typical values of the kit-cell clkgen from the
release .ci/run of commit 2a35ff9 (the datasheet's table of characteristics):

====================== ========== ========= ========= ============ ==================
figure                 tt         ss_cold   ff_hot    kit cells,   limit
                                                      tt
====================== ========== ========= ========= ============ ==================
gain at 50 kHz         -0.007 dB  not run   not run   -0.007 dB    -0.5 dB to 0.5 dB
gain at 500 kHz        -3.103 dB  not run   not run   -3.100 dB    -3.5 dB to -2.5 dB
attenuation at 2 MHz   25.13 dB   not run   not run   25.17 dB     at least 22 dB
drift in the last 5 ns 0.210 mV   not run   not run   0.224 mV     at most 0.6 mV
vdd minus iref         0.893 V    not run   not run   0.893 V      at least 0.3 V
THD                    -75.5 dBc  -71.4 dBc -69.9 dBc -80.0 dBc    at most -55 dBc
====================== ========== ========= ========= ============ ==================

The release run read -70.6 dBc of THD at worst (ss_cold). At the default tolerance the THD
of these runs moves by up to 3 dB with timing details that change no charge. Moving the ADC's
sampling edge from 0.8 ns to 0.85 ns changed -78.8 dBc into -75.5 dBc at tt, and delaying
p1e by 0.4 ns changed -69.9 dBc into -73.2 dBc at ff_hot, although vout and x2 had settled
to within 10 uV before p1e opened in both (one edge saved from each). With reltol at 1e-4 (a copy of the thd deck) the
last two read -71.7 dBc and -71.6 dBc at ff_hot, each with HD2 at -72.4 dBc and HD3 at
-80.5 dBc, so the spread belongs to the simulator and not to the circuit.

The core bench (biquad.toml, tt, extracted core) reads -3.108 dB at 500 kHz, an early lead of
1.06 ns and 1.94 ns from p1 to p2e with its sources at the times above. powerup at tt, which
holds clkgen on the ramped supply beside testctl's gates, reads 0.616 V as before, and the
model bench at tt reads 0.025 dB between the model and the transistors at 500 kHz.

Simulation cost
---------------

The transistor clkgen has 44 devices, 40 transistors and four gate capacitors, where the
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
as committed                                     5,409    1,394    25,575     13.9
================================================ ======== ======== ========== ========

All four ran on the same day on the same machine. The first took 75 s where the design note
CPU time records 121 s for the same circuit and the same 7,767 points, so the machine was
about 1.6 times faster that day. The committed version removed one gate capacitor from the clock
input for a longer input nfet. The 25 us filter run at tt took 99 s of user CPU and thd at tt
103 s (``/usr/bin/time`` around ``signoff sim -j 1``), thd at ss_cold 107 s and at ff_hot
114 s, the core bench at tt 87 s and the model bench's 9.2 us transistor run 50 s.

Not run
-------

The filter bench at ss_cold and ff_hot, startup, supply, chip and the mismatch samples were
not run with this clkgen, nor were the crossings. clkgen has no layout.
