CPU time
========

The plan budgets 4 CPU minutes, one ngspice thread, for one 25 us whole-circuit transient at
one corner, so that CI ends in 30 minutes on 8 cores (design review R10). The figures below
are user CPU seconds of single-thread runs on this machine, from ``/usr/bin/time``.

One filter run at ss_cold
-------------------------

``make cpu-time`` runs the filter bench (25.2 us, kit tie cells on testctl's outputs) and
filter_gates (the same deck with testctl's synthesised gate netlist) at ss_cold with no
mismatch samples.

=================================== ============== ===========================================
run                                 user CPU (s)   note
=================================== ============== ===========================================
filter, tie cells                   287            4.8 minutes, 19 % over the 4 minute budget
filter_gates, testctl's 61 cells    1654           5.8 times the tie-cell run
=================================== ============== ===========================================

The first filter_gates run was stopped by the bench's 30 minute time-out with 1607 s used,
while the machine ran other benches; the bench now has a 90 minute time-out and the figure
above is from the rerun. Both runs gave the same filter figures within 0.015 dB.

The gate netlist costs more than the whole analog core, since each of its flip-flops switches
on every clock edge with the kit's full cell models. This is why only chip, startup and supply
include it, as R10 planned.

Whole-circuit benches with the gates
------------------------------------

One run each at tt unless named, single thread, on the circuit with the 2.6 kohm Rz:

========================= =========== ============== ===========
bench                     length (us) user CPU (s)   corner
========================= =========== ============== ===========
supply                    7           401            tt
chip                      17.2        998            tt
startup                   30          1963           ss_cold
========================= =========== ============== ===========

Since then every bench with the gates runs at reltol 1e-4, which keeps the kit's flip-flops
from changing state on their own in ngspice (doc/testctl_flop_upset.rst). The chip bench with
both pins moving took 60 minutes of CPU time at tt (two runs on copies of the project, each
sharing the machine with three other runs), about 3.6 times the 998 s above. The other
figures in this table are from the default tolerance and were not retaken; filter_gates and
``make cpu-time`` were not rerun either.

The whole signoff run
---------------------

``signoff run signoff/corbi.toml`` on commit c6c11f1 took 2186 s (36 minutes) of wall time
on 8 cores, against the plan's 30 minutes for all of CI. The three startup runs and chip, all
with the gates, set that time; when it was looked at 20 minutes in, every other bench had
ended. .ci/run prints its own time on its last line.

With the gates at reltol 1e-4, one .ci/run of commit 21189ce on a clean clone with an empty
HOME took 6043 s (101 minutes) on 8 cores, of which the signoff run took 6036 s. Watched
every ten minutes, chip at tt ended after about an hour, the startup run at ff_hot after
about 85 minutes, and the startup runs at tt and ss_cold last, by 100 minutes.

Both budgets are missed and stand on the open list (signoff/pending). Ways to recover them,
not tried yet: a shorter startup transient (every corner settles within 3.1 us of the 20 us
allowed) and a larger time step while the test pins are still.
