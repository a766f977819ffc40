Model bench read the wrong subcircuit
=====================================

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
