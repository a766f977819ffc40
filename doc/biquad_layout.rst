Biquad core layout
==================

The biquad core joins the drawn capacitor network and two drawn OTAs. It is the top cell
``biquad_core`` of ``build/layout/biquad.gds``, which ``layout/biquad.tcl`` writes in Magic
from ``build/layout/sc_network.gds`` and ``build/layout/ota.gds`` (``make layout``). The
script reads the size of each block from its bounding box and every pin from its port label,
so the core follows either block when it changes. Wires are straight metal rectangles and
vias from ``layout/draw.tcl``.

The schematic of the drawn cell is the subcircuit ``biquad_core`` in ``circuit/biquad.spice``:
sc_network and two ota, with the ports of ``biquad``. The subcircuit ``biquad`` in the same
file repeats those three instances and adds the estimated wire loads (``cw_*``), so every
schematic bench keeps its loads. LVS refuses ideal elements, which is why the loaded level
cannot be the drawn cell. ``biquad`` repeats the instances instead of calling ``biquad_core``
because the loads on x1 and x2 need those inner nets.

Floor plan
----------

The network stands at the origin with its switch row and signal tracks at the bottom. A
channel of six metal2 columns runs up its right side, and the two OTAs are stacked to the
right of that channel, OTA1 below and OTA2 above, both in the orientation that
``layout/ota.tcl`` draws. A horizontal channel lies below OTA1, between the two OTAs and above
OTA2. Figures are for the layout with the OTA's units drawn as single fingers and K2's
switches in the network.

============== ============================= =================================
part           place (um)                    size (um)
============== ============================= =================================
xnetwork       0 to 148.8, 0 to 167.7        148.8 x 167.7
metal2 columns 150.5 to 154.5, pitch 0.8     v1, vout, vss, x1, vcm, x2
xota1          156.0 to 234.7, 9.7 to 83.3   78.7 x 73.6
xota2          156.0 to 234.7, 88.7 to 162.3 78.7 x 73.6
vdd strap      235.7 (metal2, 1 um wide)     from the rail to OTA2's bias ring
core           0 to 236.7, 0 to 167.7        236.7 x 167.7 (39 690 um2)
============== ============================= =================================

The core fits the 250 um x 200 um budget. Inside each OTA the space between the bias group
and the Cc array (about 55 um x 14 um) is empty, and the top channel stands 4 um above the
network.

Wiring
------

Each network track that leaves the network (x1, x2, v1, vout, vss, vcm) is continued on
metal3 from its port to its own column, where a via drops it to metal2. The columns carry
the nets up or down to the channels, and channel wires run on metal4 to the OTA pins. Each
OTA pin is brought out of its cell by extending its metal3 spine column straight up (inp,
inn, ibias) or down (out) into the nearest channel, where a via3 lands the metal4 wire.

============= =================================================
channel       metal4 wires, bottom up
============= =================================================
below OTA1    v1 (to OTA1 out)
between       ib1, x1 (OTA1 inn), vcm (OTA1 inp), vout (OTA2 out)
above OTA2    ib2, vcm (OTA2 inp), x2 (OTA2 inn)
============= =================================================

The column order and the middle channel keep the virtual grounds x1 and x2 apart from v1
and vout, with vss or vcm between them. The bias wires ib1 and ib2 run right to the edge of
the core.

vss reaches each OTA's substrate ring on metal1 from the vss column, at the ring's port.
vdd runs from the network's vdd pin on a metal1 rail (1.5 um wide) under OTA1 to a metal2
strap right of the OTAs. A metal4 wire from the strap ends on a via stack at each OTA's vdd
port, on the left bar of its PMOS bias ring. The vdd wires cross the bias rows on metal4,
where the OTA has no metal4.

Ports
-----

Every port is labelled in the top cell ``biquad_core``, in the order of the schematic.

