sc_network layout
=================

The capacitor network is drawn by ``layout/sc_network.tcl`` in Magic from the PDK's device
generators, and ``make layout`` writes ``build/layout/sc_network.gds``. The unit counts come
from the coefficient script (``filter::quantise``) and the switch sizes from the parts list
that the netlist script also reads, so the drawing follows any change of either.

Unit array
----------

Every capacitor is a cap_mim_m3_1 unit of 5 um x 5 um. The 148 units sit in one array of
12 rows by 17 columns, inside a ring of dummy units whose plates are both tied to vss, so LVS
drops them. The two interior sites left over are dummies too.

Each group is common-centroid. Interior sites are taken in mirror pairs about the array
centre, nearest the centre first, and the groups with an odd count share the innermost
pairs one unit each. The other pairs are handed out in proportion to each group's count, so
every group spreads from the centre to the edge. The placement is computed by
``place::commonCentroid`` in ``layout/placement.tcl`` and checked by ``place::check`` before
anything is drawn.

Map of the array as drawn (top row first, a dot is a dummy):

.. code-block:: text

   .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .
   .  .  k5 k5 k5 k6 k2 cb k6 ca cb k5 cb cb cb cb .
   .  ca ca ca cb k5 ca ca k5 k6 cb cb ca cb k6 k6 .
   .  ca ca k4 ca k5 cb cb k6 k4 k6 cb k6 k1 cb k6 .
   .  k5 k6 cb k5 cb k1 k6 ca k5 k5 ca k4 k6 k5 k4 .
   .  k1 k6 k5 k1 k5 ca cb k1 k5 cb ca k6 ca ca cb .
   .  cb ca ca k6 ca cb k4 ca cb ca k5 k1 k5 k6 k1 .
   .  k4 k5 k6 k4 ca k5 k5 ca k6 k1 cb k5 cb k6 k5 .
   .  k6 cb k1 k6 cb k6 k4 k6 cb cb k5 ca k4 ca ca .
   .  k6 k6 cb ca cb cb k6 k5 ca ca k5 cb ca ca ca .
   .  cb cb cb cb k5 cb ca k6 cb k2 k6 k5 k5 k5 .  .
   .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .

Centroid offsets, in site pitches (8.06 um across, 11.85 um mean row pitch):

===== ===== ============ ===============
group units rows         columns
===== ===== ============ ===============
ca    33    -0.015       0.000
cb    38    0.000        0.000
k1    9     +0.056       0.000
k2    2     0.000        0.000
k4    9     -0.056       -0.111
k5    29    +0.017       +0.034
k6    28    0.000        0.000
===== ===== ============ ===============

The limit is half a pitch on each axis.

Wiring
------

Rows are paired about a horizontal channel. The upper row of a pair is drawn as generated
and the lower row is turned by 180 degrees, so a unit and its mirror site are point images
of each other. Both plates of a unit reach the channel on metal4 stubs (the top plate from
the plate itself, the bottom plate from the generator's metal4 strip), and each net has
one metal3 trunk in every channel that needs it. The trunks end on metal4 buses left of the
array, which run down to the signal tracks above the switch row. Top plates are on x1, x2,
right14, right2 and right56 as the schematic gives them, and bottom plates on v1, vout and the
switched left nodes, never on a virtual ground.

right2 and right56 join x2 in p1 alone, so any wiring capacitance from the vout side (vout,
left4, left6) onto them adds to K6 (see the note on K6 coupling). The tracks of right56, x2 and
right2 are therefore the top three, which the vout side's jogs from the switch row do not
reach, and each track of an inner net starts at its own bus, so the buses further out do not
cross it. right2's trunks sit at the top of their channels above the vss trunk and run right
to a bus of their own on the right of the array, where no other trunk or bus crosses them.

Bottom plates and trunks keep 1.2 um from any other metal3 (capm.2b) and the trunks keep
1.4 um from every MIM plate (capm.11), which sets the 11.7 um channel.

Switches
--------

The switches are single-finger devices of at most 4 um, so the wider ones are drawn as
parallel fingers (k5 and k6 pairs as 5 NMOS and 6 PMOS fingers). They stand in one row below
the array, NMOS first and PMOS after them in one n-well. K2's gate is one lvt finger of each
kind at 4 um, and its switch from right2 to x2 one 4 um finger among the other NMOS switches of
the virtual grounds. Sources and drains rise on metal2 to the metal3 signal tracks, and gates
drop on metal2 to the six metal3 phase straps (p1 p1b p1e p2 p2b p2e) that run along the row.
p2 and p2b have no load in this network and are straps with their ports alone.

Neighbours of one size share their guard ring, which leaves three NMOS ring groups (lvt 4 um,
regular 4 um and regular 2 um) and one PMOS group in the n-well. Every ring edge carries an mcon
and a via1 onto a metal2 bar that runs along the row at mid-height of the rings, where no other
metal2 passes. The NMOS bar rises to the vss track at its left end, and the PMOS bar drops onto
the vdd pad at its right end, so every NMOS ring is tied to vss and the n-well to vdd along its
length. LVS merges the substrate taps and cannot see a ring left to the substrate, so ``make
ring-ties`` traces the written GDS (tools/ring_ties.py). The trace conducts through li, the
metals and their contacts alone, with the wells and the substrate left out, and each p tap ring
must land on the net labelled vss and each n tap ring on vdd. On the drawn network it finds four
rings, all tied. .ci/run runs it after the layout, and the planted fault ring_via of
sc_network's configuration, which leaves the last NMOS ring group without its vias onto the bar,
is caught by it. An earlier check built its list of ties from the same ring edges that placed
the vias, so it could not fail on a drawn fault, and was dropped.

Ports
-----

Every port is labelled in the top cell ``sc_network``.

====== ======== ==========================================
port   layer    place
====== ======== ==========================================
vin    metal3   left end of its signal track
vcm    metal3   left end of its signal track
x1     metal3   left end of its signal track
v1     metal3   left end of its signal track
x2     metal3   left end of its signal track
vout   metal3   left end of its signal track
p1     metal3   left end of its phase strap (same for p1b, p1e, p2, p2b, p2e)
vdd    metal1   pad right of the PMOS rings
vss    metal3   left end of its signal track
====== ======== ==========================================

Results
-------

From ``signoff run signoff/sc_network.toml`` on the layout of commit 204e5ef (SIGNOFF PASS):

=================================== ===========================================
check                               result
=================================== ===========================================
DRC, KLayout deck and Magic rules   no error
LVS, Magic and netgen               match
size                                148.8 um x 167.7 um (24 952 um2 drawn)
extracted wiring capacitance        2114 fF in all
k6_ratio (sc_ratio, extracted)      0.74549 to 0.74835 over tt, ss_cold and ff_hot
layout_unit_net fault               caught by LVS
=================================== ===========================================

The k6_ratio row reads K6 = C6/Cb from the AC charge into x2 with the network held in p1
and in p2, and must lie within 1 % of the bilinear design value 0.7420. The schematic gives
0.73684 (28/38). The extracted value is higher because p1 couples the vout side (vout, left4,
left6) onto the x2 side (x2, right56, right2) through stub and trunk crossings, which the p2
reading does not see (see the note on K6 coupling).

The extracted unit carries about 3 fF of plate-to-plate wiring beside its 53 fF, which
scales every group alike. Mismatch was not simulated. signoff/corbi.toml simulates this
extraction in every row.

.. image:: sc_network_layout.png
   :width: 600

The picture is drawn from ``build/layout/sc_network.gds`` by ``tools/layout_png.py``
(``make layout-png``).
