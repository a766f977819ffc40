Planted fault on the nulling resistor
=====================================

The planted fault of the OTA was first a shorted nulling resistor, with both ends of the
res_high_po on net first in the schematic and an m1 strap across its pads in the layout
script. The faulted layout passed DRC and matched the faulted schematic, so the slip was
consistent. The row meant to catch it, ota_pm, did not.

The fault was run by hand on a copy of the project with the patch applied and the simulated
views rewritten (``tclsh tools/ota_variants.tcl``), with ``signoff sim signoff/corbi.toml
ota_stb`` at each corner and -40, 27 and 125 C, on the schematic.

========= =================== =================
corner    Rz shorted (deg)    Rz 0.69 um (deg)
========= =================== =================
tt        59.6, -40 C         8.6, -40 C
ss_cold   61.9, 125 C         3.5, -40 C
ff_hot    57.8, -40 C         22.5, -40 C
========= =================== =================

Each figure is the lowest margin over both OTAs, both held phases and the three test-mux
states.

Cause. Without Rz the zero of Cc moves to gm6/Cc, about 330 MHz, in the right half-plane. In
the held phases the feedback factor is below one, and with Rz shorted the loops crossed 0 dB
between 20 MHz and 53 MHz, where that zero and the second pole still left 57.8 degrees or
more.

Fix. The planted fault is now Rz taken from the 0.69 um generator instead of the 1.41 um one,
at the same length, in both the schematic and the layout script (tests/faults/ota_rz_width.patch).
The five res_high_po generators differ only in width, so this is an easy slip. Rz is then
about 5.4 kohm at tt, and the loop crosses 0 dB late, on the shelf described in "OTA loop gain
on a shelf at ss_cold and -40 C". ota_pm misses at every corner, as in the second column. The
faulted copy also passed DRC and LVS in signoff/ota.toml. The run through ``signoff run
signoff/corbi.toml --only faults`` was stopped, because it simulates every row of the clean
project first and that takes tens of CPU minutes.

The fault was run again by hand once the OTA's units were drawn as single fingers, on a copy
with the patch applied and ota.gds rebuilt, with ``signoff sim signoff/corbi.toml ota_stb``
on the extracted OTA at -40, 27 and 125 C. The lowest margin was 50.0 degrees at tt and 50.2
degrees at ss_cold (both at -40 C), so ota_pm still misses. At ff_hot it was 64.0 degrees,
which meets the row, so the faulted design misses at two corners of three rather than at
every corner as in the table above. The two-finger layout with the same patch gave 50.2
degrees at ss_cold in the same bench (tt and ff_hot were not run on it).
