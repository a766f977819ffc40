OTA loop gain on a shelf at ss_cold and -40 C
=============================================

With a 3.6 kohm nulling resistor (res_high_po, 1 um by 10 um), ota_stb gave 48.5 degrees for
OTA2 in held p2 at ss_cold and -40 C, under the 55 degree row. Every other corner and
temperature gave at least 79.1 degrees (ota_stb, every corner, schematic).

Cause. Above the unity-gain frequency the zero of Cc and Rz cancels the second pole, and the
loop gain levels off at about gm1 (Rz - 1/gm6) times the feedback factor. At ss_cold and
-40 C the res_high_po sheet is high and gm1 is high, so this level stood above 0 dB: the loop
gain was +1.1 dB at 100 MHz, and the first falling crossing came only at 251 MHz, where the
phase had reached -131 degrees. The open-loop ota_ac margin, read at the first crossing with
a feedback factor of one, did not show it.

Fix. The resistor was shortened to 1 um by 7 um, about 2.6 kohm at tt, which lowers the level
and moves the zero to about 80 MHz. Measured at ss_cold and -40 C on a copy of the ota_stb
deck with a maximum of the loop gain from 100 MHz to 400 MHz added, the worst held state
reads:

====== ============= ===========================
Rz l   loop gain at  ota_stb, ss_cold, -40 C:
(um)   100 MHz (dB)  highest crossing, margin
====== ============= ===========================
10     +1.1          251 MHz, 48.5 degrees
8      -0.7          71 MHz, 93.6 degrees
7      -1.7          58 MHz, 90.6 degrees
====== ============= ===========================

A shorter resistor costs margin at ff_hot and 125 C, where the zero moves above the second
pole: 1 um by 6 um gave 59.1 degrees in the open-loop re-check there, under its 60 degree
bar, while 7 um gives 61.1 degrees. The re-check table after the change is
doc/tables/ota_recheck.rst.

The drawn resistor is the kit's 1.41 um res_high_po, 10.14 um long, which has the same
2.6 kohm at tt, because the generators draw no 1 um width (see "OTA and bias", section
"Sizing by gm/Id").
