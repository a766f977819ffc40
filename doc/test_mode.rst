Test mode
=========

The test path puts one internal node of the filter on the 20 pF tester pad. It consists of the
test multiplexer (testmux), the unity-gain test buffer (testbuf) and the test controller
(testctl), which turns the two asynchronous pins tm0 and tm1 into the mux selects and the buffer
enable.

Modes
-----

=========  ==================  ===================  ==============  ========
tm1 tm0    mode                pad shows            select closed   buf_en
=========  ==================  ===================  ==============  ========
0 0        normal              high impedance       none            low
0 1        observe integrator  v1                   sel_v1          high
1 0        observe output      vout                 sel_out         high
1 1        calibrate           vcm (buffer offset)  sel_vcm         high
=========  ==================  ===================  ==============  ========

Controller
----------

testctl is synthesisable SystemVerilog on one clock, clk, with every output taken straight from a
flop clocked on the rising edge, so a gate opens or closes on the edge that starts p1. rst_n is
an asynchronous, active-low reset that clears every output, and en low holds the controller in
the same reset while CORBI is powered down.

=======  =========  =====================================================
port     direction  function
=======  =========  =====================================================
clk      input      filter clock, 8 MHz
rst_n    input      asynchronous reset, active low
tm0      input      test pin, asynchronous
tm1      input      test pin, asynchronous
en       input      enable of corbi; low holds the controller in reset
sel_v1   output     closes the v1 gate of the mux
sel_out  output     closes the vout gate of the mux
sel_vcm  output     closes the vcm gate of the mux
buf_en   output     enables the test buffer and its bias current
=======  =========  =====================================================

The pins pass through a two-flop synchroniser and then a two-stage history. A code is taken only
when the synchronised sample and the two samples before it agree, that is after it has been
stable for two clock cycles. A skew between the pins of up to two cycles therefore never
produces an intermediate mode.

A new code starts this sequence:

1. Every mux gate opens on the first edge after the code is taken.
2. On the next edge buf_en rises (it stays high when it already was).
3. Eight cycles (1 us) later the gate of the new mode closes.

The gate closes at most 14 cycles after the last pin change, within the 16 that are allowed.
A return to normal opens the gate and drops buf_en one cycle later. A code that changes during
the sequence restarts it.

The RTL is synthesised by Yosys onto sky130_fd_sc_hd (19 dfrtp_1 flops and 42 gates);
``make logic`` writes build/logic/testctl.spice, whose instances follow the pin order of the
kit's SPICE subcircuits. Benches that do not need the controller use circuit/testctl_ties.spice,
which holds the four outputs low with conb_1 tie cells. ``make logic-sim`` runs the Icarus
testbench logic/testctl_tb.sv through the four codes, two skewed pin changes and an
asynchronous reset, and fails on any unknown output or broken sequence rule.
The self-checking bench around the corbi-level model, the reset test and the OpenROAD flow of
testctl are described in the notes Corbi-level model and logic benches, and Test controller
through the OpenROAD flow.

The gate netlist was run once in ngspice at tt outside the benches, with the pins changed 70 ns
apart from 00 to 11 and later to 10. sel_vcm closed 1.65 us (13.2 cycles) after the last pin
change, sel_v1 never rose, and the controller drew 2.2 uA on average with the clock running.
That run used ngspice's default tolerance, at which the kit's flip-flops can change state on
their own (doc/testctl_flop_upset.rst), so its sequence is not evidence. Every bench now
includes the gates through benches/gates.spice, which sets reltol to 1e-4, and the bench
testctl_alone runs the gate netlist alone at every corner, from reset through codes 01 and
10, and counts the output edges that differ from the RTL's (row testctl_gate_sequence).

Multiplexer
-----------

Each input reaches bufin through a transmission gate of nfet_01v8_lvt (W = 1 um, L = 0.15 um)
and pfet_01v8_lvt (W = 1 um, L = 0.35 um). The lvt devices are needed because regular-threshold
gates have a conduction gap at ss_cold. The only load is the buffer input, so minimum gates are
enough and keep the kick and the load on the OTA outputs small. With no select high, an
nfet_01v8_lvt of the same size parks bufin on vcm, driven by a local NOR3 of the selects. Small
local inverters make the select complements.

