Model records at ff_hot
=======================

Made by tools/model_records.tcl, which ``make model-records CORNER=ff_hot`` calls, on
the real-number model with the parameters of the rnm bench at ff_hot (signoff sim --samples 0, extracted core and ota, windows from the clkgen bench, commit 6c78c38).
Gains are of vout read at the read edge over vin.

Frequency response
------------------

The whole sweep, 800 read samples a run, is in build/model/response_ff_hot.txt.

========== =========
f (kHz)    gain (dB)
========== =========
10            -0.009
50            -0.008
100           -0.010
200           -0.099
300           -0.508
400           -1.491
500           -3.088
600           -5.082
800           -9.326
1000         -13.265
1500         -21.550
2000         -28.828
3000         -47.193
3990         -51.235
========== =========

Image response
--------------

Inputs at 8 MHz - f and 8 MHz + f are read as their alias at f, beside the gain at f.

========== =============== =============== ==========
f (kHz)    8 MHz - f (dB)  8 MHz + f (dB)  f (dB)
========== =============== =============== ==========
10                   0.018           0.021     -0.009
20                   0.017           0.023     -0.008
40                   0.015           0.026     -0.008
50                   0.014           0.027     -0.008
80                   0.010           0.031     -0.008
120                 -0.003           0.029     -0.015
190                 -0.077          -0.026     -0.080
280                 -0.395          -0.318     -0.386
430                 -1.939          -1.821     -1.912
660                 -6.412          -6.227     -6.357
1000               -13.363         -13.065    -13.265
========== =============== =============== ==========

Spectrum
--------

4096 read samples with 0.3 V at 99.61 kHz and 0.1 V at
2.00 MHz on vin, no window (both tones are coherent). Every bin is in
build/model/spectrum_bins_ff_hot.txt.

======================================== =========
figure                                   dBc
======================================== =========
2 MHz tone                                  -38.36
largest other bin (119.1 kHz)              -165.75
======================================== =========

