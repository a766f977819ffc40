Test buffer pair out of saturation at 125 C
===========================================

The first test buffer loaded its lvt PMOS pair with a regular nfet_01v8 mirror. At tt and 125 C
(buffer_stb, schematic) the loop gain fell to 53 dB. The operating point showed why: the pair's
Vsg had dropped to 0.19 V, so with the input at 0.6 V the tail sat at 0.79 V while the mirror
diode held the drains at 0.68 V. The pair was left with 0.11 V across it and its output
conductance reached 16 uS.

The mirror and the output driver were changed to nfet_01v8_lvt at a low current density, which
holds the drains near 0.45 V. The loop gain at tt and 125 C rose to 59.6 dB.

The fix does not reach the bottom of the range at ff_hot. There the pair's Vsg is below 0.1 V,
and at 0.4 V input the pair keeps only 0.05 V, so the incremental gain error is 2.3 % at that
point (buffer_dc, ff_hot). A longer pair (100/1) cut this to 0.9 % but left only 86 mV of tail
margin at ss_cold, so it was not kept.
