Model records at tt
===================

Made by tools/model_records.tcl, which ``make model-records CORNER=tt`` calls, on
the real-number model with the parameters of the rnm bench at tt (signoff sim --samples 0, extracted core and ota, windows from the clkgen bench, commit 6c78c38).
Gains are of vout read at the read edge over vin.

Frequency response
------------------

The whole sweep, 800 read samples a run, is in build/model/response_tt.txt.

========== =========
f (kHz)    gain (dB)
========== =========
10            -0.003
50            -0.003
100           -0.005
200           -0.093
300           -0.498
400           -1.475
500           -3.064
600           -5.050
800           -9.285
1000         -13.218
1500         -21.486
2000         -28.732
3000         -46.743
3990         -52.198
========== =========

Image response
--------------

Inputs at 8 MHz - f and 8 MHz + f are read as their alias at f, beside the gain at f.

========== =============== =============== ==========
f (kHz)    8 MHz - f (dB)  8 MHz + f (dB)  f (dB)
========== =============== =============== ==========
10                   0.015           0.017     -0.003
20                   0.014           0.018     -0.003
40                   0.012           0.021     -0.003
50                   0.011           0.023     -0.003
80                   0.007           0.026     -0.003
120                 -0.005           0.024     -0.010
190                 -0.078          -0.032     -0.075
280                 -0.391          -0.324     -0.378
430                 -1.924          -1.819     -1.894
660                 -6.378          -6.213     -6.322
1000               -13.313         -13.049    -13.218
========== =============== =============== ==========

Spectrum
--------

4096 read samples with 0.3 V at 99.61 kHz and 0.1 V at
2.00 MHz on vin, no window (both tones are coherent). Every bin is in
build/model/spectrum_bins_tt.txt.

======================================== =========
figure                                   dBc
======================================== =========
2 MHz tone                                  -38.27
largest other bin (113.3 kHz)              -165.74
======================================== =========