========================== ======== ==========================================
port                       layer    place
========================== ======== ==========================================
vin, vcm, v1, vout         metal3   the network's port, left end of its track
ib1, ib2                   metal4   right edge of the core
p1 p1b p1e p2 p2b p2e      metal3   the network's port, left end of its strap
vdd                        metal1   the network's vdd pin, start of the rail
vss                        metal3   the network's port, left end of its track
========================== ======== ==========================================

Results
-------

From ``signoff run signoff/biquad.toml`` inside the .ci/run of commit 08ec965 on a clean clone
(SIGNOFF PASS). The configuration lists ota, sc_network and biquad_core, each with its layout,
so DRC and LVS run on all three.

===================================== ==========================================
check                                 result
===================================== ==========================================
DRC, KLayout deck and Magic rules     no error (ota, sc_network, biquad_core)
LVS, Magic and netgen                 match (ota, sc_network, biquad_core)
extracted wiring capacitance          3174 fF for the core, 108 fF more than the
                                      network (2114 fF) and two OTAs (476 fF each)
core_swapped_inputs fault             caught by the LVS of biquad_core
===================================== ==========================================

The planted fault lands OTA1's channel wires on the wrong inputs (x1 on inp, vcm on inn),
which DRC accepts and the closed loop would turn into positive feedback.

The rows of this configuration, ``core_gain_500k`` and ``core_stopband_3m``, run the bench
``core`` (``benches/biquad_core.sp``) on the extracted core. Four tones of 50 mV at 50 kHz,
500 kHz, 2 MHz and 3 MHz enter through 1 kohm, and vout is read where clk starts to rise, at
the end of p2, with the ADC's 1 pF load in place. The phases come from sources through kit
buffers (sky130_fd_sc_hd__buf_4) at the timing that clkgen gives at tt, and each ibias pin sinks
the 10 uA corner current from an ideal source. The 500 kHz limit is the specification's for the
whole filter, -3.5 dB to -2.5 dB, and the 3 MHz limit is the whole filter's stopband_3m row.

======= =============== ============== ==================== ==================== =====
corner  gain at 500 kHz gain at 50 kHz attenuation at 2 MHz attenuation at 3 MHz drift
        (dB)            (dB)           (dB)                 (dB)                 (uV)
======= =============== ============== ==================== ==================== =====
tt      -3.083          +0.017         28.82                47.37                1.1
ss_cold -3.054          -0.004         28.71                46.71                2.7
ff_hot  -3.092          +0.001         28.94                48.30                1.6
======= =============== ============== ==================== ==================== =====

The drift is how far vout still moves in the last 5 ns before the read edge. Integrator 2 holds
through p2 now that K2 is switched, so it is a few microvolts. The whole filter, with clkgen on
transistors in place of the sources, reads -0.004 dB to -0.002 dB at 50 kHz, -3.088 dB to
-3.054 dB at 500 kHz, 28.71 dB to 28.93 dB at 2 MHz and 46.65 dB to 48.18 dB at 3 MHz over the
same corners (filter, same .ci/run). The core bench's 50 kHz gain of +0.017 dB at tt, against
-0.002 dB for the whole filter, follows the sources' timing and was not traced further.

Beyond what sc_network and ota carry alone, the core's wiring adds 2 fF to 7 fF between signal
nets (v1 to vout, x1 to x2, v1 to x2), mostly where the metal3 tracks run side by side from the
network to the columns, and 13 fF to 17 fF from each virtual ground to vcm (figures of the
layout before K2 was switched, not measured again). signoff/corbi.toml lists biquad_core with
this layout, so every whole-filter row and the model bench's transistor run simulate the
extracted core with this wiring, in place of the estimated wire loads of ``biquad``. Mismatch of
the core was simulated only through the filter bench's five samples at tt.

.. image:: biquad_layout.png
   :width: 600

The picture is drawn from ``build/layout/biquad.gds`` by ``tools/layout_png.py``
(``make layout-png``).
