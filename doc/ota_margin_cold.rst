OTA margin lost at ss_cold and -40 C
====================================

After the output stage was lengthened to 1 um, the open-loop margin at ss_cold and -40 C fell
to 50.6 degrees (ota_ac, schematic) with a 4.9 kohm nulling resistor and 16 Cc units.

The longer driver raised C1 to about 0.35 pF. The resistor then placed its zero below the
unity-gain frequency and its own pole, 1/(2 pi Rz C1), near 90 MHz, while the pair's gm at
-40 C pushed the crossing to 83 MHz. A sweep of Rz showed that the margin peaks near
3.6 kohm and falls on both sides.

The mirror load went from 10/2 to 20/1 to raise its pole, the output current from 120 uA to
140 uA, Cc to 18 units and Rz to 3.6 kohm. The lowest margin is now 65.9 degrees at ss_cold
and -40 C.

The 3.6 kohm resistor later proved too large in the held p2 load at the same corner, where the
loop gain stood on a shelf above 0 dB; it is now 2.6 kohm (doc/ota_zero_shelf.rst).
