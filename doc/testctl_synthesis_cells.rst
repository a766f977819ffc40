Test controller outputs lost in synthesis
=========================================

The first synthesis script mapped the flops with dfflibmap without reading the Liberty file as
a cell library. Yosys then did not know the pin directions of the mapped flops and removed them
as unused, and check reported the four outputs as undriven. The script now reads the Liberty
file with read_liberty -lib before the design. It also keeps ABC away from the lpflow and probe
cells, which ABC had picked for one gate.
