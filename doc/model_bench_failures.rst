Model bench failures
====================

Wrong subcircuit read
---------------------

The first model run at tt stopped before any simulation with "capacitor line is not "name a b
value": cw_iref iref vss 10f" (model, tt). The model bench's netlist holds the extracted ota
and sc_network followed by the schematics of bias, clkgen, testmux and testbuf, and the
reader of the extracted arrays took the body of sc_network with one regular expression. In
Tcl the greediness of a whole expression follows its first quantifier, so the lazy match
meant to stop at the first .ends ran on into the bias schematic, whose wire loads carry
an engineering suffix.

The reader now walks the netlist line by line from ".subckt sc_network" to the next .ends and
fails if that .ends is missing. The rnm bench, whose netlist ends with sc_network, had not
shown the fault.

Operating-point warning taken for a failure
-------------------------------------------

The next model runs at tt and ff_hot finished their whole-filter transients and then failed
with "ngspice reported a problem on whole.sp: Warning: Dynamic gmin stepping failed". ngspice
prints that line when it moves from gmin stepping to source stepping on its way to the
operating point, which it then found. The log check had matched any line with "failed" in it.
It now fails a run on a line that starts with "error", or on "timestep too small" or "aborted",
and the figures still need a complete record of read edges.
