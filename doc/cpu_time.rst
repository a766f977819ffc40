CPU time
========

The plan budgets one ngspice thread and 4 CPU minutes for a 25 us whole-circuit transient on
the schematic, 5 minutes with the extracted core, no run over 10 minutes, and CI in 30 minutes
on 8 cores with the schematic or 40 minutes at most with the extracted core (design review
R10, R16 and R21).

testctl in the long benches
---------------------------

The kit's flip-flops need reltol 1e-4 in ngspice to hold their state
(doc/testctl_flop_upset.rst), and at that tolerance chip took 60 CPU minutes at tt and the
three startup runs set a CI time of 101 minutes. chip and startup now run testctl's RTL in
Icarus through d_cosim (benches/testctl_rtl.spice) at the default tolerance, and keep the
analog benches' trtol of 7 with ``set xtrtol=7``, since ngspice otherwise cuts trtol to 1 for
any XSPICE device. supply keeps the gates at the default tolerance behind a guard, and the
short powerup bench keeps them at 1e-4.

One run each, single thread, on the schematic before the core was drawn (``signoff sim``,
user CPU from ``/usr/bin/time``):

=========================== ========= ================ ============================
bench                       corner    user CPU (s)     note
=========================== ========= ================ ============================
chip, RTL, trtol cut to 1   tt        286              pad gain -0.0147 dB
chip, RTL, xtrtol 7         tt        152              pad gain -0.0165 dB
startup, RTL                ss_cold   249              was about 2000 s with gates
supply, gates at 1e-4       tt        1133             0.411 mA
supply, gates at default    tt        531              0.412 mA, guard met
powerup, gates at 1e-4      tt        355              3.5 us
filter, max step 2 ns       ss_cold   184              schematic
filter, max step 5 ns       ss_cold   176              same figures within 0.002 dB
=========================== ========= ================ ============================

On the schematic every whole-circuit run but supply met the plan's 4 minutes, and supply met
the 10 minute ceiling.

With the extracted core
-----------------------

Once signoff/corbi.toml simulates the extracted ota and sc_network, each whole-circuit run
costs about 2.4 times as much per time point: the extracted OTA has 100 transistors (its units
split into fingers, and 26 shorted dummies) where the schematic has 37, and the network's
switches become 39 fingers from 16 devices. The time points are the same within 2 % (a 3 us
filter run at tt: 7767 accepted points extracted, 7855 on the schematic, 121 s against 51 s
of elapsed time from ngspice's rusage).

ngspice's bypass option halves the extracted run (64 s for the same 3 us) but moves THD at tt
from -80.0 dBc to -65.5 dBc and the 50 kHz gain by 0.0025 dB (filter and thd at tt,
extracted, a copy of the project), so it is not used: THD must come from the circuit, not
from skipped device evaluations.

The signoff run inside the .ci/run of commit 0f3abbe on a clean clone gives these wall times
for each run, from its folder's file times (``make cpu-time``, tools/run_times.tcl). Up to
eight runs of corbi.toml shared the 8 cores with the runs of biquad.toml and with two niced
sweeps outside CI, so a run's CPU time is at most its wall time:

====================== =================== ============ ====== =============
bench                  longest run         seconds      runs   total (s)
====================== =================== ============ ====== =============
filter                 ss_cold             1196         8      8985
startup                ss_cold             1113         3      2993
supply                 tt                  912          1      912
thd                    ss_cold             876          3      2366
chip                   tt                  606          1      606
powerup                tt                  472          1      472
testctl_alone          ss_cold             162          3      444
ota_stb                ss_cold, 125 C      72           9      408
core (biquad.toml)     ff_hot              434          3      1244
====================== =================== ============ ====== =============

Every other bench took under 5 s a run. That .ci/run took 2400 s (40 minutes) of wall time,
against 40 minutes at most with the extracted core.

A second .ci/run, of commit 4953f1c, ran while the crossings and the 30-sample mismatch runs
(about eight more ngspice processes) shared the machine. It took 3476 s, and thd at ss_cold
and the three startup runs passed the 30 minute time-out (supply took 1781 s and thd at tt
1474 s). The whole-circuit benches now have a 60 minute time-out, which a run alone on the
machine (20 minutes at most in the first .ci/run) stays well inside. The per-run budgets of 5 minutes and
10 minutes are missed by every whole-circuit bench with the extracted core, and stand on the
open list (signoff/pending).

Three ways to recover them were tried: testctl's RTL in place of its gates in chip and
startup (kept), a 5 ns maximum step (4 % faster, not kept), and ngspice's bypass (twice as
fast, rejected for its THD error). Not tried: layouts with fewer and wider fingers and dummy
gates drawn as poly over field rather than as transistors, which would cut the extracted
transistor count.

