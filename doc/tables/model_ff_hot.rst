Model records at ff_hot
=======================

Made by tools/model_records.tcl, which ``make model-records CORNER=ff_hot`` calls, on
the real-number model with the parameters of the rnm bench at ff_hot (signoff sim --samples 0, extracted ota and sc_network, commit cab7f7e).
Gains are of vout read at the read edge over vin.

Frequency response
------------------

The whole sweep, 800 read samples a run, is in build/model/response_ff_hot.txt.

========== =========
f (kHz)    gain (dB)
========== =========
10            -0.012
50            -0.013
100           -0.022
200           -0.133
300           -0.564
400           -1.557
500           -3.152
600           -5.146
800           -9.420
1000         -13.397
1500         -21.179
2000         -25.096
3000         -24.949
3990         -23.323
========== =========

Image response
--------------

Inputs at 8 MHz - f and 8 MHz + f are read as their alias at f, beside the gain at f.

========== =============== =============== ==========
f (kHz)    8 MHz - f (dB)  8 MHz + f (dB)  f (dB)
========== =============== =============== ==========
10                  -0.920          -0.926     -0.012
20                  -0.916          -0.928     -0.012
40                  -0.904          -0.928     -0.012
50                  -0.896          -0.927     -0.013
80                  -0.870          -0.919     -0.017
120                 -0.830          -0.901     -0.031
190                 -0.777          -0.886     -0.112
280                 -0.865          -1.012     -0.439
430                 -1.853          -2.036     -1.978
660                 -5.165          -5.325     -6.426
1000               -10.052         -10.043    -13.397
========== =============== =============== ==========

Spectrum
--------

4096 read samples with 0.3 V at 99.61 kHz and 0.1 V at
2.00 MHz on vin, no window (both tones are coherent). Every bin is in
build/model/spectrum_bins_ff_hot.txt.

======================================== =========
figure                                   dBc
======================================== =========
2 MHz tone                                  -34.62
largest other bin (91.8 kHz)               -167.15
======================================== =========

