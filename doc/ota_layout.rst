OTA layout
==========

The OTA is drawn by layout/ota.tcl, which Magic runs in batch (``make layout``). The script
places the kit's device generators (sky130::*_draw through magic::gencell) and joins them with
straight wires and vias. It writes build/layout/ota.gds with the top cell ``ota``, which the
biquad assembly reads and places twice. Nothing of the layout is committed.

Placement
---------

Every transistor is built from two-finger units, one generator cell for each unit size, so a
mirror ratio is a count of equal units. The schematic (circuit/ota.spice) lists the same
units, one instance each, with total widths and lengths unchanged from the sized design.

=================== ================== =========== ======================================
group               unit (W/L, um)     units       arrangement
=================== ================== =========== ======================================
input pair          lvt PMOS 15/1.25   4 + 4       two rows ABBA and BAAB, two dummies
                                                   a row, own n-well on the tail
bias PMOS           PMOS 10/1          1 + 5 + 15  diode centred among the tail units in
                                                   two rows, two dummies a row or more
mirror load         NMOS 10/1          2 + 2       one row ABBA, a dummy at each end
output driver       NMOS 15.5/1        4           one row, a dummy at each end
Rz                  res_high_po 1.41   1           vertical, beside the Cc array
                    by 10.14
Cc                  cap_mim_m3_1 5 x 5 18          6 x 3 array
=================== ================== =========== ======================================

The PMOS groups are in the upper half. The input pair sits on the left in its own n-well,
surrounded by an n-tap ring on the tail, so the pair's body is the tail node. The bias PMOS
devices sit on the right in an n-well with an n-tap ring on vdd. The mirror load and output
driver are in the lower left, inside a p-tap ring on vss. Rz and the Cc array are in the lower
right, beside the second stage. Dummies have gate, source and drain on the ring's net, so LVS
drops them.

.. figure:: ota_layout.png

   The drawn OTA, build/layout/ota.gds from ``make layout``, drawn by ``make layout-png``.

Wiring
------

Inside a row, source and drain stripes are taken up to horizontal m2 tracks by via1, one track
for each net. Each unit's two gate contacts are joined by an m1 strap, which a short m1 jog
takes up to an m2 gate track above the row. A spine of vertical m3 columns between the left
and right groups carries inp, inn, mirror, first, tail, ibias and out, and every m2 track
ends at its own column with a via2. The tracks of a ring's own net (tail, vdd, vss) also get
a via1 where they cross that ring, so vdd and vss need no column.

The Cc bottom plates sit on one m3 sheet, which joins the out column by an m3 strap. The top
plates are joined by the generator's m4 stubs and an m4 bus above the array, which drops to
the upper end of Rz through a via stack. The lower end of Rz goes to the first column by m2.
The array is generated with ``bconnect 0``, because the generator's bottom-plate stubs end at
the same height as the top-plate stubs (see "OTA Cc plates shorted by the generator's stubs").

Ports
-----

Every port is labelled on metal in the top cell.

======= ====== ===================================================
port    layer  place
======= ====== ===================================================
inp     m3     top of the inp spine column
inn     m3     top of the inn spine column
out     m3     bottom of the out spine column
ibias   m3     top of the ibias spine column
vdd     m1     left side of the bias PMOS ring
vss     m1     left side of the NMOS ring
======= ====== ===================================================

Area
----

The cell measures 91.5 um by 50.2 um, and Magic gives an area figure of 4584 um^2
(ota.area_um2). The Cc array takes 47.2 um by 18.6 um of it. Two OTAs take about 92 um by
100 um of the 250 um by 200 um core budget.

Sign-off
--------

signoff/ota.toml judges the drawn cell. Its own row is the open-loop phase margin of the
extracted OTA with a feedback factor of one in the 3.0 pF worst phase load (bench ota_loop,
output servoed to vcm). The specification's margin row, ota_pm, stays with ota_stb in
signoff/corbi.toml.

The figures below are from one run of ``signoff run signoff/ota.toml``, which ended in
SIGNOFF PASS. DRC is clean in KLayout's deck and in Magic's full rules, antennas and density aside.
LVS matches with every size within 1 %. Magic's capacitance extraction gives 558 fF of wiring
(ota.wiring_fF).

=========== ======= =========== ========= ============
corner      temp, C gain (dB)   UGF (MHz) margin (deg)
=========== ======= =========== ========= ============
tt          -40     76.3        54.4      71.4
tt          27      75.0        43.4      70.4
tt          125     71.0        35.4      68.6
ss_cold     -40     76.4        55.9      78.0
ss_cold     27      75.3        43.0      77.9
ss_cold     125     72.9        34.7      75.9
ff_hot      -40     75.5        53.8      63.6
ff_hot      27      73.7        44.3      62.4
ff_hot      125     66.8        36.1      61.4
=========== ======= =========== ========= ============

Every figure in this table is from ota_loop on the extracted netlist (build/extracted/ota.spice).

The specification's row ota_pm was also run once outside CI with the extracted OTA in place
of its schematic. A scratch copy of signoff/corbi.toml gave ota the layout key, and ota_stb
ran at each corner at -40, 27 and 125 C, with the other leaves on their schematics. The
lowest margin over both OTAs, both held phases and the three test-mux states was 77.3 degrees
at tt (125 C), 83.8 degrees at ss_cold (125 C) and 74.0 degrees at ff_hot (125 C), against
55. The same run on the schematic gave 79.2, 84.8 and 74.3 degrees.

Simulated views
---------------

LVS refuses ideal elements, so circuit/ota.spice holds the kit's devices alone, and
signoff/corbi.toml simulates the extracted OTA in every row. ``make ota-variants`` writes
benches/ota_sweep.spice, the copy with the re-check parameters and estimated wire loads, from
circuit/ota.spice.
