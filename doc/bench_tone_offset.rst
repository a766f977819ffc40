Input tones centred on 0 V
==========================

The first whole-filter runs at tt read -8.2 dB at 50 kHz (filter) and -6.8 dBc of THD at half
the asked swing (thd). The tone sources of the filter, thd, chip and supply benches carried vcm as
their DC value and 0 as the offset of the SIN function. ngspice ignores the DC value in a
transient once a SIN is given, so the input sat around 0 V and vout was driven to 1.2 V, near
the top of the second OTA's swing.

The offset of every tone now sits in the SIN function itself (``sin({vcm} ...)``).
