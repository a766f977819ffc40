Clock generator
===============

Design
------

clkgen turns the 8 MHz clock into the two non-overlapping phases of the biquad. Phase 1 runs
while clk is high and has an early output (p1e) for the NMOS switches on vcm and the virtual
grounds, and a late output with its complement (p1 and p1b) for the lvt transmission gates on
signal nodes. Phase 2 runs while clk is low. Every switch of phase 2 is an NMOS switch on vcm or
x1, so it has only the early output p2e. No switch closes on p2 or p2b, which are held at vss and
vdd. The block is 39 transistors and five nfet gate capacitors of the kit, with no standard cell,
and it is hand-written in circuit/clkgen.spice.

Two inverters take clk in parallel, each loaded by a 5 um x 13 um nfet gate. stop1 feeds phase
1's NOR gate, and stop2, the inverse of stop2_bar, feeds phase 2's. Two cross-coupled NOR gates
form raw1 from stop1 and hold1, and raw2 from stop2 and hold2, so a phase starts only once its
stop input is low and the other phase's hold has fallen. stop2_bar is charged through a minimum
pfet and stop2 is driven by a 2 um pfet, so stop2 rises as soon as stop2_bar starts to fall and
falls only once stop2_bar is nearly up. NOR1's series pfets let raw1 rise only once stop1 is
below about 40 % of the supply. On either clk edge the phase that ends is therefore stopped well
before the stop input of the other phase lets go. In a probe of one low clk pulse at ss, 1.62 V,
-40 C (a copy of the clkgen_pulse bench), raw1 fell 3.7 ns after clk fell and stop2 was still
above 0.9 V 4 ns later, and when clk rose stop2 was up at once while stop1 took 3 ns to fall to
the level at which raw1 may rise.

In phase 1 a minimum inverter turns raw1 into early1_bar, which drives the p1e driver, the hold2
gate and a delay inverter whose output, late1, carries an nfet gate capacitor. A minimum
inverter sharpens late1 into late1_bar, which drives the p1 driver and, through a second minimum
inverter, the p1b driver, so p1 and p1b switch together. hold2 is pulled up by a 4 um pfet from
early1_bar and a 1 um pfet from late1_bar, and a minimum nfet from late1_bar discharges its gate
capacitor once late1_bar has risen. In phase 2 early2_bar drives the p2e
driver and hold1, a plain inverter with a minimum nfet into its gate capacitor.

When clk falls, stop1 rises and raw1 falls, so p1e opens 2.8 ns after clk crosses half its level
(tt, 27 C). late1 then discharges through a minimum nfet, so p1 and p1b open about 1 ns later.
With late1_bar high, hold2 discharges, and once it passes the NOR threshold raw2 rises and p2e
closes 1.7 ns after p1b has opened. When clk rises, stop2 rises and raw2 falls, so p2e leaves its
top level 2.9 ns after the read edge (clk at 10 % rising). hold1 then discharges and p1e, p1 and
p1b close 1.75 ns after p2e has opened.

Each hold arms as soon as its phase starts, through a wide pfet on the early path, and falls only
after the last switch of that phase has opened, which is p1b for phase 1 and p2e for phase 2. Both
non-overlaps are therefore one hold delay from the last switch to open, and a clk pulse of any
width either dies in the NOR pair or starts a phase whose hold keeps the other phase off until
every switch of it has opened.

Ports
-----

====== ========= ===================================================================
port   direction function
====== ========= ===================================================================
clk    input     8 MHz clock from the corbi pin
p1e    output    early phase 1, gates of the right-plate switches of K1, K4, K2 and
                 K5, K6
p1     output    late phase 1, nfet gates of the K1, K4, K2, K5 and K6 transmission
                 gates
p1b    output    complement of p1, pfet gates of the same transmission gates
p2e    output    phase 2, gates of the vcm and x1 switches of phase 2
p2     output    held at vss, no switch load in sc_network
p2b    output    held at vdd, no switch load in sc_network
vdd    supply    1.62 V to 1.98 V
vss    supply    ground
====== ========= ===================================================================

p2 and p2b are kept in the port list because sc_network, biquad, corbi and several benches
carry them. In sc_network their straps lie between those of p1e and p2e, with about 14 fF to
each neighbour, so held lines shield p1e from p2e.

Sizing
------

Each timing budget is set by one minimum nfet (0.42/0.15) discharging a gate capacitor from vdd
to the next stage's threshold near half the supply, so a delay is about C (vdd/2) / I, with I
the nfet's current averaged between full and half drain voltage, which is 284 uA at ff, 1.98 V,
-40 C and 117 uA at ss, 1.62 V, -40 C. An nfet_01v8 gate gives about 7.9 fF/um^2 at vdd, with
about 1 % change over the corners. The simulated figures add the NOR gate, the inverters and the
drivers in each path (clkgen bench, ff and ss at -40 C).

