OTA tail headroom at ss_cold
============================

The first sizing left the tail 0.087 V above its Vdsat at ss_cold and -40 C (ota_ac,
schematic), short of the 0.1 V needed with the inputs at 0.6 V.

The pair's Vsg was 0.765 V there, which leaves the tail 0.255 V, and the tail device ran at
1.5 uA/um with a Vdsat of 0.168 V.

The tail was widened to 1 uA/um at 47 uA and the pair to 60 um so that its Vsg stayed at
0.775 V. The margin is now 0.108 V.

The split of the bias devices into equal units later raised the tail current to 49 uA at tt,
and the margin fell to 0.098 V (ota_ac, schematic), which is on the open list.
