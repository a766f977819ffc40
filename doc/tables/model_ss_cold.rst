Model records at ss_cold
========================

Made by tools/model_records.tcl, which ``make model-records CORNER=ss_cold`` calls, on
the real-number model with the parameters of the rnm bench at ss_cold (signoff sim --samples 0, extracted ota and sc_network, commit cab7f7e).
Gains are of vout read at the read edge over vin.

Frequency response
------------------

The whole sweep, 800 read samples a run, is in build/model/response_ss_cold.txt.

========== =========
f (kHz)    gain (dB)
========== =========
10            -0.005
50            -0.006
100           -0.015
200           -0.124
300           -0.552
400           -1.541
500           -3.134
600           -5.127
800           -9.405
1000         -13.382
1500         -21.116
2000         -24.878
3000         -24.628
3990         -23.015
========== =========

Image response
--------------

Inputs at 8 MHz - f and 8 MHz + f are read as their alias at f, beside the gain at f.

========== =============== =============== ==========
f (kHz)    8 MHz - f (dB)  8 MHz + f (dB)  f (dB)
========== =============== =============== ==========
10                  -0.949          -0.952     -0.005
20                  -0.946          -0.953     -0.005
40                  -0.936          -0.950     -0.006
50                  -0.930          -0.947     -0.006
80                  -0.907          -0.934     -0.010
120                 -0.870          -0.910     -0.023
190                 -0.821          -0.882     -0.103
280                 -0.909          -0.990     -0.428
430                 -1.888          -1.986     -1.961
660                 -5.174          -5.252     -6.408
1000               -10.008          -9.977    -13.382
========== =============== =============== ==========

Spectrum
--------

4096 read samples with 0.3 V at 99.61 kHz and 0.1 V at
2.00 MHz on vin, no window (both tones are coherent). Every bin is in
build/model/spectrum_bins_ss_cold.txt.

======================================== =========
figure                                   dBc
======================================== =========
2 MHz tone                                  -34.41
largest other bin (87.9 kHz)               -166.93
======================================== =========