=========== ======================== ====== =============== =============== ===============
stage       device and load          C (fF) estimate (ns),  simulated (ns), sets
                                            ff / ss         ff / ss
=========== ======================== ====== =============== =============== ===============
late1       0.42/0.15 nfet, 4x3.6    125    0.44 / 0.87     0.70 / 1.42     early lead
hold2       0.42/0.15 nfet, 5x7.6    310    1.08 / 2.15     1.27 / 2.80     p1b to p2e
hold1       0.42/0.15 nfet, 5x7      285    0.99 / 1.97     1.22 / 2.86     p2e to p1e
stop gates  0.84 pfet (stop1) or     525    -               2.08 / 4.72     read delay
            0.42 nfet (stop2_bar),
            5x13
=========== ======================== ====== =============== =============== ===============

The two hold gates were sized so that both non-overlaps agree within 0.1 ns. A single minimum
nfet spreads less over the corners than two in series (2.3 times from ff to ss against 2.5
times), so each hold has one, and its arming pfet is made wide instead. With a 2 um arming pfet
on hold2, a high clk pulse of 4.15 ns at ss, 1.62 V, 27 C left phase 1 and p2e at 3 % of vdd
together (design note Failures of the transistor clkgen). The stop gates set the read
delay, which the recovery of v1 and THD need well above the 0.7 ns of the row (see Read delay
below).

The drivers are sized for their loads. Each load is the charge drawn by a 2 ns ramp on the net
of the extracted sc_network at tt and 27 C, with the other phases held, plus the estimated wire
load in the subcircuit:

====== ======================================= ========== ==================
output load                                    about (fF) nfet / pfet W (um)
====== ======================================= ========== ==================
p1e    16 um of nfet_01v8 gates (49 fF),
       30 fF wire                              80         1 / 3
p1     60 um of nfet_01v8_lvt gates (97 fF),
       40 fF wire                              140        2 / 6
p1b    68 um of pfet_01v8_lvt gates at L 0.35
       (90 fF), 40 fF wire                     130        2.6 / 6
p2e    20 um of nfet_01v8 gates (46 fF),
       30 fF wire                              75         1 / 3
====== ======================================= ========== ==================

The phase edges take 0.17 ns to 0.31 ns from 10 % to 90 % at ff, 1.98 V, -40 C and 0.27 ns to
0.53 ns at ss, 1.62 V, -40 C (a copy of the clkgen bench with 10 % and 90 % crossings).

Figures
-------

The clkgen bench drives clkgen as corbi does, from the fixture's clk_drive (a 1 ns edge through
a kit buffer), and loads it with the extracted sc_network, whose signal ports are held at vcm
through 1 kohm. Every figure is timed on p1, p1b, p1e and p2e. The non-overlap runs from the last
switch of one phase opening to the first of the other closing, at half level, worst of both
transitions. The early lead is p1e falling ahead of p1 and p1b. The read delay runs from clk at
10 % rising to p2e at 90 % falling. window1 is the time in which p1 and p1e stand at or above
90 % of vdd and p1b at or below 10 %, and window2 the time in which p2e stands at or above 90 %.
The input skew is how much later the rising clk edge reaches p2e than the falling edge reaches
p1e, both from clk at half level. Every figure below is from
``signoff sim signoff/corbi.toml clkgen --samples 0`` at each corner, with the rows'
temperatures (schematic clkgen, extracted sc_network).

=================== ========= ========= ======= ======= ======= ======= ====== =======
run                 non-      non-      early   read    window1 window2 input  current
                    overlap   overlap   lead    delay   (ns)    (ns)    skew   (uA)
                    (ns)      max (ns)  (ns)    (ns)                    (ns)
=================== ========= ========= ======= ======= ======= ======= ====== =======
tt, -40 C           1.761     1.773     0.951   2.874   59.70   59.42   0.27   27.6
tt, 27 C            1.708     1.749     0.991   2.900   59.65   59.44   0.22   28.6
tt, 125 C           1.733     1.831     1.009   2.972   59.64   59.28   0.17   31.1
ss, 1.62 V, -40 C   2.804     2.856     1.424   4.717   58.10   57.68   0.34   23.9
ss, 1.62 V, 27 C    2.732     2.771     1.483   4.512   57.84   58.08   0.56   24.5
ss, 1.62 V, 125 C   2.543     2.639     1.505   4.416   58.08   58.17   0.50   25.8
ff, 1.98 V, -40 C   1.219     1.268     0.698   2.079   60.71   60.05   0.01   32.4
ff, 1.98 V, 27 C    1.284     1.321     0.735   2.137   60.47   60.00   0.04   34.1
ff, 1.98 V, 125 C   1.357     1.398     0.771   2.085   60.47   59.72   -0.09  39.6
row or budget       1 at      4 at      0.5 at  0.7 at
                    least     most      least   least
