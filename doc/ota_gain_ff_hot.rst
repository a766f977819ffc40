OTA gain lost at ff_hot and 125 C
=================================

The first sizing, with a 1 um input pair and a 0.5 um output stage, gave 61.6 dB of DC gain
at ff_hot and 125 C (ota_ac, schematic) against 71 dB at tt.

At ff and 125 C the lvt pair needs only 0.33 V of Vsg, so its source sits near 0.93 V while
its drains sit at an NMOS Vgs near 0.6 V. With 0.3 V of Vsd the pair's output conductance
doubled and the first stage fell to 25 dB. The 0.5 um output stage added little gain to make
up for it.

The output stage was lengthened to 1 um with its W/L kept, and the pair to 1.25 um. The gain
at ff_hot and 125 C is now 67.3 dB.
