Test controller through the OpenROAD flow
=========================================

testctl is taken from its RTL to a routed layout by the stock OpenROAD flow on the sky130hd
platform. ``tools/testctl_flow.tcl`` runs the flow's ``make finish`` with the design settings
in ``logic/flow/config.mk``, then times the routed database with ``logic/flow/timing.tcl`` and
counts the router's violations and the antenna nets. The bench flow of signoff/corbi.toml runs
the same script, and ``make flow`` runs it outside signoff. The work goes to the run folder of
signoff (or build/flow) and never into the source tree.

Settings
--------

==========================  ==================================================================
setting                     value
==========================  ==================================================================
synthesis front end         slang, since testctl is SystemVerilog
die, core                   100 um x 100 um, core 80 um x 80 um, placement density 0.45
corners                     slow: ss_100C_1v60, fast: ff_n40C_1v95 (CORNERS = slow fast)
repair margins              0.1 ns setup and hold
clock                       clk, 125 ns (8 MHz), 0.5 ns uncertainty, 1 ns transition
derate                      0.95 early, 1.05 late, on cells and nets
inputs                      driven by sky130_fd_sc_hd__buf_2
outputs                     0.05 pF, output delay 105 ns, so every output follows clk in 20 ns
tm0, tm1                    false path, since they enter only the two-flop synchroniser
rst_n, en                   false path (see below)
conb_1                      one site of padding on each side before every legalisation
==========================  ==================================================================

The reset is released without a synchroniser. While rst_n is held, every flop's D input equals
its reset value except the first synchroniser stage, which samples the pins anyway, so a
release close to a clock edge cannot leave two flops in disagreement. For that reason the
recovery and removal paths from rst_n are not timed. en resets the flops through the same net
(an AND gate with rst_n), and clk is stopped while en is low, so its paths are not timed
either.

The conb_1 padding is set by master name (``set_placement_padding -masters``) in a hook that
the flow sources before global placement, resizing, detailed placement, timing repair, clock
tree synthesis, global routing and fill.

Timing is judged on the routed database with the extracted parasitics of the flow's last
step, one corner at a time through the scenes of this OpenROAD release. The figure slack_ns
is the worst of setup and hold at both corners, and violations is the sum of the detailed
router's violations and the antenna nets.

Results
-------

From ``signoff sim signoff/corbi.toml flow --corner tt --samples 0 -j 1`` (the flow takes no
process corner of the filter, so tt only names the run), OpenROAD 26Q2, two threads.

==========================================  ==========
figure                                      value
==========================================  ==========
cells after synthesis                       77 (850.8 um^2)
cells after routing, without taps and fill  124 (1358.8 um^2)
design area with taps, utilisation          1455 um^2, 23 %
setup slack, slow                           17.172 ns
hold slack, slow                            1.288 ns
setup slack, fast                           18.646 ns
hold slack, fast                            0.102 ns
slack_ns                                    0.102 ns
router violations                           0
antenna nets                                0
wall time of the whole script               88 s
==========================================  ==========

The setup slack is set by the 20 ns output budget, not by the clock. Hold sets the figure. The
flow inserted 37 hold buffers on 17 endpoints to meet the 0.1 ns margin at the fast corner
with the early derate. The flow's own ``make lvs`` does not run as installed, so no LVS of
this layout was made. The slow corner was not also timed at ss_n40C_1v60.

Failures met
------------

The first run stopped in global placement with DPL-0039, because the padding hook passed the
result of ``get_lib_cells`` to ``set_placement_padding -masters``, which takes master names.
The hook now names sky130_fd_sc_hd__conb_1 directly.