=================== ========= ========= ======= ======= ======= ======= ====== =======

The non-overlap rows are met with 0.22 ns to spare at ff and -40 C and 1.14 ns at ss and -40 C.
The current is the average of two whole clock periods from clkgen's own supply. The bench also
prints where each window starts and ends (window1_start_ns and window2_end_ns after the clk
source starts to rise, window1_end_ns and window2_start_ns after it starts to fall), which the
model and the settling budget take:

=================== ============= =========== ============= ===========
run                 window1 start window1 end window2 start window2 end
                    (ns)          (ns)        (ns)          (ns)
=================== ============= =========== ============= ===========
tt, 27 C            6.19          3.33        6.55          3.49
ss, 1.62 V, -40 C   9.65          5.25        10.22         5.40
ss, 1.62 V, 27 C    9.40          4.73        9.67          5.24
ff, 1.98 V, -40 C   4.51          2.72        5.06          2.60
=================== ============= =========== ============= ===========

At 16 MHz the same delays would leave about 26.4 ns in the shorter window at ss, 1.62 V, -40 C.

Edges at tt (27 C), in ns after clk crosses half its level:

============ ====== ====== ====== ======
clk edge     p1e    p1     p1b    p2e
============ ====== ====== ====== ======
falling      2.78   3.77   3.84   5.54
rising       4.75   5.27   5.40   3.00
============ ====== ====== ====== ======

Short clk pulses
----------------

The clkgen_pulse bench drives clkgen through the fixture's kit buffer from a source with 1 ns
edges, with the same sc_network load. Each run starts from the operating point at one clk level
and gives one high or low pulse, 3 ns to 12 ns wide at the source (15 widths of each). The bench
prints the greatest level, in percent of vdd, that the lower of the two phases reaches at one
instant over all runs, where phase 1 is the highest of p1e, p1 and vdd - p1b and phase 2 is p2e.
p2 and p2b are held and left out. A pulse gives a whole phase when p1 and p1e reach 90 % of vdd
while p1b is below 10 % (high pulse), or p2e reaches 90 % (low pulse). The shortest pulse that
gives a whole phase is given at the clk pin, at half level.

============ =========== =============== =============== ==============
corner       phases      shortest whole  shortest whole  incomplete
             together    phase, high     phase, low      phases
             (% of vdd)  pulse (ns)      pulse (ns)
============ =========== =============== =============== ==============
tt           0.39        4.15            5.35            0
ss_cold      0.31        6.19            8.85            0
ff_hot       0.35        3.61            4.40            1
row          10 at most
============ =========== =============== =============== ==============

A copy of the bench with 91 widths in 0.1 ns steps from 3 ns to 12 ns, at every corner and at
-40 C, 27 C and 125 C, gave at most 0.54 % (tt, 125 C). The longest pulse that failed to give a
whole phase there was 8.12 ns low at ss, 1.62 V, -40 C, and 6.12 ns high at 125 C, each with
every longer pulse whole too. A clk pulse of 8.2 ns or more at the corbi pin, high or low, therefore gives a whole phase at every corner
and temperature. A shorter pulse is swallowed or gives an incomplete phase, in which p1e opens
before p1b has fully closed, and never an overlap. The previous clkgen read 98 % to 99 % on the
same bench at each corner.

The SoC must stop the clock, and change it between 8 MHz and 16 MHz, through a glitch-free clock
gate, so that no clk pulse shorter than 8.2 ns reaches the pin.

The bench ADC
-------------

The ADC of the bench fixture (adc_load) is outside the IP and takes its timing from pulse
sources locked to the fixture's clock. Its sampling edge starts 0.85 ns into the period, and its
switch is open at most 0.61 ns after the read edge (ff), which sets the 0.7 ns of the read-delay
row.

Tracking starts 71 ns into the period, 8.5 ns after clk's source starts to fall. p1, p1b and
p1e have all opened 7.38 ns after the source starts to fall at ss, 1.62 V, -40 C (the latest)
and 4.80 ns after it at tt, so tracking starts at least 1.1 ns after the last switch of phase 1
has opened.

Read delay
----------

