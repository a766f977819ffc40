OTA layout
==========

The OTA is drawn by layout/ota.tcl, which Magic runs in batch (``make layout``). The script
places the kit's device generators (sky130::*_draw through magic::gencell) and joins them with
straight wires and vias. It writes build/layout/ota.gds with the top cell ``ota``, which the
biquad assembly reads and places twice. Nothing of the layout is committed.

Placement
---------

Every transistor is built from units of one finger each, drawn at the unit's whole width, one
generator cell for each unit size, so a mirror ratio is a count of equal units and each unit
extracts as one device. The schematic (circuit/ota.spice) lists the same units, one instance
each, with the junction areas and perimeters of a single finger.

=================== ================== =========== ======================================
group               unit (W/L, um)     units       arrangement
=================== ================== =========== ======================================
input pair          lvt PMOS 15/1.25   4 + 4       two rows ABBA and BAAB, a dummy gate
                                                   at each end, own n-well on the tail
bias PMOS           PMOS 10/1          1 + 5 + 15  diode centred among the tail units in
                                                   two rows, a dummy gate at each end
mirror load         NMOS 10/1          2 + 2       one row ABBA, a dummy gate at each end
output driver       NMOS 15.5/1        4           one row, a dummy gate at each end
Rz                  res_high_po 1.41   1           vertical, beside the Cc array
                    by 10.14
Cc                  cap_mim_m3_1 5 x 5 18          6 x 3 array
=================== ================== =========== ======================================

Units stand at a gate pitch of 2.4 um in the pair and 2.2 um elsewhere, all with the drain on
the left, so both halves of a common-centroid row see the same orientation. A dummy is a bare
gate stripe of the unit's length over field, one pitch beyond each end unit, with no diffusion.
The end units so keep a poly neighbour at the same spacing as the inner ones, and nothing of a
dummy is extracted as a device. Each dummy gate is tied to the nearer side of its own ring
through a poly contact and a metal1 strap, so no gate floats.

The PMOS groups are in the upper half. The input pair sits on the left in its own n-well,
surrounded by an n-tap ring on the tail, so the pair's body is the tail node. The bias PMOS
devices sit on the right in an n-well with an n-tap ring on vdd. The mirror load and output
driver are in the lower left, inside a p-tap ring on vss. Rz and the Cc array are in the lower
right, beside the second stage. Each row is placed 1.65 um above the highest track of the row
below it, so the groups grow with the unit widths.

.. figure:: ota_layout.png

   The drawn OTA, build/layout/ota.gds from ``make layout``, drawn by ``make layout-png-ota``.

Wiring
------

Inside a row, source and drain stripes are taken up to horizontal m2 tracks by via1, one track
for each net. Each unit has one gate contact, at the top of its stripe, and a short m1 jog
takes it up to an m2 gate track above the row. A spine of vertical m3 columns between the
left and right groups carries inp, inn, mirror, first, tail, ibias and out, and every m2 track
ends at its own column with a via2. The tracks of a ring's own net (tail, vdd, vss) also get
a via1 where they cross that ring, so vdd and vss need no column.

The tail column carries a label, tail, which is no port. ``make ring-ties`` traces the GDS
through li, the metals and their contacts, with the wells and the substrate left out, and
holds the p tap ring to vss, the bias ring to vdd and the pair's ring to the tail. It finds
three rings, all tied.

A 15 um gate contacted at one end has about 0.2 kohm of effective poly resistance, which with
its gate capacitance puts a pole near 5 GHz. This is a hand estimate, since the extraction
takes capacitance only.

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

The cell measures 78.7 um by 73.7 um, and Magic gives an area figure of 5791 um^2
(ota.area_um2). The Cc array takes 47.2 um by 18.6 um of it. Two OTAs take about 79 um by
153 um of the 250 um by 200 um core budget. The single-finger units are twice as tall as the
former two-finger ones and half as wide, so the cell is taller and narrower than before
(91.5 um by 50.2 um).

Extracted devices
-----------------

Counts from ``signoff extract`` (build/extracted/ota.spice, and biquad_core.spice from
signoff/corbi.toml, which holds both OTAs and sc_network flat), before and after the units
became single fingers and the dummies bare gates:

======================== ============= ============ ================= ================
netlist                  MOS before    MOS after    wiring C before   wiring C after
======================== ============= ============ ================= ================
ota                      100           37           39                105
biquad_core              239           113          233               384
======================== ============= ============ ================= ================

