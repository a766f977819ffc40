Model records at tt
===================

Made by tools/model_records.tcl, which ``make model-records CORNER=tt`` calls, on
the real-number model with the parameters of the rnm bench at tt (signoff sim --samples 0, extracted ota and sc_network, commit cab7f7e).
Gains are of vout read at the read edge over vin.

Frequency response
------------------

The whole sweep, 800 read samples a run, is in build/model/response_tt.txt.

========== =========
f (kHz)    gain (dB)
========== =========
10            -0.006
50            -0.007
100           -0.016
200           -0.125
300           -0.554
400           -1.544
500           -3.136
600           -5.130
800           -9.406
1000         -13.382
1500         -21.143
2000         -24.990
3000         -24.797
3990         -23.176
========== =========

Image response
--------------

Inputs at 8 MHz - f and 8 MHz + f are read as their alias at f, beside the gain at f.

========== =============== =============== ==========
f (kHz)    8 MHz - f (dB)  8 MHz + f (dB)  f (dB)
========== =============== =============== ==========
10                  -0.933          -0.937     -0.006
20                  -0.929          -0.938     -0.006
40                  -0.918          -0.937     -0.007
50                  -0.911          -0.935     -0.007
80                  -0.886          -0.925     -0.011
120                 -0.847          -0.904     -0.024
190                 -0.795          -0.882     -0.104
280                 -0.882          -0.999     -0.429
430                 -1.864          -2.008     -1.964
660                 -5.163          -5.284     -6.411
1000               -10.025         -10.003    -13.382
========== =============== =============== ==========

Spectrum
--------

4096 read samples with 0.3 V at 99.61 kHz and 0.1 V at
2.00 MHz on vin, no window (both tones are coherent). Every bin is in
build/model/spectrum_bins_tt.txt.

======================================== =========
figure                                   dBc
======================================== =========
2 MHz tone                                  -34.52
largest other bin (87.9 kHz)               -166.98
======================================== =========

