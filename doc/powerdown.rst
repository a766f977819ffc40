Power-down
==========

Design
------

The pin en powers CORBI down when it is low. The SoC stops clk first, at either level, and then
lowers en. Every current path of the analog blocks is then cut in the bias block, the test
controller is held in reset and the pad floats, so the IP draws only leakage.

============  =====================================================================================
block         with en low
============  =====================================================================================
bias          iref is opened at the pin; the mirror gate, the cascode gates and the node between
              each cascode and its mirror device are pulled to vss, so no sink conducts; ib1 and
              ib2, the mirror gates of the two OTAs, are pulled to vdd
ota           off through ib1 or ib2 at vdd; the drawn OTA has no power-down device and no new port
testctl       held in reset, so sel_v1, sel_out, sel_vcm and buf_en are low
testbuf       buf_en low pulls its own mirror gate to vdd and its output gate to vss, so the pad
              floats
testmux       every select low, so bufin is parked on vcm
clkgen        unchanged; with clk stopped it holds the phases of the level clk stopped at
============  =====================================================================================

The parts added to the bias block are listed below. en's complement (en_b) is made by an
inverter in the bias block, which is the only block that needs it. testbuf makes its own from
buf_en, as before.

.. list-table::
   :header-rows: 1
   :widths: 24 20 8 48

   * - device
     - size (W/L, um)
     - gate
     - reason
   * - xinput, from the iref pin to the cascode gates
     - pfet_01v8_lvt 8/0.35
     - en_b
     - The pin sits near 1 V at ss_cold, where this switch drops 20 mV at 10 uA.
   * - xoff_cascode, xoff_mirror
     - nfet_01v8 0.42/1
     - en_b
     - No sink conducts (design review R33). They are long because in normal mode their
       leakage comes out of the reference current.
   * - xoff_ref_drain, xoff_drain1, xoff_drain2, xoff_drain_buf
     - nfet_01v8 0.42/1
     - en_b
     - They hold the nodes between the cascodes and the mirror devices at vss while the gates
       fall (see Design failures).
   * - xoff_ib1, xoff_ib2
     - pfet_01v8 1/0.5
     - en
     - Each OTA's mirror gate to vdd, from outside the drawn OTA.
   * - xinv_n, xinv_p
     - 0.42/0.15, 0.84/0.15
     - en
     - en_b.

The reset of testctl is gated in its RTL, which takes en as an input beside rst_n and resets
every flop while either is low. The reset net then stays inside the synthesised logic, where the
flow places and routes its AND gate with the rest, the RTL benches and the model see power-down
as the chip does, and no leaf of hand-placed kit cells is needed at the corbi level. The flow
treats en as it treats rst_n, with a false path (design note Test controller through the
OpenROAD flow), since every flop's D input equals its reset value while the controller is held,
and clk is stopped while en is low.

Operation
---------

To power down, the SoC stops clk without a glitch, at either level, and then lowers en. Within a
microsecond the supply current falls to tens of nanoamperes at tt, and it then creeps down as
the floating nodes settle (powerdown bench). The reference may stay on: the open pin is pulled
to vdd by the reference and passes only the switch's leakage.

To wake up, the SoC restarts clk and raises en. iref charges the bias gates and each sink pulls
its OTA's mirror gate down from vdd, and the filter settles from the levels that the power-down
left. vout is within 1 mV of its final level at most 3.50 us after en rises, and the SoC must
allow 5 us before it uses vout. testctl leaves reset in normal mode with the pins at 00, as
after rst_n, and a test code is taken as after reset.

Results
-------