The read delay is longer than the row needs for two reasons. v1 dips by about 0.35 mV at the
read edge and takes about 3 ns to recover (filter, tt), and p2e should open only once it has.
The drift figure that settle_v1 read at the time, over the last 5 ns before p2e opened, held
part of that dip when p2e opened soon after. The row now reads the settling error ahead of the
read edge, which the dip does not reach (design note Settling figures). THD at ff_hot also reads better with a
longer read delay, though by no more than its spread between runs. The figures below are from
thd at ff_hot. The previous clkgen with its input gate, the 5x10 and the committed 5x13 stop
gates are runs of ``signoff sim signoff/corbi.toml thd --corner ff_hot --samples 0``, and the
others are copies of the first run with only clkgen changed. The read delays are those of the
clkgen bench at ff, 1.98 V, 125 C. The column at reltol 1e-4 comes from copies of the same deck,
since THD at the default tolerance spreads by up to 3 dB with timing details that move no charge.

========================================= ======= ========= ===========
circuit                                   read    THD (dBc) THD (dBc),
                                          delay             reltol 1e-4
                                          (ns)
========================================= ======= ========= ===========
previous clkgen, 5x11 input gate          2.10    -73.2     -
previous clkgen, no input gate            0.27    -70.4     -
this clkgen, no stop gates                0.25    -71.6     -71.2
this clkgen, 5x5 stop gates               1.02    -69.3     -70.1
this clkgen, 5x6 stop gates               1.17    -70.7     -70.3
this clkgen, 5x10 stop gates              1.78    -72.4     -71.6
this clkgen, 5x13 stop gates (committed)  2.09    -73.4     -
this clkgen, 5x14 stop gates              2.29    -72.1     -73.1
========================================= ======= ========= ===========

Without stop gates the read delay is 0.21 ns at ff and -40 C, which misses the row. With the
5x10 gates the drift figure of the time read 0.321 mV at tt and 0.307 mV at ss_cold, and with
the committed 5x13 gates 0.192 mV and 0.272 mV (see Whole filter).

Whole filter
------------

The whole filter with this clkgen, extracted core, one run each with ``--samples 0``, beside the
previous clkgen in a copy of the tt run with only clkgen changed:

====================== ========== ========== ============ ==================
figure                 tt         ss_cold    previous,    limit
                                             tt
====================== ========== ========== ============ ==================
gain at 50 kHz         0.005 dB   -0.005 dB  -0.002 dB    -0.5 dB to 0.5 dB
gain at 500 kHz        -3.071 dB  -3.051 dB  -3.063 dB    -3.5 dB to -2.5 dB
attenuation at 2 MHz   28.79 dB   28.71 dB   28.79 dB     at least 27 dB
attenuation at 3 MHz   47.23 dB   46.63 dB   47.16 dB     at least 38 dB
drift at the read edge 0.001 mV   0.004 mV   0.001 mV     at most 0.6 mV
v1 drift, earlier      0.192 mV   0.272 mV   0.232 mV     at most 0.3 mV
vout drift, earlier    0.235 mV   0.249 mV   0.261 mV     at most 0.3 mV
vdd minus iref         0.893 V    0.660 V    -            at least 0.3 V
====================== ========== ========== ============ ==================

thd at ff_hot reads -73.4 dBc. The two drift rows are the figures that settle_v1 and
settle_vout read before they were redone. With the settling figures of design note Settling
figures, the filter with this clkgen reads 0.0088 mV and 0.0152 mV at tt and 0.0585 mV and
0.0187 mV at ss_cold (filter, extracted core, one run each after the clock generator, the
settling figures and power-down were merged).

Simulation cost
---------------

clkgen has 44 devices, 39 transistors and five gate capacitors, where the previous clkgen had
45. A 3 us copy of the filter run at tt, extracted core, one thread, with ngspice's rusage, run
side by side with the previous clkgen:

====================== ======== ======== ========== ========
circuit                accepted rejected iterations analysis
                       points   points              time (s)
====================== ======== ======== ========== ========
previous clkgen        5,676    1,638    26,997     13.2
this clkgen            5,434    1,474    25,623     12.5
====================== ======== ======== ========== ========

The whole filter run at tt took 105 s of user CPU and at ss_cold 100 s, thd at ff_hot 63 s
(``/usr/bin/time`` around ``signoff sim -j 1``). The clkgen bench takes 10 s to 13 s a corner for
its three temperatures, and clkgen_pulse 8 s to 9 s a corner.

Not run
-------

startup, supply, chip, powerup, the model bench, the core bench of biquad.toml and the filter's
mismatch samples were not run with this clkgen, nor were the crossings. The core bench still
drives the core from sources at the previous clkgen's timing at tt. clkgen has no layout.
