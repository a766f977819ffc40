CPU time
========

CI must fit a machine of two cores: the whole .ci/run within 90 minutes under
``taskset -c 0,1``, with an aim of 6,000 CPU seconds in all and no single run over 400 CPU
seconds (design review R23 and R35). .ci/run runs the configurations one at a time, each on the
cores it may use, and prints its wall time and the CPU time of everything it ran (user plus
system, from the shell's own count of its children). ngspice runs one thread, and no simulator
setting was changed to save time.

Where the time went
-------------------

A 3 us copy of the filter bench at tt, with the extracted core, one thread, ngspice's rusage.
All rows ran on the same machine on the same day:

================================================ ======== ========== ========
circuit                                          accepted iterations analysis
                                                 points              time (s)
================================================ ======== ========== ========
clkgen of kit cells, ADC timed by 12 kit cells   7,767    50,807     75.0
first timed transistor clkgen, ADC on sources    5,175    23,706     17.5
transistor clkgen as committed                   5,805    n/a        11.8
================================================ ======== ========== ========

The kit's standard cells in clkgen and in the bench's ADC timing took most of each time point
and most of the rejected steps. clkgen became 40 transistors and five gate capacitors of the
kit, and the ADC's switches take their gates from sources locked to the clock, since the ADC is
outside the IP. The OTA's units are then drawn as one finger each, with the dummies as bare gate
poly tied to their rings, so the extracted OTA holds the schematic's 37 transistors where it
held 100 (26 of them shorted dummies); side by side on the older clock generator this took 14 %
to 16 % off a 3 us run, and tying the dummy gates about 5 % more (design note OTA layout).

The clock generator that is safe for short clk pulses has 39 transistors and five gate
capacitors. Side by side with the previous one, the same 3 us run took 5,434 accepted points and
12.5 s against 5,676 points and 13.2 s (design note Clock generator). Its pulse bench,
clkgen_pulse, takes 8 s to 9 s of CPU a corner.

Two windows were shortened to what their figures need: supply averages eight clock periods from
1.5 us (2.5 us in all, testctl's gates kept, design review R20), and powerup ends at 2.7 us,
0.2 us after reset. thd reads one period of 100 kHz (80 read samples) after 5 us.

ngspice's bypass option, tried on the earlier circuit, halved a run but moved THD at tt from
-80.0 dBc to -65.5 dBc, so it is not used.

The release run
---------------

The .ci/run of commit f213962 on a clean clone with an empty HOME, under
``taskset -c 0,1``: 1993 s of wall time, 3426 s of user and 50 s of system CPU time, 3476 s in
all. Every configuration ended SIGNOFF PASS. signoff ran two runs at a time on the two cores,
so a run's wall time, from its folder's file times (``make cpu-time``, tools/run_times.tcl), is
close to its CPU time:

====================== ====================== ============ ====== =============
bench                  longest run            seconds      runs   total (s)
====================== ====================== ============ ====== =============
filter                 tt, mismatch sample 5  121          8      906
startup                ff_hot                 161          3      456
testctl_alone          ss_cold                113          3      298
core (biquad.toml)     tt                     75           3      216
thd                    tt                     72           3      201
model                  tt, ff_hot             44           3      130
wakeup                 ff_hot                 40           3      116
chip                   tt                     87           1      87
supply                 tt                     83           1      83
flow                   tt                     77           1      77
powerup                tt                     76           1      76
ota_stb                tt, -40 C              10           9      68
powerdown              tt                     15           3      37
clkgen                 tt, 27 C               5            9      30
clkgen_pulse           ff_hot                 7            3      20
====================== ====================== ============ ====== =============

The command benches (model, flow) have no deck, so their times are the spread of the file times
in their folders. Every other bench took under 20 s in all. The five planted faults of corbi.toml
took 408 s of wall time together, most of it ota_cc_count, which reruns the filter at the three
corners. Against the previous release run (commit 08ec965, 1511 s and 2797 s), the run grew by
the power-down benches and their fault, the pulse bench and ota_cc_count. Each filter run also
took longer, 121 s at most against 73 s, while testctl_alone and powerup ran shorter; neither
change was traced. Every run is under 400 s.

The .ci/run of commit ff6549a, with documents, three entries of the characteristics tool's
table of sources and one row's description changed since, ran the same way and ended
SIGNOFF PASS on all four configurations, with the same figures in every row, in 1832 s of wall
time and 3177 s of CPU time (3151 s user, 26 s system). Its per-bench times were not tabled.

Power-down rows
---------------

The power-down rows add two benches to corbi.toml, timed here with ``signoff sim`` one run at a
time (user CPU time of the whole command). powerdown takes 18 s to 23 s a corner, since its
held clock lets the steps grow to 0.5 us, and wakeup 47 s to 56 s a corner for 8 us of the whole
circuit with testctl's RTL. With the planted fault ota1_pullup_missing, which reruns powerdown
at tt and ss_cold, they add about 250 s to a .ci/run. The bench powerdown_entry (about 45 s a
run) and the powerdown bench with a running clock (470 s at tt) are records outside CI.
