Corbi-level model and logic benches
===================================

The corbi-level model (module corbi_model in ``model/corbi.sv``) has the pins of corbi, with
the analog ones as ``real``. It contains the filter model (biquad_model), the RTL of testctl
and a model of the test path (testpath_model in ``model/testpath.sv``). Chip simulations and
the self-checking logic bench use it. The filter model reads its parameters from the plusarg
``+model_params=PATH``.

=============  =========  ======  =====================================================
port           direction  type    function
=============  =========  ======  =====================================================
vin            input      real    filter input, V
vout           output     real    filter output, V
vcm            input      real    signal ground, V
iref           input      real    reference current, A (not used by the model)
clk            input      logic   8 MHz clock, p1 while high
rst_n          input      logic   asynchronous reset of testctl, active low
tm0, tm1       input      logic   test-mode pins
en             input      logic   enable; low holds testctl in reset
pad            output     real    voltage on the 20 pF tester pad, V
pad_driven     output     logic   high while the test buffer drives the pad
vdd, vss       input      real    supplies, V; the pad is clipped to them
=============  =========  ======  =====================================================

Pad in normal mode
------------------

A real-number net has one driver, so high impedance cannot be a value of pad. The model
represents it in two ways that a bench can check. The extra output pad_driven is low whenever
buf_en is low, and with the buffer off the pad keeps its last voltage, as the 20 pF would with
no path to it. A bench stands in for the tester forcing the pad with the task
``test_path.precharge(volts)``, which sets that voltage. A pad that holds a precharged value
for 4 us while pad_driven stays low is high impedance in this model.

Test path
---------

=========================  ===========================================================
part                       model
=========================  ===========================================================
mux                        the selected node reaches the buffer input; with no select
                           high it is parked on vcm, and two closed gates short their
                           nodes to their mean
buffer                     follower with a single pole at 5 MHz and 60 dB of DC gain,
                           slew-limited to 2 V/us, stepped every 1 ns
buffer off                 pad held, pad_driven low
=========================  ===========================================================

Logic bench
-----------

``logic/corbi_tb.sv`` runs the model with vin at 0.75 V and vcm at 0.6 V, so v1, vout and vcm
stand well apart once the filter has settled. It prints ``checks = N`` and
``failures = N``. The bench logic of signoff/corbi.toml compiles it with
``tools/icarus_bench.tcl`` from the list ``logic/corbi_tb.f`` and fails when compilation or
simulation fails, when the simulation reports an error, or when no single count is printed.

These rules are checked on every change of testctl's outputs:

- at most one mux gate is closed;
- a gate closes only with buf_en high for at least 8 clock edges, and only from all-open;
- a gate closes at most 16 cycles after the last pin change;
- the gate that closes belongs to the code on the pins, or to the code before it while the new
  one is still passing the synchroniser (5 cycles);
- buf_en falls only with every gate open.

These sequences are run, each checked 4 us after the last pin change:

- each of codes 01, 10 and 11 from normal with the pad precharged to 0 V and to vdd, then back
  to normal with the pad precharged to the other rail, which must hold for 4 us;
- every change between the four codes, with tm0 and tm1 changed together, 60 ns apart in both
  orders, 200 ns apart, and 250 ns (two cycles) apart in both orders;
- a new code, a skewed code and normal, each set during the warm-up of the code before;
- a one-cycle glitch on tm1 in normal mode;
- rst_n pulsed during a warm-up and again with a gate closed, with code 10 on the pins;
- en low for 20 cycles with code 01 and its gate closed and the clock left running, which must
  clear every output at once and keep them clear, and code 01 taken again after en rises.

In an observe mode the pad must be within 5 mV of the selected node, and that node must be more
than 50 mV from the other two, so that a wrong gate cannot pass unseen. In normal mode the pad
must not be driven from 16 cycles after the last pin change, and every gate and buf_en must be
off.

The planted fault mode_decode swaps the decode of codes 01 and 10 in testctl.

Reset test
----------

``logic/testctl_reset_tb.sv`` runs 40 trials of testctl's RTL. Before each reset the clock is
stopped, running or unknown, rst_n is unknown or at a random level, and tm0 and tm1 take
random values among 0, 1, x and z at random times. The outputs are sampled as reset is
asserted and twice while it is held, then on every falling clock edge for 40 cycles after
release, while the pins toggle between known levels off the clock edge. The test prints
``samples = N`` and ``unknown_outputs = N``, the number of x or z outputs seen.

Results
-------

==========================================  ========  ===========================
run                                         checks    result
==========================================  ========  ===========================
logic, clean                                1220      failures = 0
logic, with the mode_decode patch           1220      failures = 240
reset, clean                                1708      unknown_outputs = 0
==========================================  ========  ===========================

The rows are from the signoff run of corbi.toml inside the .ci/run of commit 2a35ff9, with the
filter model of model/biquad.sv and model/nominal.params. The patched run is that signoff run's
planted fault mode_decode, on a copy of the project. The first runs, made with a stand-in filter
model of the same interface before the filter model was in the project, gave the same counts. A
copy of testctl whose reset branch left buf_en out gave unknown_outputs = 8, which shows that
the reset test sees an output that reset does not clear. That copy was run once and is not kept
as a fault.

With the en pin and the power-down sequence, ``make logic-bench`` gives 1241 checks and
failures = 0, and a copy of testctl whose reset ignores en gives failures = 2.
