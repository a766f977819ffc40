testctl's flip-flops changing state in ngspice
==============================================

The chip bench with both pins moving at 3 us (code 01 to 10, skew 0, pad precharged to 0 V)
gave a pad gain of -0.44 dB; with tm0 200 ns behind tm1 it gave -0.66 dB, under the
-0.5 dB limit. The same runs with the pad precharged to vdd, or with a 60 ns skew, gave
-0.017 dB.

Cause. With every net of testctl saved, the run with no skew follows the RTL until 11.25 us:
mode 01 at 1.0 us, sel_v1 at 2.13 us, mode 10 at 3.63 us and sel_out at 4.75 us. At 11.25 us,
in the time step that starts at the clock source's edge, while clk at testctl is still at
0 V, the flip-flops of buf_en and sel_out both fall to 0 V. Their data inputs held them at 1,
and mode, step and count did not move. The test buffer was then off and the pad decayed
through the tester's 1 Mohm. The RTL and the gate-level Verilog (yosys's netlist on the kit's
functional cell models, run in Icarus for the same pin sequence; that testbench is not
committed) show no such event.

It is the simulator, not the logic: a static flip-flop with a steady clock and steady data
cannot change state, and tighter tolerances remove the event (below). The likely mechanism is
ngspice's step control, which judges each step by the error in the devices' charges; at its
default reltol of 1e-3 and charge floor (chgtol) of 1e-14 C it can accept a step in which a
latch's internal nodes, a few fF each, flip from one rail to the other. Which flop flips, and when, depends on the step sizes that the analog part of the
run forces, which is why the pad's starting level changed the result.

The testctl_alone bench shows it without any analog part: the gate netlist, ideal supplies,
the chip's clock drive with 1 pF, code 01 from reset and 10 from 3 us. It counts the output
edges that are missing, extra, or not within 20 ns after the clock edge on which the RTL makes
them. Each line below is one ``signoff sim`` of that bench (schematic) on a copy of the
project with only the tolerance changed:

=============== ======== ========== ===========
reltol          tt       ss_cold    ff_hot
=============== ======== ========== ===========
1e-3 (default)  3 wrong  not run    not run
3e-4            0        4 wrong    5 wrong
1e-4            0        0          0
3e-5            not run  0          0
=============== ======== ========== ===========

At tt the bench took 104 s at the default and 192 s at 1e-4. Earlier, on a hand-written copy of
the deck that saved every net of testctl (not committed), the default gear settings, trap, and
a clkbuf_4 ahead of testctl all went wrong from the first cycles after reset, while trtol 1,
chgtol 1e-15 or 1e-16, and reltol 3e-4 or 1e-4 each followed the RTL at tt.

The chip bench with both pins moving, at tt, on the schematic, on copies of the project:

========================== ================== ================== =================
case                       reltol 1e-3        reltol 3e-4        reltol 1e-4
========================== ================== ================== =================
skew 0, pad from 0 V       -0.440 dB          -0.0152 dB         -0.0145 dB
skew 200 ns, pad from 0 V  -0.660 dB          -0.0152 dB         -0.0145 dB
========================== ================== ================== =================

The 200 ns case at 3e-4 and 1e-4 reads its window from 7.2 us, 4 us after the later pin; the
run at the default read it from 7 us. The 3e-4 runs took 42 and 44 minutes of CPU time and
the 1e-4 runs 60 minutes each, against 998 s for the chip bench at the default in the signoff
run of commit c6c11f1.

Fix. Every bench that runs testctl's gates includes them through benches/gates.spice, which
sets reltol to 1e-4: supply, powerup and filter_gates (and, at first, chip and startup). 3e-4, which held both chip cases
above, is not enough at ss_cold and ff_hot. A new row of the project's own,
testctl_gate_sequence, runs testctl_alone at every corner and allows no wrong edge, so that a
change of tolerance, kit or netlist writer that lets the flops flip again is caught without a
whole-circuit run. The price is CPU time: the chip bench took about 3.6 times as long (doc/cpu_time.rst).

Cheaper tolerances
------------------

Before the long benches gave up the gates, chgtol and trtol were tried in their place on
testctl_alone at the three corners, each on a copy of the project with benches/gates.spice
changed and reltol left at its default:

=================== ======== ========== ===========
option              tt       ss_cold    ff_hot
=================== ======== ========== ===========
chgtol 1e-16        0        3 wrong    0
trtol 1             0        2 wrong    0
reltol 1e-4         0        0          0
=================== ======== ========== ===========

Neither holds the flops at ss_cold, so reltol 1e-4 stays for every bench that runs the gates.
chip and startup now run testctl's RTL in Icarus through ngspice's d_cosim, with kit buffer
cells between its outputs and the analog blocks (benches/testctl_rtl.spice), and run at the
default tolerance. The short powerup bench keeps the gates at reltol 1e-4 and follows their
outputs from the supply ramp through the end of reset.

supply keeps the gates too, because its figure must count the logic's current. At reltol 1e-4
it took 1133 s of CPU at tt (supply, schematic), over the plan's 10 minutes for one run, so it
runs at the default tolerance behind a guard instead: the run stops with an error if any
output of testctl rises above half the supply after reset, since a flop that changed state
would change the current. At the default it took 531 s and read 0.412 mA, against 0.411 mA at
1e-4, with every output under 0.5 mV (supply, tt, schematic). A copy of the project with tm0
held high, so that testctl leaves normal mode, stopped with that error (supply, tt).