Current with en low and clk held low, averaged over the last 10 us of 40 us after en falls,
by block (powerdown bench in the .ci/run of commit f213962, extracted core for the total,
extracted ota and sc_network for the shares). The sinks' currents are those of their cascodes.
The total is the current into corbi's supply and its iref pin, and is the figure of the rows
powerdown_current (1 uA at tt and ss_cold) and powerdown_current_hot (20 uA at ff_hot). The
bench runs testctl's synthesised gates on transistors, as supply does, so that their leakage is
counted; with clk held they cost little time. It runs corbi for the total and a copy of corbi's
instances with one supply source a block for the shares, and fails a run whose shares do not
add up to the total within 5 %.

=======================  ============  ============  ============
current (nA)             tt            ss_cold       ff_hot
=======================  ============  ============  ============
iref pin                 8.109         0.0004        1843.4
bias supply              0.080         0.032         2.130
reference sink           0.000         0.000         0.104
sink of OTA 1            0.004         0.000         0.922
sink of OTA 2            0.004         0.000         0.922
sink of the buffer       0.000         0.000         0.160
OTA 1                    0.132         0.037         1.703
OTA 2                    0.130         0.038         1.713
sc_network               0.056         0.022         0.279
clkgen                   3.253         0.032         3334.7
testmux                  0.017         0.014         0.517
testbuf                  0.017         0.012         3.411
testctl                  0.864         0.619         76.95
total                    12.66         0.806         5265
=======================  ============  ============  ============

With clk held high the current is lower at tt and ff_hot, because the clock generator leaks
less in that state.
With clk running at 8 MHz and en low the IP draws 28.47 uA at tt, of which clkgen draws
26.93 uA and testctl's clock tree 1.47 uA (powerdown bench with clock=2, averaged over eight
periods from 1.5 us). That run had the clock generator before its pulse-safe redesign, which
draws 28.6 uA at tt in the clkgen bench against 26.6 uA before, so the figure is about 2 uA
higher now; the record was not rerun. The bench fails a run in which any output of testctl leaves its reset
level; tm0 is high throughout, so a controller that en did not hold would enable the buffer.