Buffer
------

The buffer is a two-stage Miller op-amp wired as a follower inside the subcircuit. Its
pfet_01v8_lvt input pair sits in its own n-well tied to the tail and runs in weak inversion.

==================  ==================================  ==========================================
device              size                                reason
==================  ==================================  ==========================================
input pair          2 x 60/0.5, 5 uA a side             Vsg about 0.61 V at ss_cold, so the tail
                                                        keeps 100 mV at 0.8 V input
tail, bias diode    pfet_01v8 20/1, 10 uA               low Vdsat for the same reason
mirror load         nfet_01v8_lvt 4/1                   keeps the pair drains low enough for the
                                                        pair to stay saturated at 125 C
output driver       nfet_01v8_lvt 2 x 80/1, 200 uA      40 times the load density, so the pair
                                                        drains match and the offset does not
                                                        move with the input
output source       pfet_01v8 4 x 100/1                 200 uA, about 2 mS in the driver
Miller capacitor    2 x mim 23 x 23 um, about 2.2 pF    5 MHz unity-gain frequency
nulling resistor    res_high_po 1.41/8, about 2 kohm    zero in the left half plane
==================  ==================================  ==========================================

The bias block sinks 10 uA from ibias, the buffer's own PMOS diode. With en low, a PMOS pulls
ibias to vdd and an NMOS pulls the driver gate to vss, so both output devices are off and the
pad is high impedance. The feedback wire runs through a zero-volt source (vloop) so that the
buffer_stb bench can break the loop: it sets the source's AC value for the voltage run and
injects current at the pad for the current run.

Results
-------

All figures are from the schematic, with estimated wire loads, in ``signoff sim`` runs.

==================  =======  ============================  ===========  ===========  ===========
bench               corner   figure                        -40 C        27 C         125 C
==================  =======  ============================  ===========  ===========  ===========
buffer_stb          tt       pm_deg                        79.7         78.4         77.2
buffer_stb          tt       unity-gain frequency, MHz     6.3          5.6          4.9
buffer_stb          tt       loop gain at 1 kHz, dB        61.7         61.2         59.6
buffer_stb          ss_cold  pm_deg                        83.0         81.6         80.3
buffer_stb          ff_hot   pm_deg                        75.9         74.8         74.1
buffer_stb          ff_hot   loop gain at 1 kHz, dB        61.2         60.6         57.5
==================  =======  ============================  ===========  ===========  ===========

=========  =======================  ======================  ===========  ==========
bench      corner                   gain_error_pct          idd_on_ua    idd_off_ua
=========  =======================  ======================  ===========  ==========
testpath   tt                       0.048 (each select)     214.6        0.00002
testpath   ss_cold                  0.035 (each select)     210.3        0.00001
testpath   ff_hot                   0.19 (each select)      218.3        0.0038
=========  =======================  ======================  ===========  ==========

The input sweep of buffer_dc is in doc/tables/buffer_dc.rst for ss_cold. At tt the tail keeps
0.44 V over 0.3 V to 0.9 V. At ff_hot the pair leaves saturation at the bottom of the range, so
the incremental gain error reaches 2.3 % at 0.4 V and 17 % at 0.3 V, although the 0.4 Vpp
testpath figure there is still 0.19 %.

One-off runs of the testpath deck at tt (schematic, estimated wire loads included) gave two more
figures. With the mux closed on v1 and the buffer on, v1 sees 37.5 fF at 100 kHz, and 6 fF with
the mux open. From a pad started at 0 V the buffer rose from 0.2 V to 0.5 V in 37 ns and had
settled at 0.6 V by 2 us.

Tester procedure
----------------

1. Set tm1 and tm0 to the code of the wanted mode.
2. Wait at least 4 us after the last pin change. The pad may start from either rail.
3. Measure the pad. In calibrate mode the reading minus vcm is the buffer offset, which can be
   subtracted from the observe readings.
4. Set both pins low to return to normal; the pad is then high impedance.