The OTA's 37 transistors are those of the schematic. Before, every unit extracted as two
fingers and the 13 dummy units as 26 shorted transistors, which LVS dropped but every
simulation kept. The MIM units (18 an OTA, 240 in the core) and Rz are unchanged. The added
wiring capacitors join the 12 floating dummy nets of each OTA to their neighbours: 69 of the
OTA's 105 and 158 of the core's 384.

Simulation cost
---------------

A 3 us copy of the filter bench at tt, on the extracted core, one thread (``signoff sim ...
--samples 0 -j 1``), was run on the layout before and after the change, the two side by side
on the same machine each time. Analysis time is ngspice's own, CPU time is user time from
``/usr/bin/time``.

========== ================= ================== =================== ==========
run        accepted points   analysis time (s)  user CPU (s)        ratio
========== ================= ================== =================== ==========
1, before  7785              62.8               65.7
1, after   7783              54.2               56.9                0.86
2, before  7785              46.5               49.7
2, after   7783              39.1               41.9                0.84
========== ================= ================== =================== ==========

The time points are the same, and each point costs about 15 % less. The same run took a
third longer in the first pair than in the second because of other load on the machine, so
only runs made side by side are compared. The kit's standard cells in the clock generator and
the bench's ADC timing still take most of each point. vout at 2.9 us agreed within 0.1 mV.

The counts and the runs above are of a first cut whose dummy gates floated, each a net of
its own. The dummies were then tied to their rings, which leaves no floating net and 226 wiring
capacitors in the core. That layout ran the same copy in 43.8 s against 54.3 s before (side by
side) and in 34.7 s against 36.5 s for the floating dummies (side by side), about 5 % less.

Sign-off
--------

signoff/ota.toml judges the drawn cell. Its own row is the open-loop phase margin of the
extracted OTA with a feedback factor of one in the 3.0 pF worst phase load (bench ota_loop,
output servoed to vcm). The specification's margin row, ota_pm, stays with ota_stb in
signoff/corbi.toml.

The figures below are from one run of ``signoff run signoff/ota.toml``, which ended in
SIGNOFF PASS. DRC is clean in KLayout's deck and in Magic's full rules, antennas and density aside.
LVS matches 56 devices with every size within 1 %. Magic's capacitance extraction gives 517 fF
of wiring (ota.wiring_fF), against 558 fF with the two-finger units.

=========== ======= =========== ========= ============
corner      temp, C gain (dB)   UGF (MHz) margin (deg)
=========== ======= =========== ========= ============
tt          -40     76.3        54.8      72.3
tt          27      75.0        43.7      71.2
tt          125     70.8        35.6      69.3
ss_cold     -40     76.4        56.7      78.8
ss_cold     27      75.3        43.4      78.7
ss_cold     125     72.7        34.9      76.6
ff_hot      -40     75.9        54.1      64.4
ff_hot      27      74.0        44.5      63.1
ff_hot      125     66.9        36.3      62.0
=========== ======= =========== ========= ============

Every figure in this table is from ota_loop on the extracted netlist (build/extracted/ota.spice).

signoff/corbi.toml simulates the extracted OTA in the specification's rows. These were run
with ``signoff sim signoff/corbi.toml`` at -40, 27 and 125 C on the layout before and after
the change to single fingers, with the other leaves on their schematics. The margin is the
lowest over both OTAs, both held phases and the three test-mux states, and the offset is the
sigma of 30 mismatch samples, drawn with three seeds.

======================= ================== ======================= =======================
bench, corner           figure             before                  after
======================= ================== ======================= =======================
ota_ac, ff_hot          gain at 125 C      66.8 dB                 66.9 dB
ota_stb, ss_cold        lowest margin      86.3 deg (125 C)        86.9 deg (125 C)
ota_stb, ff_hot         lowest margin      75.6 deg (125 C)        76.2 deg (125 C)
offset, tt              sigma, seeds 1-3   1.97, 2.16, 1.69 mV     2.32, 1.96, 1.94 mV
======================= ================== ======================= =======================

ota_stb was not run at tt. The kit's threshold mismatch scales with one over the root of
each device's area, so a pair unit drawn as one finger has the same spread as the two
half-width fingers it replaces, and only the draws differ. The two sets of three sigmas
(means 1.94 mV and 2.07 mV) differ by less than the 13 % scatter of a 30-sample sigma.

Simulated views
---------------

LVS refuses ideal elements, so circuit/ota.spice holds the kit's devices alone, and
signoff/corbi.toml simulates the extracted OTA in every row. ``make ota-variants`` writes
benches/ota_sweep.spice, the copy with the re-check parameters and estimated wire loads, from
circuit/ota.spice.