The release run
---------------

The .ci/run of commit 2a35ff9, on a clean clone with an empty HOME and nothing else running on
the machine, took 2130 s (36 minutes) and ended SIGNOFF PASS on all four configurations. It adds
the command benches of the model, the logic and the noise estimate. Wall times of the deck runs
come from ``tools/run_times.tcl`` on that run's folder. The command benches write no deck, so
their times are the spread of the file times in their run folders, which is a little short of
the whole run:

====================== =================== ============ ====== =============
bench                  longest run         seconds      runs   total (s)
====================== =================== ============ ====== =============
startup                ss_cold             897          3      2580
filter                 ss_cold             874          8      6490
supply                 tt                  839          1      839
thd                    ss_cold             772          3      2031
chip                   tt                  524          1      524
powerup                tt                  301          1      301
model                  ss_cold             296          3      836
testctl_alone          ss_cold             116          3      295
ota_stb                ss_cold, 125 C      61           9      374
flow                   tt                  61           1      61
noise                  tt                  13           3      30
core (biquad.toml)     tt                  330          3      973
====================== =================== ============ ====== =============

Every other bench took under 5 s a run, and the three planted faults of corbi.toml took 117 s
together. The model bench's transistor run of 9.2 us took 259 s to 291 s of CPU time by
ngspice's own count, against 874 s of wall time for the 25.2 us filter run at ss_cold. The
whole-circuit runs still miss the plan's 5 minutes a run and 10 minutes at most with the
extracted core, which stays on the open list.

The .ci/run of commit 32e8c06, the last before release, ran the same benches and printed the
same figure in every row, and took 2464 s (41 minutes), with nothing else running. Every
whole-circuit run was 10 % to 30 % slower than in the run of commit 2a35ff9: startup at ss_cold
1167 s, thd at ss_cold 990 s, supply 981 s, filter 911 s at worst, chip 624 s, model 382 s and
the biquad core 344 s. The run is CPU-bound: its runs add up to about 18,000 s of CPU time,
2250 s on 8 cores, so the 40 minutes of the plan are met or missed by the machine's speed on
the day. Both times are recorded on the open list.

Transistor clkgen
-----------------

The kit's standard cells in clkgen and in the bench ADC's timing cost most of each
whole-circuit run, so clkgen became 45 devices on the kit's transistors and the ADC takes its
timing from pulse sources locked to the clock (design note Clock generator). On a 3 us filter
run at tt with the extracted core, one thread, the circuit before the change took 75.0 s of
ngspice analysis time for 7,767 accepted points, and the committed one 11.8 s for 5,805
points, on the same machine on the same day.

One run each with ``signoff sim -j 1 --samples 0``, user CPU from ``/usr/bin/time``, extracted
ota and sc_network:

====================== ========= ================ ====================================
bench                  corner    user CPU (s)     note
====================== ========= ================ ====================================
filter                 tt        123              25.2 us
filter                 ss_cold   98
filter                 ff_hot    103
thd                    tt        126
thd                    ss_cold   104
thd                    ff_hot    107
core (biquad.toml)     tt        81               phases from sources, as before
model                  tt        43               transistor run 38 s by its own count
powerup                tt        87               testctl's gates at reltol 1e-4
ota_stb                tt        32
clkgen                 ff_hot    3                one temperature (-40 C)
====================== ========= ================ ====================================

The other whole-circuit benches (startup, supply, chip) were not timed with this circuit.
