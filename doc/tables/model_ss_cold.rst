Model records at ss_cold
========================

Made by tools/model_records.tcl, which ``make model-records CORNER=ss_cold`` calls, on
the real-number model with the parameters of the rnm bench at ss_cold (signoff sim --samples 0, extracted core and ota, windows from the clkgen bench, commit 6c78c38).
Gains are of vout read at the read edge over vin.

Frequency response
------------------

The whole sweep, 800 read samples a run, is in build/model/response_ss_cold.txt.

========== =========
f (kHz)    gain (dB)
========== =========
10            -0.003
50            -0.002
100           -0.005
200           -0.093
300           -0.497
400           -1.470
500           -3.053
600           -5.033
800           -9.260
1000         -13.188
1500         -21.444
2000         -28.668
3000         -46.452
3990         -53.132
========== =========

Image response
--------------

Inputs at 8 MHz - f and 8 MHz + f are read as their alias at f, beside the gain at f.

========== =============== =============== ==========
f (kHz)    8 MHz - f (dB)  8 MHz + f (dB)  f (dB)
========== =============== =============== ==========
10                   0.007           0.009     -0.003
20                   0.007           0.011     -0.003
40                   0.005           0.013     -0.002
50                   0.004           0.014     -0.002
80                   0.001           0.017     -0.003
120                 -0.010           0.013     -0.010
190                 -0.082          -0.044     -0.075
280                 -0.393          -0.338     -0.377
430                 -1.916          -1.831     -1.887
660                 -6.353          -6.219     -6.302
1000               -13.271         -13.058    -13.188
========== =============== =============== ==========

Spectrum
--------

4096 read samples with 0.3 V at 99.61 kHz and 0.1 V at
2.00 MHz on vin, no window (both tones are coherent). Every bin is in
build/model/spectrum_bins_ss_cold.txt.

======================================== =========
figure                                   dBc
======================================== =========
2 MHz tone                                  -38.21
largest other bin (107.4 kHz)              -165.85
======================================== =========