Wake-up from en rising, with vin 0.1 V above vcm, to vout, read at the read edge, staying within
1 mV of its level over the last microsecond of the run (wakeup bench in the .ci/run of commit
f213962, extracted core, testctl's RTL). The run starts from the operating point with en low and clk low, which is the state a long
power-down leaves; the clock runs from the start and en rises at 0.5 us.

=====================  ===========  ===========  ===========
figure                 tt           ss_cold      ff_hot
=====================  ===========  ===========  ===========
wake-up (us)           3.375        3.500        2.625
vout settled (V)       0.5017       0.5012       0.5009
=====================  ===========  ===========  ===========

Each run of the powerdown bench takes 18 s to 23 s of CPU time and each wakeup run 47 s to
56 s. The clock=2 record took 470 s and is not part of CI. The planted fault
ota1_pullup_missing reruns powerdown at tt and ss_cold, about 40 s.

Node levels
-----------

The table gives every node's range from en falling to 40 us later, entered from normal mode
with vout near 0.9 V, with clk stopped low at each corner and stopped high at tt.

.. include:: tables/powerdown_nodes.rst

The levels that a long power-down reaches are those of the wakeup bench's operating point:

==================  ===========  ===========  ===========
node (V)            tt           ss_cold      ff_hot
==================  ===========  ===========  ===========
v1                  1.092        1.113        0.125
vout                1.029        1.027        0.131
x1                  0.050        0.000        0.055
x2                  0.059        0.000        0.070
OTA tails           0.075        0.240        0.026
OTA first stages    0.001        0.004        0.002
==================  ===========  ===========  ===========

The bias gates and the nodes between cascode and mirror sit at vss, ib1, ib2 and the buffer's
mirror gate at vdd, and the iref pin at vdd (1.92 V at ff_hot, where the switch's leakage of
1.8 uA holds it below the rail). Each OTA's output stage has its sources off and its driver gate
near vss, so v1 and vout drift from their last levels toward those above. x1 and x2 float behind
CA and CB and follow part of that drift.

Junctions. Each OTA's input pair sits in an n-well on its tail. The tail falls from 1.2 V
(1.4 V at ss_cold) toward 0.03 V to 0.24 V, and the pair's drains stay below it by 0.002 V at
least, so the p+ drains never forward-bias the well, and the well never falls below vss. The
buffer's pair, also in a well on its tail, has its drains within 0.001 V of the tail. No node
rises more than 8 mV above vdd (en_b in the bias block, for a moment as en falls). Three nodes
go below vss:

- the nodes between each cascode and its mirror device in the bias block dip to 0.064 V below
  vss as the gates fall, and the pull-downs bring them back;
- v1 stays 0.029 V to 0.055 V below vss with clk stopped low, and 0.128 V below with clk
  stopped high, while x1 leaks down behind CA and pulls v1 through the capacitor;
- with clk stopped high, K5's left plate follows v1 through its closed gate.

At these levels a junction forward-biased by 0.13 V at most passes only the leakage of the
floating node behind it, of picoamperes, and the levels that a long power-down reaches are all
within the rails.

Latches. With clk held low, clkgen's NOR pair holds raw1 low and raw2 high, so p2e and p2 are
high and p2b low, phase 2's switches are closed and phase 1's open. With clk held high the pair
holds the opposite. Each is the state the pair holds in the middle of a phase in normal mode, so
the first clk edge after wake-up starts an ordinary phase. testctl's flops are in reset while en
is low, and leave it with every D input equal to its reset value when the pins are at 00.

Design failures
---------------

The first switch at the iref pin was a pfet_01v8 of 4/0.15. At ss_cold its body, on vdd, sits
0.5 V above its source and its threshold rises, so it dropped 0.174 V at 10 uA and left 0.490 V
of iref headroom; 12/0.15 still dropped 0.127 V (a bias-only deck with two OTA diodes as loads,
ss_cold, schematic). The lvt device of 8/0.35 drops 0.020 V, and the filter bench reads
0.641 V of iref_margin_v at ss_cold, against 0.660 V before the switch.

Without the drain pull-downs, the nodes between each cascode and its mirror device floated, and
the falling cascode gates pushed them below vss through their gate capacitance: 0.30 V at
drain1 and 0.36 V at drain_buf at ss_cold, where the junction leakage is too small to bring them
back within 40 us (powerdown bench at ss_cold, every node saved). The pull-downs hold them
within 0.064 V of vss.

The planted fault ota1_pullup_missing, with OTA 1's pull-up left out, does not show in the
current. The floating ib1 rises as OTA 1's diode discharges it, and OTA 1's current falls with
it, to 12.5 nA after 40 us, which adds 12.6 nA to a total of 24.7 nA at tt (powerdown bench with
the patch). The powerdown bench therefore also prints the largest distance of ib1, ib2 and
ib_buf from vdd and of the bias block's gates from vss, and the row powerdown_gates holds it to
0.1 V. It reads 0.06 mV at tt, and 0.651 V with the fault (powerdown bench at tt with the patch,
ib1 at 1.15 V), so the fault fails that row.

A clamp of v1 and vout to vcm, a minimum nfet each in the test mux with its gate on en's
complement, was tried against the forward bias of v1. Each OTA's first stage is left floating
in power-down, and as the clamp pulled v1 up from 0.3 V, Cc lifted the driver's gate to 0.64 V
and more, where the driver conducted against the clamp. v1 then stood at 0.26 V to 0.39 V, x1
near vcm, and the driver's current ran in from the vcm pin (make powerdown-nodes with the
clamp, each corner). The clamp was taken out. Holding each OTA's first stage at vss in
power-down needs a port on the drawn OTA, so the forward bias of v1 stands on the open list.

A held clock written as a pulse with equal levels still set a breakpoint at each of its edges,
and cut the time step to nanoseconds through the whole run (8,800 points, 230 s of CPU time).
The held clock now has one edge a second, and the run takes under 25 s.
