Model read value and event order
================================

Failure
-------

In a testbench that moves the clock and vin from processes of their own, the model read
-2.907 dB at 500 kHz and 24.95 dB at 2 MHz, against -3.104 dB and 24.57 dB in its own
testbench, which moves vin and then the clock from one process (model of commit 265eb63 with
its nominal parameters, filter bench's record, model/biquad_split_tb.sv with the clock first,
rows written 1 ps after each edge as biquad_tb writes them). With vin first it read the same as
its own testbench.

Cause
-----

The model wrote vout from a process on vin between the edges, so that vout followed vin through
the unswitched K2 as the circuit's output did. Where vin changed at the instant of the rising
edge but after the model had handled the edge, that process replaced the value read at the edge
with the output of p1. The model also took vin at the falling edge and closed OTA 2's lag there
with whichever vin the simulator had reached, the new sample or the old one. With the first
cause removed the second still moved the gains by 0.0014 dB at 500 kHz and 0.031 dB at 2 MHz
(model of commit 820bc19 without its wait, finite OTA of the test model-event-order).

Fix
---

With K2 switched nothing outside reaches the integrators in p2, so the model closes p1 and p2
together at the falling edge and gives vout its value at the end of p2 there. It first waits
1 ps, so that a vin that changes at that instant, by a blocking or a nonblocking assignment,
is taken in either order. vout then holds through the rising edge and the next p1, and the
process on vin only follows vin for the lag. The testbench with separate processes now reads
the model's own gains in both orders to within 1e-9 dB, with the nominal parameters and with
those of the rnm bench at tt (commit 820bc19). The test model-event-order holds them to
0.001 dB.
